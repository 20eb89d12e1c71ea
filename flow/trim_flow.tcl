set root [file dirname [file dirname [file normalize [info script]]]]
set design trim_search
set platform ihp-sg13g2
set corners {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

proc fail {message} {
    puts stderr "trim_flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ROUTE VIOLATIONS
# The router's report is empty when the route is clean, so its entries are counted and must agree
# with the count that the router logs after its last iteration.
proc route_violations {route_log drc_report} {
    set count ""
    foreach line [split [read_text $route_log] "\n"] {
        if {![string match "*Number of violations*" $line]} {
            continue
        }
        if {![regexp {^\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.$} [string trim $line] -> count]} {
            fail "$route_log: unreadable count of violations: $line"
        }
    }
    if {$count eq ""} {
        fail "$route_log holds no count of violations"
    }

    set listed 0
    foreach line [split [read_text $drc_report] "\n"] {
        if {[regexp {^violation type: \S} $line]} {
            incr listed
        } elseif {[string trim $line] ne "" && ![regexp {^\s+(srcs:|bbox = )} $line]} {
            fail "$drc_report: unreadable line: $line"
        }
    }
    if {$listed != $count} {
        fail "$drc_report lists $listed violations where the router's log counts $count"
    }
    return $count
}

# SLACK AT ONE CORNER
proc corner_slack {report} {
    set text [read_text $report]
    set slack {}
    foreach side {max min} {
        set values {}
        foreach line [split $text "\n"] {
            if {[string match "worst slack $side*" $line]} {
                if {![regexp "^worst slack $side (\\S+)\$" $line -> value]} {
                    fail "$report: unreadable line: $line"
                }
                lappend values $value
            }
        }
        if {[llength $values] != 1} {
            fail "$report holds [llength $values] worst $side slacks, not one"
        }
        set value [lindex $values 0]

        # OpenSTA prints a huge slack when no path was timed
        if {![regexp {^[-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value] || abs($value) >= 1e6} {
            fail "$report: worst $side slack '$value' is not a timed figure"
        }
        dict set slack $side $value
    }
    return $slack
}

proc worst {values} {
    return [lindex [lsort -real $values] 0]
}

proc summarise {route_log drc_report slow_report fast_report} {
    set violations [route_violations $route_log $drc_report]
    set setup {}
    set hold {}
    foreach report [list $slow_report $fast_report] {
        set slack [corner_slack $report]
        lappend setup [dict get $slack max]
        lappend hold [dict get $slack min]
    }
    puts "route_violations = $violations"
    puts "setup_slack_ns = [worst $setup]"
    puts "hold_slack_ns = [worst $hold]"
}

# STOCK FLOW
proc run_flow {work} {
    global env root
    if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
        fail "FLOW_HOME does not name the OpenROAD flow scripts"
    }

    # The stock makefile trusts whatever an earlier run left, so every run starts empty
    foreach folder {logs objects reports results timing} {
        file delete -force [file join $work $folder]
    }

    set log [file join $work flow.log]
    set command [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
                     WORK_HOME=$work NUM_CORES=2 finish]
    if {[catch {exec {*}$command >& $log}]} {
        fail "the stock flow stopped, see $log"
    }
}

# STATIC TIMING
# One OpenSTA session a corner, so that no corner's clock latency leaks into the other.
proc time_corner {work corner liberty} {
    global env root design platform
    set results [file join $work results $platform $design base]
    foreach name {6_final.v 6_final.spef} {
        if {![file isfile [file join $results $name]]} {
            fail "the flow left no $name in $results"
        }
    }

    set folder [file join $work timing]
    file mkdir $folder
    set script [file join $folder $corner.tcl]
    set report [file join $folder $corner.rpt]
    set channel [open $script w]
    puts $channel [subst -nocommands {if {[catch {
    read_liberty [file join $env(FLOW_HOME) platforms $platform lib $liberty]
    read_verilog [file join $results 6_final.v]
    link_design $design
    read_sdc [file join $root flow constraint.sdc]
    read_spef [file join $results 6_final.spef]
    set_propagated_clock [all_clocks]
    check_setup -verbose
    report_parasitic_annotation -report_unannotated
    report_checks -path_delay max -digits 4
    report_checks -path_delay min -digits 4
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
} message]} {
    puts "error: \$message"
    exit 1
}}]
    close $channel

    if {[catch {exec sta -no_init -no_splash -exit $script >& $report}]} {
        fail "OpenSTA stopped at the $corner corner, see $report"
    }
    return $report
}

# MAIN
if {[lindex $argv 0] eq "--reports"} {
    if {[llength $argv] != 5} {
        fail "usage: trim_flow.tcl --reports ROUTE_LOG DRC_REPORT SLOW_REPORT FAST_REPORT"
    }
    summarise {*}[lrange $argv 1 end]
    exit 0
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} elseif {[llength $argv] == 1} {
    set work [lindex $argv 0]
} else {
    fail "usage: trim_flow.tcl FOLDER, or SIGNOFF_DIR set"
}
set work [file normalize $work]
file mkdir $work

set start [clock seconds]
run_flow $work
set reports {}
foreach {corner liberty} $corners {
    dict set reports $corner [time_corner $work $corner $liberty]
}
puts stderr "trim_flow: flow and timing took [expr {[clock seconds] - $start}] s"

set logs [file join $work logs $platform $design base]
set route_reports [file join $work reports $platform $design base]
summarise [file join $logs 5_2_route.log] [file join $route_reports 5_route_drc.rpt] \
    [dict get $reports slow] [dict get $reports fast]
