package require csv

proc fail {message} {
    error "results: $message"
}

proc read_file {path} {
    if {![file isfile $path]} {
        fail "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# TABLES
# The [[NAME]] tables of TOML files, as name -> {key value ...}; values keep their TOML text, quotes trimmed
proc read_tables {paths header} {
    set tables [dict create]
    foreach path $paths {
        set inside 0
        set current [dict create]
        set lines [split [read_file $path] \n]
        lappend lines {[end]}
        foreach line $lines {
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                if {$inside && [dict exists $current name]} {
                    dict set tables [dict get $current name] $current
                }
                set inside [expr {$line eq $header}]
                set current [dict create]
            } elseif {$inside && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
                dict set current $key [string trim $value {"}]
            }
        }
    }
    return $tables
}

# ROWS
# The [[spec]] tables of the limits files
proc read_rows {paths} {
    return [read_tables $paths {[[spec]]}]
}

# BENCHES
# The [[bench]] tables of a configuration and of the files it includes
proc read_benches {config} {
    set paths [list $config]
    if {[regexp -line {^include\s*=\s*(.*)$} [read_file $config] -> list]} {
        foreach {- path} [regexp -all -inline {"([^"]+)"} $list] {
            lappend paths $path
        }
    }
    return [read_tables $paths {[[bench]]}]
}

# VALUES
# values.csv of a signoff run, as row -> corner -> list of values, and row -> netlist
proc read_values {path} {
    set lines [split [string trim [read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path: unexpected header [lindex $lines 0]"
    }
    set values [dict create]
    set netlists [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            fail "$path: unreadable line: $line"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value] || $where eq ""} {
            fail "$path: unreadable line: $line"
        }
        set corner [string trimright [lindex [split $where] 0] ,]
        set found {}
        if {[dict exists $values $row $corner]} {
            set found [dict get $values $row $corner]
        }
        dict set values $row $corner [lappend found $value]
        dict set netlists $row $netlist
    }
    if {[dict size $values] == 0} {
        fail "$path holds no values"
    }
    return [list $values $netlists]
}

proc number {value} {
    if {abs($value) >= 1000} {
        return [format %.0f $value]
    }
    return [format %.3g $value]
}

# The worst value against the row's limits; a row with both or no limits shows its range
proc worst {values row} {
    set sorted [lsort -real $values]
    set has_min [dict exists $row min]
    set has_max [dict exists $row max]
    if {$has_max && !$has_min} {
        return [lindex $sorted end]
    }
    if {$has_min && !$has_max} {
        return [lindex $sorted 0]
    }
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

proc within {value row} {
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return 0
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        return 0
    }
    return 1
}

proc limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    if {$parts eq {}} {
        return reported
    }
    return [join $parts ", "]
}

# The netlist a figure comes from. The models kind marks every analog run "schematic", but where the
# configuration draws the core it is extracted in each bench that holds the regulator: a deck that includes
# spice/isora.spice, or a command given the core's cell. A leaf deck runs its own block's schematic.
proc source_of {row netlist drawn benches} {
    set bench [lindex [split [dict get $row figure] .] 0]
    switch -- $bench {
        trim_fsm {return "RTL"}
        trim_flow {return "routed"}
        model {return "model, core extracted"}
    }
    if {$netlist ne "schematic" || !$drawn} {
        return $netlist
    }
    if {![dict exists $benches $bench]} {
        fail "no bench $bench"
    }
    set entry [dict get $benches $bench]
    if {[dict exists $entry deck]} {
        set holds [regexp -line {^\.include\s+\S*/isora\.spice\s*$} [read_file [dict get $entry deck]]]
    } elseif {[dict exists $entry cell]} {
        set holds [regexp {"core"} [dict get $entry cell]]
    } else {
        fail "bench $bench has neither a deck nor a cell"
    }
    return [expr {$holds ? "core extracted" : "schematic"}]
}

# Whether a configuration gives any cell a layout
proc has_layout {path} {
    return [regexp -line {^\s*layout\s*=} [read_file $path]]
}

# TABLE
proc table {rows values netlists pending config drawn benches} {
    set corners {}
    dict for {name by_corner} $values {
        foreach corner [dict keys $by_corner] {
            if {$corner ni $corners} {
                lappend corners $corner
            }
        }
    }
    set lines [list "| Row | Limit | Unit | [join $corners { | }] | Netlist | Status |"]
    lappend lines "|[string repeat ---| [expr {[llength $corners] + 5}]]"
    dict for {name by_corner} $values {
        if {![dict exists $rows $name]} {
            fail "no limits for row $name"
        }
        set row [dict get $rows $name]
        set cells {}
        set met 1
        foreach corner $corners {
            if {![dict exists $by_corner $corner]} {
                lappend cells ""
                continue
            }
            set worst [worst [dict get $by_corner $corner] $row]
            foreach value $worst {
                set met [expr {$met && [within $value $row]}]
            }
            lappend cells [join [lmap value $worst {number $value}] " / "]
        }
        set status [expr {$met ? "met" : "unmet"}]
        if {[limit_text $row] eq "reported"} {
            set status reported
        } elseif {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
            set status "stretch, $status"
        } elseif {"$config:spec:$name" in $pending} {
            set status "$status, pending"
        }
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        lappend lines "| $name | [limit_text $row] | $unit | [join $cells { | }] | [source_of $row [dict get $netlists $name] $drawn $benches] | $status |"
    }
    return [join $lines \n]
}

proc pending_keys {path} {
    set keys {}
    foreach line [split [read_file $path] \n] {
        if {[string trim $line] ne ""} {
            lappend keys [lindex $line 0]
        }
    }
    return $keys
}

# Replaces the text between the section's two markers in the datasheet
proc splice {text section body} {
    set begin "<!-- results $section: generated by doc/results.tcl -->"
    set end "<!-- end of results $section -->"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        fail "the datasheet has no markers for $section"
    }
    set head [string range $text 0 [expr {$first + [string length $begin] - 1}]]
    return "$head\n$body\n[string range $text $last end]"
}

# Usage: tclsh doc/results.tcl SECTION CONFIG VALUES_CSV RUN_LABEL LIMITS...
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 5} {
        puts stderr "usage: tclsh doc/results.tcl SECTION CONFIG VALUES_CSV RUN_LABEL LIMITS..."
        exit 2
    }
    lassign $argv section config csv label
    if {[catch {
        lassign [read_values $csv] values netlists
        set body "Worst figure at each corner from $label.\n\n"
        set drawn [has_layout signoff/$config.toml]
        set benches [read_benches signoff/$config.toml]
        append body [table [read_rows [lrange $argv 4 end]] $values $netlists [pending_keys signoff/pending] $config $drawn $benches]
        set sheet doc/datasheet.md
        set text [splice [read_file $sheet] $section $body]
        set channel [open $sheet w]
        puts -nonewline $channel $text
        close $channel
    } message]} {
        puts stderr $message
        exit 1
    }
}
