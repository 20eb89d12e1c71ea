# LOG CHECK
# Every line that voids a run. The kit's rppd prints OSDI "WARNING" lines on vmax, which are not errors.
set ::log_error_pattern {(?i)^\s*((error|fatal)\M(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|is not a valid .* line, ignored|^undefined parameter|unable to open input file|^too (few|many) parameters for subcircuit|could not find a valid modelname|unable to find definition of model|^\s*doanalyses:|measure.*failed|^\s*meas\w*.*\mfailed|out of interval|is not available|RHS .* invalid}

proc check_log {text {source log}} {
    foreach line [split $text "\n"] {
        if {[regexp $::log_error_pattern $line]} {
            error "$source: [string range [string trim $line] 0 199]"
        }
    }
}

proc read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc is_number {word} {
    return [expr {[string is double -strict $word] && $word == $word && abs($word) < 1e300}]
}

# FIGURES
# Lines "name = value" from a log; a name printed with no number is garbled.
proc log_figures {text {source log}} {
    set figures {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z]\w*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            if {![is_number $value]} {
                error "$source: $name is not a number: '$value'"
            }
            dict set figures $name [expr {double($value)}]
        }
    }
    return $figures
}

proc need {figures names {source log}} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$source: no value of $name"
        }
    }
}

# WRDATA TABLES
# Reads a wrdata table written with wr_vecnames and wr_singlescale. A vector named twice in a row
# is complex, and its values are {real imaginary} pairs. Returns a dict of name to values.
proc read_table {path} {
    set lines {}
    foreach line [split [read_text $path] "\n"] {
        if {[string trim $line] ne "" && [string index [string trim $line] 0] ne "#"} {
            lappend lines $line
        }
    }
    if {[llength $lines] < 2} {
        error "$path holds no data"
    }
    set header [lindex $lines 0]
    set columns {}
    set index 0
    while {$index < [llength $header]} {
        set name [lindex $header $index]
        if {[lindex $header $index+1] eq $name} {
            lappend columns [list $name 2]
            incr index 2
        } else {
            lappend columns [list $name 1]
            incr index
        }
    }
    set table {}
    foreach column $columns {
        dict set table [lindex $column 0] {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != [llength $header]} {
            error "$path line $number has the wrong number of values"
        }
        foreach word $line {
            if {![is_number $word]} {
                error "$path line $number holds a value that is not a number: $word"
            }
        }
        set index 0
        foreach column $columns {
            lassign $column name width
            if {$width == 2} {
                dict lappend table $name [list [lindex $line $index] [lindex $line $index+1]]
            } else {
                dict lappend table $name [lindex $line $index]
            }
            incr index $width
        }
    }
    return $table
}

proc column {table name {source table}} {
    if {![dict exists $table $name]} {
        error "$source has no column $name"
    }
    return [dict get $table $name]
}

# The row whose frequency is nearest to the one asked for; it must lie within 1 %.
proc row_at {table frequency {source table}} {
    set best -1
    set distance 1e99
    set index 0
    foreach value [column $table frequency $source] {
        set here [expr {abs(log($value / $frequency))}]
        if {$here < $distance} {
            set distance $here
            set best $index
        }
        incr index
    }
    if {$best < 0 || $distance > 0.01} {
        error "$source has no point at $frequency Hz"
    }
    return $best
}

proc value_at {table name frequency {source table}} {
    set row [row_at $table $frequency $source]
    return [lindex [column $table $name $source] $row]
}

# COMPLEX ARITHMETIC
# Complex numbers are {real imaginary} pairs.
proc c_add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc c_sub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc c_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc c_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} {
        error "division by a complex zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

proc c_scale {a factor} {
    return [list [expr {[lindex $a 0] * $factor}] [expr {[lindex $a 1] * $factor}]]
}

proc c_abs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

proc c_db {a} {
    return [expr {20.0 * log10([c_abs $a])}]
}

proc c_deg {a} {
    return [expr {atan2([lindex $a 1], [lindex $a 0]) * 180.0 / acos(-1)}]
}

proc omega {frequency} {
    return [expr {2.0 * acos(-1) * $frequency}]
}

# FIRST-ORDER FITS
# Admittance of a conductance in parallel with a capacitance, from one complex point.
proc fit_conductance_capacitance {admittance frequency} {
    lassign $admittance real imaginary
    return [list $real [expr {$imaginary / [omega $frequency]}]]
}

# Gain a0 / (1 + s tau) from its low-frequency value and one complex point; tau from the phase.
proc fit_single_pole {low point frequency} {
    set ratio [c_div $point [list $low 0.0]]
    lassign [c_div {1.0 0.0} $ratio] real imaginary
    set tau [expr {$imaginary / [omega $frequency]}]
    return [list $low $tau]
}

# Transfer (g0 + s rate) / (1 + s tau): g0 from its low-frequency value, rate and tau
# solved exactly from one complex point.
proc fit_lead_lag {low point frequency} {
    lassign $point a b
    set w [omega $frequency]
    if {$b == 0} {
        return [list $low 0.0 0.0]
    }
    set tau [expr {($a - $low) / ($w * $b)}]
    set rate [expr {($b + $w * $tau * $a) / $w}]
    return [list $low $rate $tau]
}

proc lead_lag {parameters frequency} {
    lassign $parameters low rate tau
    set w [omega $frequency]
    return [c_div [list $low [expr {$w * $rate}]] [list 1.0 [expr {$w * $tau}]]]
}

# SERIES RZ-CZ AT VOE
# Y(voe) = g + s C + 1 / (RZ + 1 / (s CZ)). The capacitance is read at a low frequency, where it is
# CZ plus the node's own, and the resistance and the node's own capacitance at a high one.
proc fit_rz_cz {conductance low_point low_frequency high_point high_frequency} {
    set total [expr {[lindex $low_point 1] / [omega $low_frequency]}]
    set node 0.0
    set resistance 0.0
    for {set pass 0} {$pass < 20} {incr pass} {
        set cz [expr {$total - $node}]
        set w [omega $high_frequency]
        set reactance [expr {1.0 / ($w * $cz)}]
        set real [expr {[lindex $high_point 0] - $conductance}]
        set discriminant [expr {1.0 - 4.0 * $real * $real * $reactance * $reactance}]
        if {$real <= 0 || $discriminant < 0} {
            error "the RZ-CZ branch does not fit the point at $high_frequency Hz"
        }
        set resistance [expr {(1.0 + sqrt($discriminant)) / (2.0 * $real)}]
        set branch [c_div {1.0 0.0} [list $resistance [expr {-$reactance}]]]
        set node [expr {([lindex $high_point 1] - [lindex $branch 1]) / $w}]
    }
    return [list $resistance $cz $node]
}

# SMOOTH STEP
# I = top (1 + tanh((x - band) / width)) / 2 through a rising curve: top at its largest x,
# band where it crosses half of top, width from the 25 % and 75 % crossings.
proc crossing {xs ys level} {
    if {[catch {interpolate $ys $xs $level} x]} {
        error "the curve never crosses $level"
    }
    return $x
}

proc fit_smooth_step {xs ys} {
    set top [lindex $ys end]
    if {$top <= 0} {
        error "the step does not rise"
    }
    set band [crossing $xs $ys [expr {0.5 * $top}]]
    set quarter [crossing $xs $ys [expr {0.25 * $top}]]
    set three [crossing $xs $ys [expr {0.75 * $top}]]
    set width [expr {($three - $quarter) / (2.0 * atanh(0.5))}]
    if {$width <= 0} {
        error "the step falls"
    }
    return [list $top $band $width]
}

# STRAIGHT LINE
proc fit_line {xs ys} {
    set count [llength $xs]
    if {$count < 2} {
        error "a line needs two points"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "a line needs two distinct points"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    return [list $intercept $slope]
}

# EKV CURRENT LAW
# I = scale ln(1 + exp((v - threshold) / (2 slope)))^2, the law of the pass device and of the buffer.
proc ekv_current {parameters v} {
    lassign $parameters scale threshold slope
    set x [expr {($v - $threshold) / (2.0 * $slope)}]
    set f [expr {$x > 30 ? $x : log1p_exp($x)}]
    return [expr {$scale * $f * $f}]
}

proc ::tcl::mathfunc::log1p_exp {x} {
    return [expr {$x > 30 ? $x : log(1.0 + exp($x))}]
}

# gm I slope / I = sigma(x) / ln(1 + e^x), which falls from 1 as x rises; solved by bisection.
proc ekv_inversion {ratio} {
    if {$ratio <= 0 || $ratio >= 1} {
        error "gm times slope over current is $ratio, outside the EKV law"
    }
    set low -40.0
    set high 1e6
    for {set step 0} {$step < 200} {incr step} {
        set x [expr {0.5 * ($low + $high)}]
        set value [expr {1.0 / (1.0 + exp(-$x)) / log1p_exp($x)}]
        if {$value > $ratio} {
            set low $x
        } else {
            set high $x
        }
    }
    return $x
}

# Through (v1, i1) with slope gm1 exactly, and through (v2, i2) by choosing the slope factor.
proc ekv_miss {v1 i1 gm1 v2 i2 slope} {
    lassign [ekv_through $v1 $i1 $gm1 $slope] scale threshold
    return [expr {log([ekv_current [list $scale $threshold $slope] $v2] / $i2)}]
}

proc fit_ekv {v1 i1 gm1 v2 i2} {
    set low 1e-3
    set high [expr {0.999 * $i1 / $gm1}]
    set low_miss [ekv_miss $v1 $i1 $gm1 $v2 $i2 $low]
    set high_miss [ekv_miss $v1 $i1 $gm1 $v2 $i2 $high]
    if {$low_miss * $high_miss > 0} {
        error "no EKV law passes through both points ($i1 A at $v1 V, $i2 A at $v2 V, gm $gm1 S)"
    }
    for {set step 0} {$step < 100} {incr step} {
        set slope [expr {0.5 * ($low + $high)}]
        set here [ekv_miss $v1 $i1 $gm1 $v2 $i2 $slope]
        if {$here * $low_miss > 0} {
            set low $slope
            set low_miss $here
        } else {
            set high $slope
        }
    }
    lassign [ekv_through $v1 $i1 $gm1 $slope] scale threshold
    return [list $scale $threshold $slope]
}

proc ekv_through {v1 i1 gm1 slope} {
    set x [ekv_inversion [expr {$gm1 * $slope / $i1}]]
    set f [expr {log1p_exp($x)}]
    return [list [expr {$i1 / ($f * $f)}] [expr {$v1 - 2.0 * $slope * $x}]]
}

# SANE RANGES
proc in_range {name value low high} {
    if {![is_number $value] || $value < $low || $value > $high} {
        error "$name = $value is outside its sane range $low to $high"
    }
    return $value
}

# ERROR AMPLIFIER AND BOOSTERS, LARGE SIGNAL
# Each point inside the boosters' dead band gives the amplifier's limit from I = L tanh(gm x / L).
proc tanh_limit {gm x current} {
    set linear [expr {$gm * $x}]
    set ratio [expr {$current / $linear}]
    if {$ratio <= 0.3 || $ratio >= 0.995} {
        return {}
    }
    set low 1e-9
    set high 20.0
    for {set step 0} {$step < 100} {incr step} {
        set u [expr {0.5 * ($low + $high)}]
        if {tanh($u) / $u > $ratio} {
            set low $u
        } else {
            set high $u
        }
    }
    return [expr {abs($linear / $u)}]
}

proc median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} {
        error "no values to take a median of"
    }
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    return [expr {0.5 * ([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]])}]
}

# A booster side I = L tanh(g w ln(1 + exp((x - band) / w)) / L) from its rising curve: g is the
# steepest slope, band where that tangent meets zero, w from the current at band (g w ln 2),
# and L from the last point.
proc fit_booster {xs ys} {
    set steepest 0.0
    set at 0
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set slope [expr {([lindex $ys $index] - [lindex $ys $index-1]) / ([lindex $xs $index] - [lindex $xs $index-1])}]
        if {$slope > $steepest} {
            set steepest $slope
            set at $index
        }
    }
    if {$steepest <= 0} {
        error "the booster current never rises"
    }
    set x_mid [expr {0.5 * ([lindex $xs $at] + [lindex $xs $at-1])}]
    set y_mid [expr {0.5 * ([lindex $ys $at] + [lindex $ys $at-1])}]
    set band [expr {$x_mid - $y_mid / $steepest}]
    set width [expr {[interpolate $xs $ys $band] / ($steepest * log(2.0))}]
    if {$width <= 0} {
        error "the booster's knee does not fit"
    }
    set last_x [lindex $xs end]
    set last_y [lindex $ys end]
    set y [expr {($last_x - $band) / $width}]
    set linear [expr {$steepest * $width * ($y > 30 ? $y : log(1.0 + exp($y)))}]
    if {$last_y >= 0.999 * $linear} {
        set limit [expr {10.0 * $linear}]
    } else {
        set low $last_y
        set high [expr {1e3 * $linear}]
        for {set step 0} {$step < 200} {incr step} {
            set limit [expr {sqrt($low * $high)}]
            if {$limit * tanh($linear / $limit) > $last_y} {
                set high $limit
            } else {
                set low $limit
            }
        }
    }
    return [list $steepest $band $width $limit]
}

proc booster_current {fit x} {
    lassign $fit gm band width limit
    set y [expr {($x - $band) / $width}]
    set linear [expr {$gm * $width * ($y > 30 ? $y : log(1.0 + exp($y)))}]
    return [expr {$limit * tanh($linear / $limit)}]
}

# deltas are vref - fb; voe currents hold the amplifier and each booster's voe share, z currents
# the boosters alone. Returns the amplifier's limit and, for each side, gm, band, width, limit
# and voe share.
proc fit_amplifier {deltas voe_currents z_currents gm offset} {
    set largest 0.0
    foreach current $z_currents {
        set largest [expr {max($largest, abs($current))}]
    }
    if {$largest == 0} {
        error "the boosters never act"
    }
    set limits {}
    foreach delta $deltas current $voe_currents boost $z_currents {
        if {abs($boost) < 0.01 * $largest && abs($delta + $offset) > 1e-3} {
            set limit [tanh_limit $gm [expr {$delta + $offset}] $current]
            if {$limit ne ""} {
                lappend limits $limit
            }
        }
    }
    if {![llength $limits]} {
        error "the amplifier's current limit shows nowhere inside the dead band"
    }
    set limit [median $limits]

    set result [list $limit]
    foreach side {1 -1} {
        set xs {}
        set ys {}
        set points {}
        foreach delta $deltas current $voe_currents boost $z_currents {
            if {$side * $delta > 0} {
                lappend points [list [expr {$side * $delta}] [expr {$side * $boost}] [expr {$side * $current}] $delta]
            }
        }
        set points [lsort -real -index 0 $points]
        foreach point $points {
            lappend xs [lindex $point 0]
            lappend ys [lindex $point 1]
        }
        if {[llength $xs] < 5} {
            error "too few points on one booster side"
        }
        set fit [fit_booster $xs $ys]
        set shares {}
        set top [lindex $ys end]
        foreach point $points {
            lassign $point x boost current delta
            if {$boost > 0.2 * $top} {
                set amplifier [expr {$side * $limit * tanh($gm * ($delta + $offset) / $limit)}]
                lappend shares [expr {($current - $amplifier) / $boost}]
            }
        }
        lappend result [concat $fit [median $shares]]
    }
    return $result
}

proc interpolate {xs ys x} {
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set x0 [lindex $xs $index-1]
        set x1 [lindex $xs $index]
        if {($x0 - $x) * ($x1 - $x) <= 0 && $x0 != $x1} {
            set y0 [lindex $ys $index-1]
            set y1 [lindex $ys $index]
            return [expr {$y0 + ($x - $x0) * ($y1 - $y0) / ($x1 - $x0)}]
        }
    }
    error "$x lies outside the sweep"
}

# Only the named figures of a log, for logs whose measures print more on their own lines
proc named_figures {text names {source log}} {
    set figures {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z]\w*)\s*=\s*(.*?)\s*$} $line -> name value] && $name in $names} {
            if {![is_number $value]} {
                error "$source: $name is not a number: '$value'"
            }
            dict set figures $name [expr {double($value)}]
        }
    }
    need $figures $names $source
    return $figures
}
