set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set runs build/plots
set corners {tt slow_cold fast_hot}

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

# RUNS
proc simulate {bench corner args} {
    global runs
    set folder $runs/$bench-$corner
    # A missed row makes signoff sim exit 1, so the run is judged by the data it leaves
    catch {exec signoff sim signoff/isora.toml $bench --corner $corner {*}$args --out $folder 2>@1}
    return $folder/spec/$bench
}

proc data {folder point file} {
    set path $folder/$point/$file
    if {![file isfile $path] || [file size $path] == 0} {
        fail "missing $path"
    }
    return $path
}

# Loop data holds the return ratio as real and imaginary parts; gnuplot gets dB and degrees.
proc loop_table {source target} {
    set in [open $source]
    set out [open $target w]
    gets $in header
    while {[gets $in line] >= 0} {
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 0]]} {
            fail "$source: unreadable line: $line"
        }
        lassign $line frequency real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude <= 0} {
            fail "$source: zero loop gain at $frequency Hz"
        }
        puts $out "$frequency [expr {20 * log10($magnitude)}] [expr {atan2($imaginary, $real) * 180 / acos(-1)}]"
    }
    close $in
    close $out
    return $target
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} output]} {
        fail "gnuplot: $output"
    }
}

set style {
set terminal pngcairo size 760,440 font "sans,10"
set grid
set key top left
}

# SUPPLY REJECTION
set curves {}
foreach corner $corners {
    set folder [simulate psr $corner --at iload=10m --at cout=100p]
    lappend curves "'[data $folder ${corner}_cout_100p_iload_10m psr.dat]' using 1:2 with lines lw 2 title '[string map {_ { }} $corner]'"
}
gnuplot "$style
set output 'doc/psr.png'
set logscale x
set format x '10^{%L}'
set xlabel 'Frequency (Hz)'
set ylabel 'PSR (dB)'
set title 'Supply rejection at 10 mA and 100 pF, extracted core'
set arrow from 10,-20 to 1e6,-20 nohead dt 2 lw 2 lc rgb 'red'
plot \[10:1e8\] \[-90:0\] [join $curves {, }]
"

# LOOP GAIN
set gains {}
set phases {}
foreach corner $corners {
    set folder [simulate loop $corner --at iload=100u --at cout=100p]
    set table [loop_table [data $folder ${corner}_cout_100p_iload_100u loop_gain.dat] $runs/loop-$corner.txt]
    lappend gains "'$table' using 1:2 with lines lw 2 title '[string map {_ { }} $corner]'"
    lappend phases "'$table' using 1:3 with lines lw 2 title '[string map {_ { }} $corner]'"
}
gnuplot "$style
set output 'doc/loop.png'
set multiplot layout 2,1 title 'Loop gain at 0.1 mA and 100 pF, extracted core'
set logscale x
set format x '10^{%L}'
set ylabel 'Gain (dB)'
plot \[1:1e8\] \[-60:100\] [join $gains {, }]
set xlabel 'Frequency (Hz)'
set ylabel 'Phase (deg)'
set key bottom left
plot \[1:1e8\] \[-180:180\] [join $phases {, }]
unset multiplot
"

# LOAD STEP
set curves {}
set folder [simulate load_step tt]
foreach cout {0 100p} label {{0 pF} {100 pF}} {
    lappend curves "'[data $folder tt_cout_$cout load_step.dat]' using (\$1*1e6):(\$2) with lines lw 2 title '$label'"
}
gnuplot "$style
set output 'doc/load_step.png'
set xlabel 'Time (us)'
set ylabel 'VOUT (V)'
set key bottom right
set title 'Load step 0.1 to 10 mA and back, 1 us edges, tt, extracted core'
plot \[3:27\] [join $curves {, }]
"

# RELEASE EDGE WITH AND WITHOUT THE CLAMP
# The comparison runs both cores from their schematics: a copy of the sources without the clamp's instance,
# beside the project as it is.
set bare $runs/without_clamp
file delete -force $bare
file mkdir $bare
foreach item {Makefile xschem spice benches signoff trim model rtl} {
    file copy $item $bare/$item
}
set core_file $bare/spice/core.spice
set channel [open $core_file]
set lines [split [read $channel] \n]
close $channel
set kept [lsearch -all -inline -not -regexp $lines {^xclamp\s}]
if {[llength $kept] != [llength $lines] - 1} {
    fail "spice/core.spice has no single xclamp line"
}
set channel [open $core_file w]
puts -nonewline $channel [join $kept \n]
close $channel
if {[catch {exec make -C $bare netlists 2>@1} output]} {
    fail "netlists without the clamp: $output"
}
set here [pwd]
catch {exec signoff sim signoff/isora.toml load_step --corner tt --schematic --out $runs/load_step-clamp 2>@1}
cd $bare
catch {exec signoff sim signoff/isora.toml load_step --corner tt --schematic --out $here/$runs/load_step-bare 2>@1}
cd $here
set with_clamp $runs/load_step-clamp/spec/load_step
set without_clamp $runs/load_step-bare/spec/load_step
set curves {}
foreach cout {0 100p} label {{0 pF} {100 pF}} {
    lappend curves "'[data $with_clamp tt_cout_$cout load_step.dat]' using (\$1*1e6):(\$2) with lines lw 2 title 'clamp, $label'"
    lappend curves "'[data $without_clamp tt_cout_$cout load_step.dat]' using (\$1*1e6):(\$2) with lines lw 2 dt 2 title 'no clamp, $label'"
}
gnuplot "$style
set output 'doc/release_clamp.png'
set xlabel 'Time (us)'
set ylabel 'VOUT (V)'
set key top right
set title 'Release edge 10 to 0.1 mA in 1 us, tt, core schematic with and without the clamp'
plot \[15:21\] [join $curves {, }]
"

# START-UP
set curves {}
set folder [simulate startup tt]
foreach point {cout_0_iload_100u cout_100p_iload_10m} label {{0.1 mA, 0 pF} {10 mA, 100 pF}} {
    lappend curves "'[data $folder tt_$point startup.dat]' using (\$1*1e6):(\$2) with lines lw 2 title '$label'"
}
gnuplot "$style
set output 'doc/startup.png'
set xlabel 'Time (us)'
set ylabel 'VOUT (V)'
set key bottom right
set title 'Start-up, VIN ramp 0 to 1.65 V in 10 us, tt, extracted core'
plot \[0:40\] [join $curves {, }]
"

# TRIM CODES
set curves {}
foreach corner $corners {
    set folder [simulate trim_codes $corner]
    lappend curves "'[data $folder $corner trim_codes.dat]' using 1:(\$2*1e3) with linespoints lw 2 pt 7 ps 0.6 title '[string map {_ { }} $corner]'"
}
gnuplot "$style
set output 'doc/trim_codes.png'
set xlabel 'Trim code'
set ylabel 'VOUT (mV)'
set title 'VOUT against trim code at 1 mA, no mismatch, extracted core'
plot \[0:31\] [join $curves {, }]
"
