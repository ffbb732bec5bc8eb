# Extract cco2: CORE_MODE=lvs writes cco2_lvs.spice (devices and connectivity, for netgen);
# CORE_MODE=pex writes cco2_pex.spice (devices and wiring capacitance to substrate and between
# nets, no resistance). Both in $CORE_DIR.
set out [expr {[info exists env(CORE_DIR)] ? $env(CORE_DIR) : "build/core"}]
set mode [expr {[info exists env(CORE_MODE)] ? $env(CORE_MODE) : "lvs"}]
cd $out
load cco2
select top cell
if {$mode eq "lvs"} {
    extract no capacitance
    extract no resistance
} else {
    extract all
}
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
if {$mode ne "lvs"} {
    ext2spice cthresh 0
    ext2spice rthresh infinite
}
ext2spice -o cco2_$mode.spice
quit -noprompt
