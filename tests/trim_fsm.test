package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches trim_fsm.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] trim_fsm_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS
# Returns the exit status, the figures printed as a dict, and the whole output.
proc run_bench {script arguments} {
    global env
    set saved [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]
    unset -nocomplain env(SIGNOFF_DIR)
    set status [catch {exec [info nameofexecutable] $script {*}$arguments 2>@1} output]
    if {$saved ne ""} {
        set env(SIGNOFF_DIR) $saved
    }
    set figures {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

proc read_log {name} {
    global script cases
    return [run_bench $script [list --log [file join $cases $name]]]
}

proc figures {result} {
    lassign $result status figures output
    if {$status != 0} {
        return "exit $status: $output"
    }
    return [list [dict get $figures bench_failures] [dict get $figures reset_unknowns]]
}

proc refused {result} {
    lassign $result status figures output
    if {$status == 0} {
        return "exit 0: $output"
    }
    if {[dict size $figures]} {
        return "printed a figure: $output"
    }
    return refused
}

# A copy of the RTL and the bench, so that a broken or faulty design never touches the project
proc project_copy {name} {
    global root scratch
    set copy [file join $scratch $name]
    file mkdir $copy
    foreach folder {rtl benches tests} {
        file copy [file join $root $folder] $copy
    }
    return $copy
}

# LOG READING
test known_clean {a clean log gives zero and zero} -body {
    figures [read_log trim_fsm_pass.log]
} -result {0 0}

test known_counts {failures and unknowns are read from their own lines} -body {
    figures [read_log trim_fsm_failures.log]
} -result {3 2}

test no_end {a bench that stopped before its end marker fails} -body {
    refused [read_log trim_fsm_no_end.log]
} -result refused

test missing_count {a missing count fails} -body {
    refused [read_log trim_fsm_no_unknowns.log]
} -result refused

test repeated_count {a count printed twice fails} -body {
    refused [read_log trim_fsm_repeated.log]
} -result refused

test garbled_count {a count that is not a whole number fails} -body {
    refused [read_log trim_fsm_garbled.log]
} -result refused

test negative_count {a negative count fails} -body {
    refused [read_log trim_fsm_negative.log]
} -result refused

test missing_log {a missing log fails} -body {
    refused [read_log trim_fsm_absent.log]
} -result refused

test no_folder {without SIGNOFF_DIR or a folder the bench refuses to run} -body {
    refused [run_bench $script {}]
} -result refused

# SIMULATION
test design_passes {the search passes its own bench with no unknown output} -body {
    figures [run_bench $script [list [file join $scratch design]]]
} -result {0 0}

test fault_caught {the planted logic fault makes the bench fail} -body {
    set copy [project_copy fault]
    exec patch -d $copy -p1 -i [file join $copy tests faults fsm_stops_early.patch]
    lassign [run_bench [file join $copy benches trim_fsm.tcl] [list [file join $copy run]]] status figures output
    expr {$status == 0 && [dict get $figures bench_failures] > 0}
} -result 1

test compile_error {RTL that does not compile fails the bench} -body {
    set copy [project_copy broken]
    set channel [open [file join $copy rtl trim_search.sv] a]
    puts $channel "module broken ("
    close $channel
    refused [run_bench [file join $copy benches trim_fsm.tcl] [list [file join $copy run]]]
} -result refused

# SUMMARY
set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
