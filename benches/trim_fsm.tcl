set root [file dirname [file dirname [file normalize [info script]]]]
set figures {bench_failures reset_unknowns}
set end_marker "trim_fsm: end of bench"

proc fail {message} {
    puts stderr "trim_fsm: $message"
    exit 1
}

# LOG
proc read_figures {log} {
    global figures end_marker
    if {![file isfile $log] || ![file readable $log]} {
        fail "missing log $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel

    set found {}
    set ended 0
    foreach line [split $text "\n"] {
        set line [string trimright $line]
        if {$line eq $end_marker} {
            incr ended
            continue
        }
        foreach name $figures {
            if {[string first $name $line] < 0} {
                continue
            }
            if {![regexp "^$name = (\[0-9\]+)\$" $line -> value]} {
                fail "$log: unreadable line: $line"
            }
            if {[dict exists $found $name]} {
                fail "$log: $name is printed twice"
            }
            dict set found $name $value
        }
    }
    if {$ended != 1} {
        fail "$log: the bench did not reach its end"
    }
    foreach name $figures {
        if {![dict exists $found $name]} {
            fail "$log: no $name"
        }
    }
    return $found
}

proc print_figures {found} {
    global figures
    foreach name $figures {
        puts "$name = [scan [dict get $found $name] %d]"
    }
}

# SIMULATION
proc simulate {work} {
    global root
    set image [file join $work trim_fsm.vvp]
    set compile_log [file join $work compile.log]
    set log [file join $work trim_fsm.log]
    file delete -force $image $log

    set sources [list [file join $root rtl trim_search.sv] [file join $root benches trim_fsm.sv]]
    if {[catch {exec iverilog -g2012 -s trim_fsm -o $image {*}$sources >& $compile_log}]} {
        fail "iverilog failed, see $compile_log"
    }
    if {[catch {exec vvp -n $image >& $log}]} {
        fail "vvp failed, see $log"
    }
    return $log
}

# MAIN
if {[lindex $argv 0] eq "--log"} {
    if {[llength $argv] != 2} {
        fail "usage: trim_fsm.tcl --log LOG"
    }
    print_figures [read_figures [lindex $argv 1]]
    exit 0
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} elseif {[llength $argv] == 1} {
    set work [lindex $argv 0]
} else {
    fail "usage: trim_fsm.tcl FOLDER, or SIGNOFF_DIR set"
}
set work [file normalize $work]
file mkdir $work

print_figures [read_figures [simulate $work]]
