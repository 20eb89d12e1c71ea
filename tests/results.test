package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
# Bench decks are named from the repository's root, as in the sign-off configurations
cd $root
source [file join $root doc results.tcl]

set rows [read_rows [list [file join $cases results_limits.toml]]]
lassign [read_values [file join $cases results_values.csv]] values netlists
set benches [read_benches tests/cases/results_config.toml]

# WORST PICKS
test ceiling-worst-second {a max row takes the largest value, which comes second at tt} {
    worst [dict get $values ceiling tt] [dict get $rows ceiling]
} 12.25

test ceiling-worst-first {a max row takes the largest value, which comes first at fast_hot} {
    worst [dict get $values ceiling fast_hot] [dict get $rows ceiling]
} 8.5

test floor-worst-first {a min row takes the smallest value, which comes first at tt} {
    worst [dict get $values floor tt] [dict get $rows floor]
} 51.5

test floor-worst-second {a min row takes the smallest value, which comes second at fast_hot} {
    worst [dict get $values floor fast_hot] [dict get $rows floor]
} 48.0

test window-range {a row with both limits shows its range} {
    worst [dict get $values window tt] [dict get $rows window]
} {-1.5 0.5}

# TABLE
test table-status {rows missed at one corner are unmet, others met or reported} {
    set text [table $rows $values $netlists {bench:spec:ceiling} bench 1 $benches]
    list [regexp {\| ceiling \| at most 10 \| mV \| 12.2 \| 8.5 \| extracted \| unmet, pending \|} $text] \
        [regexp {\| floor \| at least 45 \| deg \| 51.5 \| 48 \| extracted \| met \|} $text] \
        [regexp {\| window \| at least -2, at most 2 \| mV \| -1.5 / 0.5 \|  \| core extracted \| met \|} $text] \
        [regexp {\| spread \| reported \|} $text]
} {1 1 1 1}

test table-undrawn {with no layout in the configuration a schematic run reads as the schematic} {
    set text [table $rows $values $netlists {} bench 0 $benches]
    list [regexp {\| window \| at least -2, at most 2 \| mV \| -1.5 / 0.5 \|  \| schematic \| met \|} $text] \
        [regexp {\| floor \| at least 45 \| deg \| 51.5 \| 48 \| extracted \| met \|} $text]
} {1 1}

test source-leaf-deck {a deck without the regulator runs its own schematic even where the core is drawn} {
    list [source_of [dict create figure results_leaf.rest_ua] schematic 1 $benches] \
        [source_of [dict create figure results_core.overshoot_mv] schematic 1 $benches] \
        [source_of [dict create figure results_core.overshoot_mv] schematic 0 $benches]
} {schematic {core extracted} schematic}

test source-regulator-commented {a deck whose include of the regulator is commented out is a leaf deck} {
    source_of [dict create figure results_commented.rest_ua] schematic 1 $benches
} schematic

test source-missing-deck {a figure whose deck is missing fails} -body {
    source_of [dict create figure results_nodeck.rest_ua] schematic 1 $benches
} -returnCodes error -match glob -result {results: missing *results_nodeck.sp}

test source-command {a command given the core's cell holds the regulator, one without it a leaf} {
    list [source_of [dict create figure results_command.error_mv] schematic 1 $benches] \
        [source_of [dict create figure results_leaf_command.error_mv] schematic 1 $benches] \
        [source_of [dict create figure results_command.error_mv] schematic 0 $benches]
} {{core extracted} schematic schematic}

test source-bare-command {a command with neither a deck nor a cell fails} -body {
    source_of [dict create figure results_bare.error_mv] schematic 1 $benches
} -returnCodes error -match glob -result {*neither a deck nor a cell*}

test source-unknown-bench {a figure of a bench that no configuration lists fails} -body {
    source_of [dict create figure results_absent.error_mv] schematic 1 $benches
} -returnCodes error -match glob -result {*no bench results_absent*}

test benches-missing-include {a configuration whose included file is missing fails} -body {
    read_benches tests/cases/results_include_absent.toml
} -returnCodes error -match glob -result {results: missing tests/cases/results_absent.toml}

test layout-found {a configuration with a cell's layout is drawn} {
    has_layout [file join $cases results_drawn.toml]
} 1

test layout-absent {a configuration of schematics alone is not drawn} {
    has_layout [file join $cases results_undrawn.toml]
} 0

test layout-missing-file {a missing configuration fails} -body {
    has_layout [file join $cases results_absent.toml]
} -returnCodes error -match glob -result {*missing*}

test table-unknown-row {a value whose row has no limits fails} -body {
    table [dict create] $values $netlists {} bench 1 $benches
} -returnCodes error -match glob -result {*no limits for row*}

test quoted-where {a quoted where field with a comma is read whole} {
    lassign [read_values [file join $cases results_quoted.csv]] quoted
    dict get $quoted spread tt
} -9.2

# BAD INPUT
test garbled-value {a value that is not a number fails} -body {
    read_values [file join $cases results_garbled.csv]
} -returnCodes error -match glob -result {*unreadable line*}

test wrong-header {a file with other columns fails} -body {
    read_values [file join $cases results_header.csv]
} -returnCodes error -match glob -result {*unexpected header*}

test missing-file {a missing file fails} -body {
    read_values [file join $cases results_absent.csv]
} -returnCodes error -match glob -result {*missing*}

test splice-without-markers {a datasheet without the section's markers fails} -body {
    splice "text" isora body
} -returnCodes error -match glob -result {*no markers*}

test splice-replaces {the text between the markers is replaced} {
    set text "a\n<!-- results isora: generated by doc/results.tcl -->\nold\n<!-- end of results isora -->\nb"
    splice $text isora new
} "a\n<!-- results isora: generated by doc/results.tcl -->\nnew\n<!-- end of results isora -->\nb"

cleanupTests
exit [expr {$::tcltest::numTests(Failed) > 0}]
