package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root model extract.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS
proc near {value expected fraction} {
    return [expr {[string is double -strict $value] && abs($value - $expected) <= $fraction * abs($expected)}]
}

proc case {name} {
    return [file join $::cases $name]
}

proc write_case {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Runs the characteriser with the given environment; returns its exit status and output.
proc characterise {environment} {
    global root env
    set names {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER}
    foreach name $names {
        unset -nocomplain env($name)
    }
    foreach {name value} $environment {
        set env($name) $value
    }
    set status [catch {exec [info nameofexecutable] [file join $root model characterise.tcl] 2>@1} output]
    foreach name $names {
        unset -nocomplain env($name)
    }
    return [list $status $output]
}

# RZ-CZ AND FIRST-ORDER FITS
test rz_cz_known {RZ, CZ and the node capacitance of a known admittance} -body {
    set table [read_table [case model_voe_admittance.txt]]
    set low [value_at $table y(voe) 1e3]
    set high [value_at $table y(voe) 1e7]
    lassign [fit_rz_cz [lindex $low 0] $low 1e3 $high 1e7] rz cz node
    list [near $rz 2600 0.02] [near $cz 70e-12 0.02] [near $node 0.2e-12 0.05]
} -result {1 1 1}

test single_pole_known {Gain and pole of 1.8 / (1 + s 8 ns), read at 10 MHz} -body {
    set table [read_table [case model_buffer_gain.txt]]
    lassign [fit_single_pole [lindex [value_at $table gain 1e3] 0] [value_at $table gain 1e7] 1e7] gain tau
    list [near $gain 1.8 0.01] [near $tau 8e-9 0.02]
} -result {1 1}

test lead_lag_known {Gate error (-0.009 + s 2 ns) / (1 + s 0.4 us) from 1 kHz and 100 kHz, sign kept} -body {
    set table [read_table [case model_buffer_gain.txt]]
    lassign [fit_lead_lag [lindex [value_at $table error 1e3] 0] [value_at $table error 1e5] 1e5] low rate tau
    list [near $low -0.009 0.02] [near $rate 2e-9 0.03] [near $tau 0.4e-6 0.03]
} -result {1 1 1}

test conductance_capacitance {A conductance and capacitance from one point} -body {
    set w [omega 1e5]
    lassign [fit_conductance_capacitance [list 1e-3 [expr {$w * 5e-12}]] 1e5] g c
    list [near $g 1e-3 0.001] [near $c 5e-12 0.001]
} -result {1 1}

# PASS DEVICE AND BUFFER LAW
test ekv_known {EKV law through 10 mA with its gm and through 0.1 mA} -body {
    set law {0.62e-3 0.58 0.036}
    set table [read_table [case model_pass_dc.txt]]
    set vsgs [column $table vsg]
    set currents [column $table current]
    set heavy [crossing $vsgs $currents 10e-3]
    set light [crossing $vsgs $currents 0.1e-3]
    set gm [expr {([ekv_current $law [expr {$heavy + 1e-6}]] - [ekv_current $law [expr {$heavy - 1e-6}]]) / 2e-6}]
    lassign [fit_ekv $heavy 10e-3 $gm $light 0.1e-3] scale threshold slope
    list [near $scale 0.62e-3 0.03] [near $threshold 0.58 0.02] [near $slope 0.036 0.03]
} -result {1 1 1}

test ekv_half_gm {Half the gm gives a slope factor far from the true one} -body {
    set law {0.62e-3 0.58 0.036}
    set heavy 0.9
    set gm [expr {([ekv_current $law 0.900001] - [ekv_current $law 0.899999]) / 2e-6}]
    set current [ekv_current $law $heavy]
    if {[catch {fit_ekv $heavy $current [expr {0.5 * $gm}] 0.62 [ekv_current $law 0.62]} fit]} {
        return refused
    }
    near [lindex $fit 2] 0.036 0.1
} -result {^(0|refused)$} -match regexp

# AMPLIFIER AND BOOSTERS
test amplifier_known {Amplifier limit, both booster sides and their voe shares} -body {
    set table [read_table [case model_amplifier_dc.txt]]
    set deltas [lmap vref [column $table v(vref)] fb [column $table v(xdut.fb)] {expr {$vref - $fb}}]
    lassign [fit_amplifier $deltas [column $table i(VVOEHOLD)] [column $table i(VZHOLD)] 60e-6 -1e-4] \
        limit droop overshoot
    set checks [list [near $limit 4e-6 0.05]]
    foreach fit [list $droop $overshoot] expected {{500e-6 0.028 1e-3 60e-6 0.4} {300e-6 0.060 1.5e-3 40e-6 0.6}} {
        lassign $fit gm band width top share
        lassign $expected gm0 band0 width0 top0 share0
        lappend checks [near $gm $gm0 0.1] [near $band $band0 0.05] [near $top $top0 0.1] [near $share $share0 0.05]
    }
    set checks
} -result {1 1 1 1 1 1 1 1 1}

test booster_sides_swapped {Droop and overshoot come back in their own places when their curves swap} -body {
    set table [read_table [case model_amplifier_dc.txt]]
    set deltas [lmap vref [column $table v(vref)] fb [column $table v(xdut.fb)] {expr {$fb - $vref}}]
    set voe [lmap value [column $table i(VVOEHOLD)] {expr {-$value}}]
    set z [lmap value [column $table i(VZHOLD)] {expr {-$value}}]
    lassign [fit_amplifier [lreverse $deltas] [lreverse $voe] [lreverse $z] 60e-6 1e-4] limit droop overshoot
    list [near [lindex $droop 1] 0.060 0.05] [near [lindex $overshoot 1] 0.028 0.05]
} -result {1 1}

# INPUTS THAT MUST FAIL
test garbled_table {A table with a value that is not a number fails} -body {
    read_table [case model_garbled_table.txt]
} -returnCodes error -match glob -result {*not a number*}

test short_row {A table row with a value missing fails} -body {
    read_table [write_case short.txt " frequency y y\n 1e3 1e-6\n"]
} -returnCodes error -match glob -result {*wrong number of values*}

test garbled_log {An echo whose value never evaluated fails} -body {
    log_figures [read_text [case model_garbled.log]] model_garbled.log
} -returnCodes error -match glob -result {*psr_100k_db is not a number*}

test error_log {An ngspice error line fails the log check} -body {
    check_log [read_text [case model_error.log]] model_error.log
} -returnCodes error -match glob -result {*timestep too small*}

test osdi_warning_passes {The rppd vmax warnings of a good run are not errors} -body {
    check_log [read_text [case model_good.log]] model_good.log
    dict get [log_figures [read_text [case model_good.log]]] psr_100k_db
} -result -37.3744

test missing_value {A figure the log never printed fails} -body {
    need [log_figures [read_text [case model_good.log]]] {psr_100k_db psr_max_db} model_good.log
} -returnCodes error -result {model_good.log: no value of psr_max_db}

test missing_file {A missing table fails} -body {
    read_table [file join $scratch absent.txt]
} -returnCodes error -match glob -result {cannot read *absent.txt}

test no_frequency {A frequency the sweep lacks fails} -body {
    value_at [read_table [case model_voe_admittance.txt]] y(voe) 3e3
} -returnCodes error -match glob -result {*no point at 3e3 Hz}

test out_of_range {A fit outside its sane range fails} -body {
    in_range cz 7e-9 10e-12 300e-12
} -returnCodes error -match glob -result {cz = 7e-9 is outside*}

test named_figures_skip_measures {Named figures skip a measure's own line and still catch a garbled one} -body {
    set text "rise_min = 1.06e+00 at= 5.05e-06\nundershoot_mv = 137.2\nsettle_error_mv = undershoot\n"
    list [catch {named_figures $text {undershoot_mv} step.log} first] $first \
        [catch {named_figures $text {undershoot_mv settle_error_mv} step.log} second] $second
} -result {0 {undershoot_mv 137.2} 1 {step.log: settle_error_mv is not a number: 'undershoot'}}

# THE COMMAND
test command_missing_header {The characteriser exits non-zero on a missing header} -body {
    lassign [characterise [list SIGNOFF_HEADER [file join $scratch none.spice] \
        SIGNOFF_NETLIST [case model_good.log] SIGNOFF_DIR $scratch SIGNOFF_CORNER tt]] status output
    list $status [string match "*none.spice is missing*" $output]
} -result {1 1}

test command_no_environment {The characteriser exits non-zero outside a sign-off run} -body {
    lindex [characterise {}] 0
} -result 1

test command_no_core {The characteriser refuses a netlist without its own core} -body {
    set header [write_case header.spice "* header\n"]
    set netlist [write_case cells.spice ".subckt divider a b\n.ends\n"]
    lassign [characterise [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $scratch SIGNOFF_CORNER tt]] status output
    list $status [string match "*defines no core*" $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
