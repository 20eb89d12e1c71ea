package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root flow trim_flow.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] trim_flow_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS
# Returns the exit status, the figures printed as a dict, and the whole output.
proc run_flow {arguments {environment {}}} {
    global script env
    set saved {}
    foreach name {SIGNOFF_DIR FLOW_HOME} {
        if {[info exists env($name)]} {
            dict set saved $name $env($name)
        }
        unset -nocomplain env($name)
    }
    foreach {name value} $environment {
        set env($name) $value
    }
    set status [catch {exec [info nameofexecutable] $script {*}$arguments 2>@1} output]
    foreach name {SIGNOFF_DIR FLOW_HOME} {
        unset -nocomplain env($name)
        if {[dict exists $saved $name]} {
            set env($name) [dict get $saved $name]
        }
    }
    set figures {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

# Reads the four reports named by their case suffixes.
proc summary {route_log drc_report slow_report fast_report} {
    global cases
    set files {}
    foreach name [list $route_log $drc_report $slow_report $fast_report] {
        lappend files [file join $cases trim_flow_$name]
    }
    return [run_flow [list --reports {*}$files]]
}

proc figures {result} {
    lassign $result status figures output
    if {$status != 0} {
        return "exit $status: $output"
    }
    set values {}
    foreach name {route_violations setup_slack_ns hold_slack_ns} {
        if {![dict exists $figures $name]} {
            return "no $name in: $output"
        }
        lappend values [dict get $figures $name]
    }
    return $values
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

# KNOWN REPORTS
test known_clean {a clean route and the two corners of a real run} -body {
    figures [summary route_clean.log route_clean.rpt slow.rpt fast.rpt]
} -result {0 78.5079 0.0945}

test known_violations {three violations left after the last iteration} -body {
    figures [summary route_three.log route_three.rpt slow.rpt fast.rpt]
} -result {3 78.5079 0.0945}

# WORST OF TWO CORNERS
test worst_swapped {the corners given the other way round} -body {
    figures [summary route_clean.log route_clean.rpt fast.rpt slow.rpt]
} -result {0 78.5079 0.0945}

test worst_negative_setup {a negative setup slack wins over a positive one} -body {
    figures [summary route_clean.log route_clean.rpt setup_violated.rpt fast.rpt]
} -result {0 -0.3500 0.0945}

test worst_negative_setup_swapped {the same, the other way round} -body {
    figures [summary route_clean.log route_clean.rpt fast.rpt setup_violated.rpt]
} -result {0 -0.3500 0.0945}

test worst_split {setup from one corner and hold from the other} -body {
    figures [summary route_clean.log route_clean.rpt setup_violated.rpt hold_violated.rpt]
} -result {0 -0.3500 -0.0420}

test worst_split_swapped {the same, the other way round} -body {
    figures [summary route_clean.log route_clean.rpt hold_violated.rpt setup_violated.rpt]
} -result {0 -0.3500 -0.0420}

# ROUTE REPORTS THAT MUST FAIL
test route_mismatch {a log count that the report does not list} -body {
    refused [summary route_three.log route_clean.rpt slow.rpt fast.rpt]
} -result refused

test route_unlisted {a report entry that the log does not count} -body {
    refused [summary route_clean.log route_three.rpt slow.rpt fast.rpt]
} -result refused

test route_garbled_count {a count that is not a number} -body {
    refused [summary route_garbled.log route_three.rpt slow.rpt fast.rpt]
} -result refused

test route_garbled_report {a report line of unknown form} -body {
    refused [summary route_three.log route_garbled.rpt slow.rpt fast.rpt]
} -result refused

test route_no_count {a router log without any count} -body {
    refused [summary route_no_count.log route_clean.rpt slow.rpt fast.rpt]
} -result refused

test route_missing_report {a missing route report} -body {
    refused [summary route_clean.log route_absent.rpt slow.rpt fast.rpt]
} -result refused

# TIMING REPORTS THAT MUST FAIL
test slack_garbled {a slack with a unit glued on} -body {
    refused [summary route_clean.log route_clean.rpt garbled.rpt fast.rpt]
} -result refused

test slack_untimed {an infinite slack, where no path was timed} -body {
    refused [summary route_clean.log route_clean.rpt slow.rpt untimed.rpt]
} -result refused

test slack_huge {OpenSTA's huge stand-in for no path} -body {
    refused [summary route_clean.log route_clean.rpt slow.rpt huge.rpt]
} -result refused

test slack_no_hold {a report without its hold slack} -body {
    refused [summary route_clean.log route_clean.rpt no_hold.rpt fast.rpt]
} -result refused

test slack_repeated {a report with two setup slacks} -body {
    refused [summary route_clean.log route_clean.rpt repeated.rpt fast.rpt]
} -result refused

test slack_missing {a missing corner report} -body {
    refused [summary route_clean.log route_clean.rpt slow.rpt absent.rpt]
} -result refused

test reports_too_few {three reports instead of four} -body {
    refused [run_flow [list --reports [file join $cases trim_flow_route_clean.log] \
        [file join $cases trim_flow_route_clean.rpt] [file join $cases trim_flow_slow.rpt]]]
} -result refused

# RUNNING
test no_folder {without SIGNOFF_DIR or a folder the flow refuses to run} -body {
    refused [run_flow {}]
} -result refused

test no_flow_home {without the flow scripts the flow fails} -body {
    refused [run_flow [list [file join $scratch no_flow]] [list FLOW_HOME [file join $scratch nowhere]]]
} -result refused

# SUMMARY
set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
