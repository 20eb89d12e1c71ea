set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model extract.tcl]

proc fail {message} {
    puts stderr "characterise: $message"
    exit 1
}

# DECKS
proc deck_head {title} {
    global header netlist regulator
    return "$title
.include $header
.include $netlist
.include $regulator
.options method=gear reltol=1e-4
"
}

# Trim pins at code 16 from VIN, as in the benches
proc trim_sources {} {
    set lines "* TRIM CODE\n"
    foreach bit {4 3 2 1 0} {
        append lines "ETRIM$bit t$bit 0 vin 0 [expr {(16 >> $bit) & 1}]\n"
    }
    return $lines
}

proc supply_and_reference {} {
    return "* SUPPLY AND REFERENCE
VSUP vsup 0 DC {vdd} AC 0
RRAIL vsup vin 0.5
VREFSRC vref_src 0 DC 0.50 AC 0
RREF vref_src vref 10k
"
}

# The loop at 10 mA with VOUT and voe each held by 1 F to a source. The loop still sets the
# operating point, and above 10 Hz each held node follows its own source.
# voe is reached by its flattened name, which ngspice accepts on an element line.
proc core_deck {} {
    set text [deck_head "ISORA model: core with its loads, VOUT and voe held"]
    append text [supply_and_reference] [trim_sources] {
* LOOP
xdut vin 0 vout vout vref t4 t3 t2 t1 t0 s s tap16 pbias isora_loop

* LOAD
VSET iset 0 10m
BLOAD vout 0 I = v(iset) * tanh(max(v(vout), 0)/0.05)

* HOLDS
CHOLDOUT vout nout 1
VOUTSRC nout 0 DC 0 AC 0
CHOLDVOE xdut.xcore.voe nvoe 1
VVOESRC nvoe 0 DC 0 AC 0

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
save v(vin) v(vref) v(vout) v(xdut.xcore.voe) v(xdut.xcore.z) v(xdut.gate) v(xdut.fb) i(VOUTSRC) i(VVOESRC)

* OPERATING POINTS
foreach load 10m 0.1m
  alter VSET dc = $load
  op
  let vin_op = v(vin)
  let vout_op = v(vout)
  let voe_op = v(xdut.xcore.voe)
  let gate_op = v(xdut.gate)
  let fb_op = v(xdut.fb)
  let vref_op = v(vref)
  echo "load $load"
  echo "vin_op = $&vin_op"
  echo "vout_op = $&vout_op"
  echo "voe_op = $&voe_op"
  echo "gate_op = $&gate_op"
  echo "fb_op = $&fb_op"
  echo "vref_op = $&vref_op"
end
alter VSET dc = 10m
}

    # ONE EXCITATION A RUN
    set vectors "v(vin) v(vref) v(vout) v(xdut.xcore.voe) v(xdut.gate) v(xdut.fb) i(VOUTSRC) i(VVOESRC)"
    foreach {source table} {VSUP core_vin VREFSRC core_vref VVOESRC core_voe VOUTSRC core_vout} {
        append text "alter $source acmag = 1\nac dec 10 10 100meg\nwrdata $table.txt $vectors\nalter $source acmag = 0\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# The error amplifier and the boosters against vref - fb: voe, z and VOUT held at their
# operating points by DC sources, so each source takes its node's whole current.
proc amplifier_deck {op} {
    set text [deck_head "ISORA model: error amplifier and boosters, large signal"]
    append text [supply_and_reference] [trim_sources] "
* LOOP
xdut vin 0 vout vout vref t4 t3 t2 t1 t0 s s tap16 pbias isora_loop

* HOLDS
VOUTHOLD vout 0 [dict get $op vout_op]
VVOEHOLD xdut.xcore.voe 0 [dict get $op voe_op]
VZHOLD xdut.xcore.z 0 [dict get $op voe_op]
" {
.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.fb) i(VVOEHOLD) i(VZHOLD)
dc VREFSRC 0.35 0.65 2m
wrdata amplifier_dc.txt v(vref) v(xdut.fb) i(VVOEHOLD) i(VZHOLD)
.endc
.end
}
    return $text
}

# The pass device alone at the loop's VIN and VOUT: a sweep of VSG, then gm, gds and the
# capacitances at the two loads' gate voltages.
proc pass_deck {op_heavy op_light} {
    set vin [dict get $op_heavy vin_op]
    set text [deck_head "ISORA model: pass device"]
    append text "
VVIN vin 0 DC $vin AC 0
VGATE gate 0 DC [dict get $op_heavy gate_op] AC 0
VVOUT vout 0 DC [dict get $op_heavy vout_op] AC 0
xpass vin gate vout pass_device
" "
.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
dc VGATE [expr {$vin - 0.25}] [expr {$vin - 1.2}] -5m
let vsg = v(vin) - v(gate)
let current = i(VVOUT)
wrdata pass_dc.txt vsg current
foreach gate [dict get $op_heavy gate_op] [dict get $op_light gate_op]
  alter VGATE dc = \$gate
  echo \"pass gate \$gate\"
  alter VGATE acmag = 1
  alter VVOUT acmag = 0
  ac lin 1 1k 1k
  let value = real(i(VVOUT))
  echo \"gate_gm = \$&value\"
  ac lin 1 1meg 1meg
  let value = imag(i(VGATE))
  echo \"gate_current_imag = \$&value\"
  alter VGATE acmag = 0
  alter VVOUT acmag = 1
  ac lin 1 1k 1k
  let value = -real(i(VVOUT))
  echo \"drain_gds = \$&value\"
  ac lin 1 1meg 1meg
  let value = -imag(i(VVOUT))
  echo \"drain_current_imag = \$&value\"
  let value = imag(i(VGATE))
  echo \"gate_from_drain_imag = \$&value\"
end
.endc
.end
"
    return $text
}

# The divider alone with VOUT at its operating point: ratio at every code, then the source
# resistance of fb at code 16 from a 1 uA pull.
proc divider_deck {op} {
    set text [deck_head "ISORA model: divider"]
    append text "
VVIN vin 0 [dict get $op vin_op]
VVOUT vout 0 [dict get $op vout_op]
VT4 t4 0 0
VT3 t3 0 0
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0
IPROBE fb 0 0
xdiv vin vout 0 fb t4 t3 t2 t1 t0 tap16 divider
" "
.control
set num_threads = 1
let high = [dict get $op vin_op]
" {let code = 0
while code < 32
  let rest = code
  foreach pin vt0 vt1 vt2 vt3 vt4
    let bit = rest - 2 * floor(rest / 2)
    alter $pin dc = high * bit
    let rest = floor(rest / 2)
  end
  op
  let ratio = v(vout) / v(fb)
  echo "divider_ratio_$&code = $&ratio"
  let code = code + 1
end
}
    append text "
alter VT4 dc = [dict get $op vin_op]
alter VT3 dc = 0
alter VT2 dc = 0
alter VT1 dc = 0
alter VT0 dc = 0
op
let value = v(fb)
echo \"fb_open = \$&value\"
let value = -i(VVOUT)
echo \"divider_current = \$&value\"
alter IPROBE dc = 1u
op
let value = v(fb)
echo \"fb_pulled = \$&value\"
.endc
.end
"
    return $text
}

# RUNS
proc simulate {name text} {
    global folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    # ngspice writes its wrdata tables into its working folder
    set here [pwd]
    cd $folder
    # Its notes go to stderr, kept apart since they can land in the middle of a printed value
    set messages [file join $folder $name.err]
    set failed [catch {exec ngspice -b $deck > $log 2> $messages} message]
    cd $here
    check_log [read_text $messages] $name.err
    if {$failed} {
        set tail [join [lrange [split [read_text $log] "\n"] end-5 end] " | "]
        error "ngspice failed on $name.sp: $tail"
    }
    set text [read_text $log]
    check_log $text $name.log
    return $text
}

# The op block printed after "load X" in the core log
proc operating_point {log load} {
    set start [string first "load $load\n" $log]
    if {$start < 0} {
        error "core.log has no operating point at $load"
    }
    set block [string range $log $start end]
    set end [string first "load " $block 5]
    if {$end > 0} {
        set block [string range $block 0 $end-1]
    }
    set op [log_figures $block core.log]
    need $op {vin_op vout_op voe_op gate_op fb_op vref_op} "core.log at $load"
    return $op
}

# MODEL AND TRANSISTOR DECKS
# Both sit in the conditions of the supply-rejection bench: 10 mA, 100 pF, rail 0.5 Ohm, code 16.
proc psr_deck {title dut} {
    global header
    set text "$title
.include $header
"
    append text $dut [supply_and_reference] [trim_sources] {
* DUT
xdut vin 0 vout vref t4 t3 t2 t1 t0 isora

* LOAD
BLOAD vout 0 I = 10m * tanh(max(v(vout), 0)/0.05)
XCOUT vout 0 cap_cmim w=25.82u l=25.82u m=100

.control
set num_threads = 1
alter VSUP acmag = 1
op
let vout_dc = v(vout)
echo "vout_dc = $&vout_dc"
ac dec 50 10 100meg
let psr_band = vdb(vout) - 1000*(real(frequency) gt 1.0001e6)
let psr_worst = vecmax(psr_band)
meas ac psr_at_100k find vdb(vout) at=100k
echo "psr_max_db = $&psr_worst"
echo "psr_100k_db = $&psr_at_100k"
set wr_singlescale
set wr_vecnames
let psr_db = vdb(vout)
wrdata psr_curve.txt psr_db
.endc
.end
}
    return $text
}

proc transistor_dut {} {
    global netlist regulator
    return ".include $netlist
.include $regulator
.options method=gear reltol=1e-4
"
}

proc model_dut {osdi parameters} {
    set lines {}
    foreach {name value} $parameters {
        lappend lines "+ $name=$value"
    }
    return ".control
pre_osdi $osdi
.endc
.options method=gear reltol=1e-4
.model isora_model isora_va
[join $lines "\n"]
.subckt isora vin gnd vout vref trim4 trim3 trim2 trim1 trim0
nmodel vin gnd vout vref trim4 trim3 trim2 trim1 trim0 isora_model
.ends isora
"
}

# RAIL
# The 0.5 Ohm rail lets VIN move in every run. Each run's VIN share is taken out with the
# VIN run's own response, so every transfer is per volt of its own source with VIN still.
proc still_vin {tables run name frequency} {
    set own [value_at [dict get $tables $run] $name $frequency core_$run.txt]
    if {$run eq "vin"} {
        return $own
    }
    set moved [value_at [dict get $tables $run] v(vin) $frequency core_$run.txt]
    set per_vin [c_div [value_at [dict get $tables vin] $name $frequency core_vin.txt] \
        [value_at [dict get $tables vin] v(vin) $frequency core_vin.txt]]
    return [c_sub $own [c_mul $moved $per_vin]]
}

proc transfer {tables run name source frequency} {
    return [c_div [still_vin $tables $run $name $frequency] [still_vin $tables $run $source $frequency]]
}

# FITS
# Frequencies: 1 kHz stands for low frequency, the supply paths are solved at 100 kHz, the
# feedback node and the gate's tracking of VOUT at 1 MHz, RZ and the buffer pole at 10 MHz.
proc fit_parameters {op light tables amplifier pass divider} {
    set low 1e3
    set mid 1e5
    set high 1e6
    set top 1e7
    set p [dict create]

    # OPERATING POINT
    dict set p vin_nominal [dict get $op vin_op]
    dict set p vout_nominal [dict get $op vout_op]

    # DIVIDER
    for {set code 0} {$code < 32} {incr code} {
        dict set p divider_ratio_$code [in_range divider_ratio_$code [dict get $divider divider_ratio_$code] 2.0 2.8]
    }
    set ratio [dict get $p divider_ratio_16]
    set source [in_range divider_source_resistance \
        [expr {([dict get $divider fb_open] - [dict get $divider fb_pulled]) / 1e-6}] 5e3 100e3]
    dict set p divider_resistance [in_range divider_resistance \
        [expr {[dict get $op vout_op] / [dict get $divider divider_current]}] 20e3 1e6]
    dict set p divider_source_resistance $source

    # FEEDBACK NODE
    # beta = (1 / (k R) + s CFF) / (1 / R + s (CFF + Cfb)), solved at 1 MHz
    lassign [transfer $tables vout v(xdut.fb) v(vout) $high] a b
    set w [omega $high]
    set total [expr {($a / $source - 1.0 / ($ratio * $source)) / ($w * $b)}]
    set cff [expr {($b / $source + $w * $a * $total) / $w}]
    dict set p cff [in_range cff $cff 1e-12 20e-12]
    dict set p cfb [in_range cfb [expr {$total - $cff}] 0 5e-12]

    # TAP TREE
    # fb / VIN = s Ctap Zfb / (1 + s tau) with VOUT held, solved at 100 kHz
    set w [omega $mid]
    set node [c_div {1.0 0.0} [list [expr {1.0 / $source}] [expr {$w * $total}]]]
    set tap [c_div [transfer $tables vin v(xdut.fb) v(vin) $mid] $node]
    lassign [c_div {1.0 0.0} $tap] real imaginary
    set tap_capacitance [expr {-1.0 / ($w * $imaginary)}]
    dict set p tap_capacitance [in_range tap_capacitance $tap_capacitance 1e-15 10e-12]
    dict set p tap_rail_time [in_range tap_rail_time [expr {$real * $tap_capacitance}] 0 100e-6]

    # ERROR AMPLIFIER
    set gm [lindex [transfer $tables vref i(VVOESRC) v(vref) $low] 0]
    dict set p ea_gm [in_range ea_gm $gm 5e-6 500e-6]
    set voe_admittance [c_scale [transfer $tables voe i(VVOESRC) v(xdut.xcore.voe) $low] -1]
    set conductance [lindex $voe_admittance 0]
    dict set p ea_output_resistance [in_range ea_output_resistance [expr {1.0 / $conductance}] 100e3 1e9]
    lassign [fit_rz_cz $conductance $voe_admittance $low \
        [c_scale [transfer $tables voe i(VVOESRC) v(xdut.xcore.voe) $top] -1] $top] rz cz node_capacitance
    dict set p ea_output_capacitance [in_range ea_output_capacitance $node_capacitance 0 5e-12]
    dict set p ea_offset [in_range ea_offset [expr {[dict get $op fb_op] - [dict get $op vref_op]}] -20e-3 20e-3]
    dict set p ea_output_rest [dict get $op voe_op]

    # Supply coupling into voe, less what reaches it through fb
    set supply_low [c_add [transfer $tables vin i(VVOESRC) v(vin) $low] \
        [c_scale [transfer $tables vin v(xdut.fb) v(vin) $low] $gm]]
    set supply_mid [c_add [transfer $tables vin i(VVOESRC) v(vin) $mid] \
        [c_scale [transfer $tables vin v(xdut.fb) v(vin) $mid] $gm]]
    # A pole of its own keeps both points; with none to be found it keeps the 100 kHz point.
    lassign [fit_lead_lag [lindex $supply_low 0] $supply_mid $mid] conductance capacitance time
    if {$time < 0} {
        lassign [fit_conductance_capacitance $supply_mid $mid] conductance capacitance
        set time 0.0
    }
    dict set p ea_supply_conductance [in_range ea_supply_conductance $conductance -5e-6 5e-6]
    dict set p ea_supply_capacitance [in_range ea_supply_capacitance $capacitance -2e-12 2e-12]
    dict set p ea_supply_time [in_range ea_supply_time $time 0 100e-6]

    # RZ-CZ
    dict set p rz [in_range rz $rz 500 20e3]
    dict set p cz [in_range cz $cz 10e-12 300e-12]

    # AMPLIFIER CURRENT LIMIT AND BOOSTERS
    set deltas {}
    foreach vref [column $amplifier v(vref) amplifier_dc.txt] fb [column $amplifier v(xdut.fb) amplifier_dc.txt] {
        lappend deltas [expr {$vref - $fb}]
    }
    set voe_currents [column $amplifier i(VVOEHOLD) amplifier_dc.txt]
    set z_currents [column $amplifier i(VZHOLD) amplifier_dc.txt]
    lassign [fit_amplifier $deltas $voe_currents $z_currents $gm [dict get $p ea_offset]] limit droop overshoot
    dict set p ea_current_limit [in_range ea_current_limit $limit 0.5e-6 100e-6]
    foreach side {droop overshoot} {
        lassign [set $side] step_gm band width step_limit share
        dict set p boost_${side}_gm [in_range boost_${side}_gm $step_gm 1e-6 10e-3]
        dict set p boost_${side}_band [in_range boost_${side}_band $band 0 0.2]
        dict set p boost_${side}_width [in_range boost_${side}_width $width 0.1e-3 50e-3]
        dict set p boost_${side}_limit [in_range boost_${side}_limit $step_limit 1e-6 1e-3]
        dict set p boost_${side}_voe_share [in_range boost_${side}_voe_share $share 0 3]
    }

    # PASS DEVICE
    set vsg_heavy [expr {[dict get $op vin_op] - [dict get $op gate_op]}]
    set vsg_light [expr {[dict get $light vin_op] - [dict get $light gate_op]}]
    set sweep_vsg [column [dict get $pass sweep] vsg pass_dc.txt]
    set sweep_current [column [dict get $pass sweep] current pass_dc.txt]
    set current_heavy [interpolate $sweep_vsg $sweep_current $vsg_heavy]
    set current_light [interpolate $sweep_vsg $sweep_current $vsg_light]
    set pass_gm [expr {-[dict get $pass heavy gate_gm]}]
    set pass_law [fit_ekv $vsg_heavy $current_heavy $pass_gm $vsg_light $current_light]
    foreach name {pass_current_scale pass_threshold pass_slope} value $pass_law {
        dict set p $name $value
    }
    in_range pass_current_heavy $current_heavy 5e-3 20e-3
    in_range pass_gm $pass_gm 10e-3 1.0
    set worst 0.0
    foreach vsg $sweep_vsg current $sweep_current {
        if {$current > 0.5 * $current_light && $current < 2.0 * $current_heavy} {
            set error [expr {abs([ekv_current $pass_law $vsg] / $current - 1.0)}]
            set worst [expr {max($worst, $error)}]
        }
    }
    dict set p pass_fit_error [in_range pass_fit_error $worst 0 0.25]
    set gds [dict get $pass heavy drain_gds]
    dict set p pass_lambda [in_range pass_lambda [expr {$gds / $current_heavy}] 0 5]
    dict set p pass_vsd_nominal [expr {[dict get $op vin_op] - [dict get $op vout_op]}]
    set w [omega $high]
    set cgd [expr {[dict get $pass heavy gate_from_drain_imag] / $w}]
    dict set p pass_cgd [in_range pass_cgd $cgd 0 20e-12]
    dict set p pass_cdb [in_range pass_cdb [expr {[dict get $pass heavy drain_current_imag] / $w - $cgd}] 0 50e-12]

    # BUFFER
    set gm2 [lindex [transfer $tables voe i(VOUTSRC) v(xdut.xcore.voe) $low] 0]
    set buffer_law [fit_ekv [dict get $op voe_op] $current_heavy $gm2 [dict get $light voe_op] $current_light]
    foreach name {buffer_current_scale buffer_threshold buffer_slope} value $buffer_law {
        dict set p $name $value
    }
    in_range buffer_gm $gm2 10e-3 2.0
    set gain_low [c_scale [transfer $tables voe v(xdut.gate) v(xdut.xcore.voe) $low] -1]
    set gain_top [c_scale [transfer $tables voe v(xdut.gate) v(xdut.xcore.voe) $top] -1]
    lassign [fit_single_pole [lindex $gain_low 0] $gain_top $top] gain tau
    dict set p buffer_pole_time [in_range buffer_pole_time $tau 0 1e-6]

    # GATE TRACKING
    # VSG moves by 1 - gate / VIN per volt of VIN, and by -gate / VOUT per volt of VOUT.
    set vin_low [c_sub {1.0 0.0} [transfer $tables vin v(xdut.gate) v(vin) $low]]
    set vin_mid [c_sub {1.0 0.0} [transfer $tables vin v(xdut.gate) v(vin) $mid]]
    lassign [fit_lead_lag [lindex $vin_low 0] $vin_mid $mid] error rate tau
    dict set p gate_vin_error [in_range gate_vin_error $error -0.2 0.2]
    dict set p gate_vin_error_rate [in_range gate_vin_error_rate $rate -1e-6 1e-6]
    dict set p gate_vin_error_time [in_range gate_vin_error_time $tau 0 10e-6]
    set vout_low [c_scale [transfer $tables vout v(xdut.gate) v(vout) $low] -1]
    set vout_high [c_scale [transfer $tables vout v(xdut.gate) v(vout) $high] -1]
    lassign [fit_lead_lag [lindex $vout_low 0] $vout_high $high] error rate tau
    dict set p gate_vout_error [in_range gate_vout_error $error -0.5 0.5]
    dict set p gate_vout_error_rate [in_range gate_vout_error_rate $rate -1e-6 1e-6]
    dict set p gate_vout_error_time [in_range gate_vout_error_time $tau 0 10e-6]

    # OUTPUT NODE
    # What the measured VOUT admittance holds at 1 MHz beyond the pass device, the gate's
    # tracking and the feedback node
    set w [omega $high]
    set measured [c_scale [transfer $tables vout i(VOUTSRC) v(vout) $high] -1]
    set tracking [lead_lag [list [dict get $p gate_vout_error] [dict get $p gate_vout_error_rate] \
        [dict get $p gate_vout_error_time]] $high]
    set beta [c_div [list [expr {1.0 / ($ratio * $source)}] [expr {$w * $cff}]] \
        [list [expr {1.0 / $source}] [expr {$w * $total}]]]
    set known [expr {-$pass_gm * [lindex $tracking 1] \
        + $w * ([dict get $p pass_cdb] + $cgd * (1.0 + [lindex $tracking 0])) \
        + $w * $cff * (1.0 - [lindex $beta 0])}]
    dict set p output_capacitance [in_range output_capacitance [expr {([lindex $measured 1] - $known) / $w}] 0 30e-12]
    return $p
}


# The two blocks of the pass log, heavy load first
proc pass_points {log} {
    set blocks [regexp -all -inline -indices {pass gate [^\n]*\n} $log]
    if {[llength $blocks] != 2} {
        error "pass.log holds [llength $blocks] AC points, not 2"
    }
    set first [lindex $blocks 0 1]
    set second [lindex $blocks 1 0]
    set names {gate_gm gate_current_imag drain_gds drain_current_imag gate_from_drain_imag}
    set heavy [log_figures [string range $log $first $second] pass.log]
    set light [log_figures [string range $log $second end] pass.log]
    need $heavy $names "pass.log at 10 mA"
    need $light $names "pass.log at 0.1 mA"
    return [list $heavy $light]
}

proc write_parameters {path parameters} {
    set channel [open $path w]
    foreach {name value} $parameters {
        puts $channel "$name [format %.8g $value]"
    }
    close $channel
}

proc psr_figures {log source} {
    set figures [log_figures $log $source]
    need $figures {vout_dc psr_max_db psr_100k_db} $source
    in_range "$source VOUT" [dict get $figures vout_dc] 1.0 1.4
    return $figures
}

# MAIN
proc main {} {
    global env root header netlist regulator folder
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set header [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set folder [file normalize $env(SIGNOFF_DIR)]
    set regulator [file join $root spice isora.spice]
    set source [file join $root model isora.va]
    foreach path [list $header $netlist $regulator $source] {
        if {![file readable $path] || [file size $path] == 0} {
            error "$path is missing or empty"
        }
    }

    # The netlist's own core comes first, so the include of spice/core.spice in the regulator is ignored.
    if {![regexp -line {^\.subckt core\s} [read_text $netlist]]} {
        error "$netlist defines no core"
    }

    # BLOCK RUNS
    set log [simulate core [core_deck]]
    set heavy [operating_point $log 10m]
    set light [operating_point $log 0.1m]
    set tables {}
    foreach run {vin vref voe vout} {
        dict set tables $run [read_table [file join $folder core_$run.txt]]
    }
    simulate amplifier [amplifier_deck $heavy]
    set amplifier [read_table [file join $folder amplifier_dc.txt]]
    set pass_log [simulate pass [pass_deck $heavy $light]]
    lassign [pass_points $pass_log] pass_heavy pass_light
    set pass [dict create sweep [read_table [file join $folder pass_dc.txt]] heavy $pass_heavy light $pass_light]
    set divider [log_figures [simulate divider [divider_deck $heavy]] divider.log]
    set names {fb_open fb_pulled divider_current}
    for {set code 0} {$code < 32} {incr code} {
        lappend names divider_ratio_$code
    }
    need $divider $names divider.log

    # PARAMETERS
    set parameters [fit_parameters $heavy $light $tables $amplifier $pass $divider]
    set fit_error [dict get $parameters pass_fit_error]
    dict unset parameters pass_fit_error
    write_parameters [file join $folder model_parameters.txt] $parameters

    # MODEL AGAINST TRANSISTORS
    set osdi [file join $folder isora.osdi]
    file delete -force $osdi
    if {[catch {exec openvaf $source -o $osdi 2>@1} message] || ![file exists $osdi]} {
        error "openvaf: $message"
    }
    set model [psr_figures [simulate psr_model [psr_deck "ISORA model: supply rejection, Verilog-A model" [model_dut $osdi $parameters]]] psr_model.log]
    file rename -force [file join $folder psr_curve.txt] [file join $folder psr_curve_model.txt]
    set transistor [psr_figures [simulate psr_transistor [psr_deck "ISORA model: supply rejection, transistors" [transistor_dut]]] psr_transistor.log]
    file rename -force [file join $folder psr_curve.txt] [file join $folder psr_curve_transistor.txt]

    set model_100k [dict get $model psr_100k_db]
    set transistor_100k [dict get $transistor psr_100k_db]
    puts "pass_fit_error_pct = [format %.3f [expr {100.0 * $fit_error}]]"
    puts "vout_model_v = [format %.5f [dict get $model vout_dc]]"
    puts "vout_transistor_v = [format %.5f [dict get $transistor vout_dc]]"
    puts "psr_100k_delta_db = [format %.4f [expr {abs($model_100k - $transistor_100k)}]]"
    puts "psr_100k_model_db = [format %.4f $model_100k]"
    puts "psr_100k_transistor_db = [format %.4f $transistor_100k]"
    puts "psr_max_model_db = [format %.4f [dict get $model psr_max_db]]"
    puts "psr_max_transistor_db = [format %.4f [dict get $transistor psr_max_db]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        fail $message
    }
}
