# DEVICES
# MOS: name type w l ng parts {d g s b}, w in um over all fingers, parts = equal instances side by side
# rppd: name type w l - - {a b}
# cmim: name type w l units units_per_column {top bottom}
set devices {
    MT    pmos  96    4     6   2  {tail pbias vin vin}
    MA    pmos  40    1.5   4   1  {dg vref tail tail}
    MB    pmos  40    1.5   4   1  {voe fb tail tail}
    M5    nmos  4     1     1   1  {dg ncas cas gnd}
    M3    nmos  4     4     1   1  {cas dg gnd gnd}
    M6    nmos  4     1     1   1  {voe ncas cb gnd}
    M4    nmos  4     4     1   1  {cb dg gnd gnd}
    RZ    rppd  2     20    -   -  {voe z}
    CZ    cmim  68.3  68.3  10  2  {z gnd}
    MGM   nmos  40    0.5   4   1  {fvf_b voe gnd gnd}
    MHOLD nmos  4     0.5   1   1  {voe hold gnd gnd}
    M1    nmos  40    1     4   1  {gate vb1 fvf_b gnd}
    M2    pmos  800   0.45  80  1  {m2d gate m2s vin}
    R2    rppd  10    12    -   -  {vin m2s}
    MC    pmos  200   0.45  20  1  {fvf_a cg m2d m2d}
    MCD   pmos  1.3   0.45  1   1  {cg cg vout vout}
    MCS   nmos  1     3     1   1  {cg ncas gnd gnd}
    MTOP  pmos  384   4     24  4  {gate pbias vin vin}
    MD    nmos  2     0.5   1   1  {pu fvf_b gnd gnd}
    MPL   pmos  32    4     2   1  {pu pbias vin vin}
    MPU   pmos  3     0.45  1   1  {gate pu vin vin}
    MBT   pmos  96    4     6   2  {btail pbias vin vin}
    MBF   pmos  10    0.5   1   1  {yd fb btail btail}
    MBR   pmos  10    0.5   1   1  {yo vref btail btail}
    MLD   nmos  1.8   3     1   1  {yd ncas gnd gnd}
    MLO   nmos  2.1   3     1   1  {yo ncas gnd gnd}
    MDD   nmos  1     0.5   1   1  {yd yd gnd gnd}
    MDV   nmos  3     0.5   1   1  {pd yd gnd gnd}
    MPD   pmos  2     0.5   1   1  {pd pd vin vin}
    MPV   pmos  5.3   0.5   2   1  {voe pd vin vin}
    MPZ   pmos  13.4  0.5   2   1  {z pd vin vin}
    MDO   nmos  1     0.5   1   1  {yo yo gnd gnd}
    MOO   nmos  10    0.5   2   1  {voe yo gnd gnd}
    MOZ   nmos  20    0.5   2   1  {z yo gnd gnd}
    KT    pmos  32    4     2   1  {ktail pbias vin vin}
    KA    pmos  18    1     3   1  {kd fb ktail ktail}
    KB    pmos  13    1     2   1  {ky vref ktail ktail}
    KNA   nmos  2     2     1   1  {kd kd gnd gnd}
    KNB   nmos  2     2     1   1  {ky kd gnd gnd}
    KI    nmos  6     0.5   1   1  {kw ky gnd gnd}
    KPD   pmos  2     0.5   1   1  {kw kw vin vin}
    KPO   pmos  10    0.5   1   1  {kg kw vin vin}
    KD    nmos  4     0.45  1   1  {kg kg gnd gnd}
    KG    nmos  1     3     1   1  {kg ncas gnd gnd}
    KS    nmos  200   0.45  20  1  {vout kg gnd gnd}
    KZ    nmos  3     0.45  1   1  {z kg gnd gnd}
    KCM   cmim  8.2   8.2   1   1  {vout ky}
    CC    cmim  25.82 25.82 1   1  {vout fvf_b}
    CF    cmim  10    10    1   1  {fb gnd}
    CFF   cmim  52.9  52.9  1   1  {vout fb}
}

# PLACEMENT
# Rows from the bottom; each row drops its terminals into the channel below it.
# PAIR is MA and MB interdigitated as dummy AA BB BB AA dummy.
# The overvoltage clamp (K devices) has the top row to itself, so its tracks stay short: its pair KA and KB and
# its mirror KNA and KNB sit side by side.
set rows {
    {MDD MDV MLD MLO MDO MOO MOZ M3 M4 M5 M6 MHOLD MGM M1 MD MCS}
    {MPD MPV MPZ MBT MT MPL MPU M2}
    {MBF MBR PAIR MC MCD RZ R2}
    {MTOP}
    {KA KB KT KPD KPO KNA KNB KI KD KG KZ KS}
}
set caps {KCM CZ CFF CC CF}

# Tracks of each channel from the bottom, net or net:width; the last channel serves the capacitors.
# The clamp detector's output ky carries the least current of any node and swings the most when the clamp acts,
# so it lies beside ground, away from the drive nodes kw and kg.
set channels {
    {gnd:3 ncas vb1 dg cas cb hold voe fvf_b gate cg pu yd yo pd z}
    {vin:3 pbias tail btail pu gate pd voe z m2d m2s}
    {vin:3 tail dg voe vref fb btail yd yo fvf_a cg m2d vout z m2s}
    {vin:3 pbias gate}
    {gnd:3 ky kd ktail vref fb pbias ncas vin:3 kw z kg vout}
    {gnd:3 ky z vout fb fvf_b}
}
set ports {vin gnd vout vref fb gate pbias ncas vb1 fvf_a fvf_b hold}

# RULES
set wire 0.38         ;# signal wires and via pads; 0.38 squared meets the 0.144 um2 area of Metal2-4
set pitch 0.7           ;# keeps 0.32 um between signal wires
set power_space 0.6
set tap_height 1.0
set diff_base 2.6     ;# slot bottom to diffusion
set well_gap 3.5      ;# between slots on different wells
set slot_gap 1.0

# DRAWING
proc snap {value} { return [expr {round($value * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc pad {layers x y {size 0.38}} {
    set half [expr {$size / 2.0}]
    foreach layer $layers { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }
}

proc tap {kind x1 y1 x2 y2} {
    rect hv${kind}sd $x1 $y1 $x2 $y2
    rect hv${kind}sc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

proc place {cell x y name} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

proc extent {cell types} {
    load $cell
    box values -10000um -10000um 10000um 10000um
    select clear
    select area $types
    set found [select bbox]
    select clear
    return $found
}

# A drop runs down on Metal4 from a terminal to its track in the channel below.
proc drop {net x ytop} {
    global drops
    lappend drops [list $net $x $ytop]
}

cellname create core
load core
units microns
drc off
set drops {}
foreach {name type w l ng parts nets} $devices {
    dict set table $name [dict create type $type w $w l $l ng $ng parts $parts nets $nets]
}

# MOS SLOT
proc mos_slot {name x yb} {
    global table slot_gap
    set device [dict get $table $name]
    dict with device {}
    lassign $nets drain gate source body
    if {$ng % $parts} { error "$name: $ng fingers do not split into $parts parts" }
    set fingers [expr {$ng / $parts}]
    set width [expr {double($w) / $ng}]
    set cell [magic::gencell_makecell sg13g2::sg13_hv_$type w $width l $l nf $fingers topc 1 botc 0 \
        conn_gates [expr {$fingers > 1}] guard 0 viagate 0 doports 0]
    lassign [extent $cell "hvpdiff,hvpdc,hvpfet,hvndiff,hvndc,hvnfet"] dx1 dy1 dx2 dy2
    load core
    set step [expr {$l + 0.38}]
    set left $x
    for {set part 0} {$part < $parts} {incr part} {
        set slot_width [expr {max($dx2 - $dx1, 2.8)}]
        set right [expr {$left + $slot_width}]
        set bottom [expr {$yb + $::diff_base}]
        set top [expr {$bottom + $width}]
        set middle [expr {($bottom + $top) / 2.0}]
        place $cell [expr {$left - $dx1}] [expr {$bottom - $dy1}] ${name}_$part
        set contact0 [expr {$left + 0.15}]

        set xd [expr {$left + 0.35}]
        set xs [expr {$left + 1.05}]
        set xg [expr {$left + 1.75}]
        set xb [expr {$left + 2.45}]

        # taps and wells
        if {$type eq "pmos"} {
            tap n $left $yb $right [expr {$yb + $::tap_height}]
            rect nwell [expr {$left - 0.62}] [expr {$yb - 0.62}] [expr {$right + 0.62}] [expr {$top + 0.62}]
        } else {
            tap p $left $yb $right [expr {$yb + $::tap_height}]
        }
        set xtap [expr {$body eq $source ? $xs : $xb}]
        pad {via1 via2 via3} $xtap [expr {$yb + $::tap_height / 2.0}]
        if {$body ne $source} { drop $body $xb [expr {$yb + 0.69}] }

        # drains down to a Metal2 bar
        rect m2 $left [expr {$yb + 1.6}] $right [expr {$yb + 1.98}]
        for {set j 0} {$j <= $fingers} {incr j 2} {
            set cx [expr {$contact0 + $j * $step}]
            rect m2 [expr {$cx - 0.1}] [expr {$yb + 1.6}] [expr {$cx + 0.1}] [expr {$bottom + 0.5}]
        }
        pad {via2 via3} $xd [expr {$yb + 1.79}]
        drop $drain $xd [expr {$yb + 1.98}]

        # sources on a Metal3 strap
        rect m3 $left [expr {$middle - 0.19}] $right [expr {$middle + 0.19}]
        for {set j 1} {$j <= $fingers} {incr j 2} {
            pad via2 [expr {$contact0 + $j * $step}] $middle
        }
        pad via3 $xs $middle
        drop $source $xs [expr {$middle + 0.19}]

        # gates up to a Metal1 strap
        for {set k 0} {$k < $fingers} {incr k} {
            set fx [expr {$contact0 + ($k + 0.5) * $step}]
            rect m1 [expr {$fx - 0.15}] [expr {$top + 0.2}] [expr {$fx + 0.15}] [expr {$top + 0.9}]
        }
        rect m1 $left [expr {$top + 0.56}] $right [expr {$top + 0.94}]
        pad {via1 via2 via3} $xg [expr {$top + 0.75}]
        drop $gate $xg [expr {$top + 0.94}]

        set left [expr {$right + $slot_gap}]
    }
    return [list [expr {$left - $slot_gap}] [expr {$top + 0.94 - $yb}]]
}

# INPUT PAIR
# Contacts 0..10 carry tail except 2 and 8 (MA drain) and 4 and 6 (MB drain).
# Fingers 1 2 7 8 are MA, 3 to 6 are MB, 0 and 9 are dummies tied to tail.
proc pair_slot {x yb} {
    global table
    set device [dict get $table MA]
    dict with device {}
    lassign $nets drain_a gate_a tail
    set drain_b [lindex [dict get $table MB nets] 0]
    set gate_b [lindex [dict get $table MB nets] 1]
    set fingers [expr {2 * $ng + 2}]
    set width [expr {double($w) / $ng}]
    set cell [magic::gencell_makecell sg13g2::sg13_hv_pmos w $width l $l nf $fingers topc 1 botc 0 \
        conn_gates 0 guard 0 viagate 0 doports 0]
    lassign [extent $cell "hvpdiff,hvpdc,hvpfet"] dx1 dy1 dx2 dy2
    load core
    set step [expr {$l + 0.38}]
    set left $x
    set right [expr {$x + $dx2 - $dx1}]
    set bottom [expr {$yb + $::diff_base}]
    set top [expr {$bottom + $width}]
    place $cell [expr {$left - $dx1}] [expr {$bottom - $dy1}] PAIR
    set contact0 [expr {$left + 0.15}]
    foreach j {0 1 2 3 4 5 6 7 8 9 10} { set c($j) [expr {$contact0 + $j * $step}] }
    foreach k {0 1 2 3 4 5 6 7 8 9} { set f($k) [expr {$contact0 + ($k + 0.5) * $step}] }
    set y_tail [expr {$bottom + 0.7 * $width}]
    set y_b [expr {$bottom + 0.3 * $width}]

    tap n $left $yb $right [expr {$yb + $::tap_height}]
    rect nwell [expr {$left - 0.62}] [expr {$yb - 0.62}] [expr {$right + 0.62}] [expr {$top + 0.62}]
    pad {via1 via2 via3} $f(6) [expr {$yb + $::tap_height / 2.0}]

    # MA drains
    rect m2 $left [expr {$yb + 1.6}] $right [expr {$yb + 1.98}]
    foreach j {2 8} { rect m2 [expr {$c($j) - 0.1}] [expr {$yb + 1.6}] [expr {$c($j) + 0.1}] [expr {$bottom + 0.5}] }
    pad {via2 via3} $f(7) [expr {$yb + 1.79}]
    drop $drain_a $f(7) [expr {$yb + 1.98}]

    # tail strap
    rect m3 $left [expr {$y_tail - 0.19}] $right [expr {$y_tail + 0.19}]
    foreach j {0 1 3 5 7 9 10} { pad via2 $c($j) $y_tail }
    pad via3 $f(6) $y_tail
    drop $tail $f(6) [expr {$y_tail + 0.19}]

    # MB drains
    rect m3 [expr {$c(4) - 0.19}] [expr {$y_b - 0.19}] [expr {$c(6) + 0.19}] [expr {$y_b + 0.19}]
    foreach j {4 6} { pad via2 $c($j) $y_b }
    pad via3 $c(5) $y_b
    drop $drain_b $c(5) [expr {$y_b + 0.19}]

    # MB gates on Metal2, MA gates on a higher Metal1 strap
    foreach k {3 4 5 6 0 9} {
        rect m1 [expr {$f($k) - 0.15}] [expr {$top + 0.2}] [expr {$f($k) + 0.15}] [expr {$top + 0.98}]
        pad via1 $f($k) [expr {$top + 0.79}]
    }
    rect m2 [expr {$f(3) - 0.19}] [expr {$top + 0.6}] [expr {$f(6) + 0.19}] [expr {$top + 0.98}]
    pad {via2 via3} $f(4) [expr {$top + 0.79}]
    drop $gate_b $f(4) [expr {$top + 0.98}]
    foreach k {1 2 7 8} {
        rect m1 [expr {$f($k) - 0.15}] [expr {$top + 0.2}] [expr {$f($k) + 0.15}] [expr {$top + 1.65}]
    }
    rect m1 [expr {$f(1) - 0.15}] [expr {$top + 1.31}] [expr {$f(8) + 0.15}] [expr {$top + 1.69}]
    pad {via1 via2 via3} $f(2) [expr {$top + 1.5}]
    drop $gate_a $f(2) [expr {$top + 1.69}]

    # dummy gates down to the tail strap
    foreach k {0 9} {
        pad via2 $f($k) [expr {$top + 0.79}]
        rect m3 [expr {$f($k) - 0.19}] [expr {$y_tail - 0.19}] [expr {$f($k) + 0.19}] [expr {$top + 0.98}]
    }
    return [list $right [expr {$top + 1.69 - $yb}]]
}

# RESISTOR SLOT
# Magic leaves EXTBlock out of its GDS for rppd, so a mask hint in the resistor's own cell puts it back.
proc res_slot {name x yb} {
    global table
    set device [dict get $table $name]
    dict with device {}
    lassign $nets end_a end_b
    set cell [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 0 doports 0]
    lassign [extent $cell "poly,pc,rppd"] px1 py1 px2 py2
    units internal
    set grow 36
    box values [expr {round($px1 * 200) - $grow}] [expr {round($py1 * 200) - $grow}] \
        [expr {round($px2 * 200) + $grow}] [expr {round($py2 * 200) + $grow}]
    property MASKHINTS_EXTBLOCK [box values]
    units microns
    load core
    set left [expr {$x + 0.2}]
    set bottom [expr {$yb + 1.5}]
    place $cell [expr {$left - $px1}] [expr {$bottom - $py1}] $name
    set right [expr {$left + max($px2 - $px1, 2.0) + 0.2}]
    set center [expr {$left + ($px2 - $px1) / 2.0}]
    set top [expr {$bottom + $py2 - $py1}]
    pad {via2 via3} [expr {$center - 0.5}] [expr {$bottom + 0.19}]
    drop $end_a [expr {$center - 0.5}] [expr {$bottom + 0.38}]
    pad {via2 via3} [expr {$center + 0.5}] [expr {$top - 0.19}]
    drop $end_b [expr {$center + 0.5}] $top
    return [list $right [expr {$top - $yb}]]
}

# CHANNELS AND ROWS
proc channel {index yc} {
    global channels tracks power_space pitch wire
    set y [expr {$yc + 0.6}]
    set last_wide 0
    foreach entry [lindex $channels $index] {
        lassign [split $entry :] net width
        set wide [expr {$width ne ""}]
        if {!$wide} { set width $wire }
        if {$wide || $last_wide} { set y [expr {$y + $power_space - ($pitch - $wire)}] }
        dict set tracks $index $net [list $y [expr {$y + $width}]]
        set y [expr {$y + $width + $pitch - $wire}]
        set last_wide $wide
    }
    return [expr {$y + 0.6}]
}

set tracks [dict create]
set y 0.0
set row_index 0
foreach row $rows {
    set y [channel $row_index $y]
    set drops {}
    set x 0.0
    set height 0.0
    set last_body ""
    foreach name $row {
        if {$name eq "PAIR"} {
            set body tail
        } elseif {[dict get $table $name type] eq "rppd"} {
            set body none
        } else {
            set body [lindex [dict get $table $name nets] 3]
            if {[dict get $table $name type] eq "nmos"} { set body substrate }
        }
        if {$last_body ne "" && $body ne $last_body} { set x [expr {$x + $well_gap - $slot_gap}] }
        switch [expr {$name eq "PAIR" ? "pair" : [dict get $table $name type]}] {
            pair { lassign [pair_slot $x $y] x slot_height }
            rppd { lassign [res_slot $name $x $y] x slot_height }
            default { lassign [mos_slot $name $x $y] x slot_height }
        }
        set height [expr {max($height, $slot_height)}]
        set x [expr {$x + $slot_gap}]
        set last_body $body
    }
    dict set row_drops $row_index $drops
    set y [expr {$y + $height + 1.0}]
    incr row_index
}
set cap_channel $row_index
set y [channel $cap_channel $y]

# CAPACITORS
# Each capacitor is tabbed below: its top plate through TopMetal1 and TopVia1, its bottom plate on Metal5.
set cap_base [expr {$y + 5.0}]
set x 0.0
set cap_drops {}
foreach name $caps {
    set device [dict get $table $name]
    dict with device {}
    lassign $nets plate_top plate_bottom
    for {set column 0} {$column < $ng / $parts} {incr column} {
        set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l nx 1 ny $parts doports 0]
        lassign [extent $cell m5] bx1 by1 bx2 by2
        load core
        place $cell [expr {$x - $bx1}] [expr {$cap_base - $by1}] ${name}_$column
        set center [expr {$x + ($bx2 - $bx1) / 2.0}]
        set offset [expr {min(10.0, ($bx2 - $bx1) / 4.0)}]
        set xt [expr {$center - $offset}]
        set xb [expr {$center + $offset}]
        set tab_end [expr {$cap_base - 4.6}]
        rect m6 [expr {$xt - 1.0}] $tab_end [expr {$xt + 1.0}] [expr {$cap_base + 1.5}]
        pad via4 $xt [expr {$tab_end + 1.0}] 2.0
        pad via5 $xt [expr {$tab_end + 1.0}] 1.0
        rect m5 [expr {$xb - 1.0}] $tab_end [expr {$xb + 1.0}] [expr {$cap_base + 0.5}]
        pad via4 $xb [expr {$tab_end + 1.0}] 2.0
        lappend cap_drops [list $plate_top $xt $tab_end] [list $plate_bottom $xb $tab_end]
        set x [expr {$x + $bx2 - $bx1 + 2.0}]
    }
}

# DROPS
# Each track ends just past the last drop onto it.
set reaches [dict create]
proc reach {index net x} {
    global reaches
    if {![dict exists $reaches $index $net] || [dict get $reaches $index $net] < $x} {
        dict set reaches $index $net $x
    }
}
foreach index [dict keys $row_drops] {
    foreach item [dict get $row_drops $index] {
        lassign $item net x ytop
        if {![dict exists $tracks $index $net]} { error "no track for $net in channel $index" }
        lassign [dict get $tracks $index $net] t1 t2
        rect m4 [expr {$x - 0.19}] $t1 [expr {$x + 0.19}] $ytop
        rect via3 [expr {$x - 0.19}] $t1 [expr {$x + 0.19}] $t2
        reach $index $net [expr {$x + 0.19}]
    }
}
foreach item $cap_drops {
    lassign $item net x ybottom
    lassign [dict get $tracks $cap_channel $net] t1 t2
    rect m4 [expr {$x - 1.0}] $t1 [expr {$x + 1.0}] [expr {$ybottom + 1.0}]
    rect via3 [expr {$x - 1.0}] $t1 [expr {$x + 1.0}] $t2
    reach $cap_channel $net [expr {$x + 1.0}]
}

# TRACKS AND SPINES
# A net with tracks in several channels is joined by a Metal4 spine left of the rows.
set used [dict create]
set spines [dict create]
dict for {index nets} $tracks {
    foreach net [dict keys $nets] { dict lappend used $net $index }
}
set spine_x -1.5
foreach net [dict keys $used] {
    set width $wire
    foreach entry [concat {*}$channels] {
        lassign [split $entry :] name size
        if {$name eq $net && $size ne ""} { set width $size }
    }
    if {[llength [dict get $used $net]] > 1} {
        set spine_x [expr {$spine_x - $width / 2.0}]
        dict set spines $net [list $spine_x $width]
        set spine_x [expr {$spine_x - $width / 2.0 - ($width > $wire ? $power_space : $pitch - $wire)}]
    }
}
dict for {index nets} $tracks {
    dict for {net span} $nets {
        lassign $span t1 t2
        set right [dict get $reaches $index $net]
        set left 0.0
        if {[dict exists $spines $net]} {
            lassign [dict get $spines $net] sx width
            set left [expr {$sx - $width / 2.0}]
            rect via3 $left $t1 [expr {$sx + $width / 2.0}] $t2
        }
        rect m3 $left $t1 [expr {$right + 0.2}] $t2
    }
}
dict for {net spine} $spines {
    lassign $spine sx width
    set low 1e9
    set high -1e9
    dict for {index nets} $tracks {
        if {[dict exists $nets $net]} {
            lassign [dict get $nets $net] t1 t2
            set low [expr {min($low, $t1)}]
            set high [expr {max($high, $t2)}]
        }
    }
    rect m4 [expr {$sx - $width / 2.0}] $low [expr {$sx + $width / 2.0}] $high
}

# PORTS
foreach port $ports {
    dict for {index nets} $tracks {
        if {[dict exists $nets $port]} {
            lassign [dict get $nets $port] t1 t2
            box values 0.2um [snap $t1]um 1.2um [snap $t2]um
            label $port c m3
            break
        }
    }
}

# OUTPUT
select top cell
puts "core: [box values] um"
file mkdir build/layout
gds write build/layout/core.gds
quit -noprompt
