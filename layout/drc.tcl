# Magic DRC of cco2 in full rules: prints "drc_errors = N" and the rule of each error kind.
set out [expr {[info exists env(CORE_DIR)] ? $env(CORE_DIR) : "build/core"}]
path search [concat $out [path search]]
set top [expr {[info exists env(CORE_CELL)] ? $env(CORE_CELL) : "cco2"}]
load $top
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup
set n [drc list count total]
puts "drc_errors = $n"
if {$n > 0} {
    foreach {why boxes} [drc listall why] {
        puts "DRC [llength $boxes]: $why  first at [lindex $boxes 0]"
    }
}
quit -noprompt
