# Magic extraction of one cell, for LVS or PEX. Environment: BLK_CELL, BLK_MODE (lvs|c|rc), BLK_OUT (spice file).
# Run in the folder holding the cell's .mag files.
set cell $env(BLK_CELL); set mode $env(BLK_MODE); set out $env(BLK_OUT)
load $cell
select top cell
if {$mode eq "lvs"} {
    extract all
    ext2spice lvs
    ext2spice -o $out
} elseif {$mode eq "c"} {
    extract do capacitance
    extract do coupling
    extract all
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -o $out
} else {
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    extract do capacitance
    extract do coupling
    extract do resistance
    extract all
    extresist tolerance 10
    extresist all
    ext2spice extresist on
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -o $out
}
quit -noprompt
