# cco2: the drawn pair of 15-stage current-starved rings (Magic, sky130A device generators).
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cco2.tcl
# Writes build/core/cco2.mag (with its device cells) and build/core/cco2.gds.
#
# Floorplan (um, origin at the top of ring A's slices; x grows to the right):
#   - each ring is a row of 15 stage slices 4.2 um apart, in the order 0 14 1 13 ... 7, so that every
#     stage drives the stage two slots on and no wire runs back across the ring;
#   - a slice holds the stage's small devices in one column, each in its own guard ring 0.3 um from
#     the next: break-before-make switch, tap pfet, restorer pfet, ring pfet, a middle channel with
#     the stage-to-stage links (metal2), ring nfet, restorer nfet, tap nfet. The stage node is one
#     line from the restorer pfet's gate to the restorer nfet's gate (metal2, metal1 across the
#     channel): 6.5 fF of wire a node, 1.2 fF of it to the restorer's output (extracted, tt);
#   - the starving pfets sit in two rows above the slices and the starving nfets in two rows below
#     (even slots in the rows nearer the slices), each with a drain strip on its slot's pc or nc
#     line; the mirrors (4 O2x diode units, 4 feed units under the 4 pfet diode units) and dummies
#     take five slots at each end of the rows, placed symmetrically about the ring's centre (diodes
#     at slots -4 -2 16 18, feeds at -3 -1 15 17); vpc and vn run on metal3 rails beside the rows,
#     VDD and VSS on metal1;
#   - the top channel carries the break-before-make links (tap k-3 to stage k) and RSTB on metal3,
#     the bottom channel RSTB and stage 0's gs jog; no metal3 runs through a slice;
#   - ring B is ring A's copy to its right, in the same orientation; every tap leaves its slice
#     straight down on a metal2 line of one length, labelled at its end;
#   - the 180 unit current sources (W=2 L=4, 30 stacks of 3 a ring) sit left of the rings as two
#     row pairs of 30 stacks, interleaved A B B A ... in the first and B A A B ... in the second
#     (common centroid in x and y), with a dummy column at each end of each row pair; metal3
#     risers between the sources and
#     the rings carry VDD, VSS, VBP, O2N and O2P and hold their port labels.

set out [expr {[info exists env(CORE_DIR)] ? $env(CORE_DIR) : "build/core"}]
file mkdir $out
drc off
snap internal
cd $out
cellname rename (UNNAMED) cco2
load cco2

# --- primitives (um, rounded to the 5 nm grid) ---------------------------------------------------
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
    paint $layer
}
# metal1 to metal2: a 0.26 um cut with 0.03 um more metal along one axis (via.5a, met2.5)
proc via1 {x y {dir v}} {
    if {$dir eq "v"} { set hx 0.13; set hy 0.16 } else { set hx 0.16; set hy 0.13 }
    rect metal1 [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
    rect metal2 [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# metal2 to metal3: a 0.28 um cut, metal2 0.045 um more along x, metal3 0.025 um all round;
# metal2 stubs are as tall as the pads and metal3 lines as wide, so that no notch is left
proc via2 {x y} {
    rect metal2 [expr {$x-0.19}] [expr {$y-0.16}] [expr {$x+0.19}] [expr {$y+0.16}]
    rect metal3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc m2h {x1 x2 y {w 0.32}} { rect metal2 $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
proc m3v {x y1 y2 {w 0.34}} { rect metal3 [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
# a terminal (metal1 at tx,ty) onto the metal3 line of its net at x = cx
proc tap2col {tx ty cx {dir v}} {
    via1 $tx $ty $dir
    if {abs($tx - $cx) > 0.001} { m2h $tx $cx $ty }
    via2 $cx $ty
}

# --- devices -----------------------------------------------------------------------------------
# Each device is the kit generator's cell (guard ring of taps, nwell for a pfet, gate contact on
# top only), made once per size and placed by its guard ring's centre. Offsets follow the
# generator: guard ring outer edge at x = L/2 + 0.8, y = W/2 + 0.74 (pfet) or W/2 + 0.715 (nfet);
# channel centre 0.18 (pfet) or 0.155 (nfet) below the ring's centre; source and drain metal1
# strips at x = -/+ (L/2 + 0.145); gate contact strip W/2 + 0.32 (pfet) or W/2 + 0.275 (nfet)
# above the channel centre.
array set defs {}
proc devdef {type w l guard gside} {
    global defs
    set key "$type/$w/$l/$guard/$gside"
    if {[info exists defs($key)]} { return $defs($key) }
    set before [cellname list children cco2]
    box 0 0 0 0
    set extra {}
    if {$guard eq "t"} { set extra {viagt 100} } elseif {$guard eq "b"} { set extra {viagb 100} }
    if {$gside eq "t"} { lappend extra topc 1 botc 0 } else { lappend extra topc 0 botc 1 }
    magic::gencell sky130::sky130_fd_pr__$type tmpdev w $w l $l nf 1 m 1 guard 1 {*}$extra
    set after [cellname list children cco2]
    set def {}
    foreach c $after { if {[lsearch -exact $before $c] < 0} { set def $c } }
    select cell tmpdev
    delete
    set defs($key) $def
    return $def
}
array set T {}
# place device NAME of TYPE (pfet_01v8 / nfet_01v8) W L centred at cx cy; guard "t"/"b": metal1 on
# the guard ring's top or bottom side; gside "t"/"b": gate contact on top or at the bottom (the
# generator then mirrors the device in y). Records NAME's terminals S D G and the guard metal1's
# centre lines Rt, Rb.
proc dev {name type w l cx cy {guard ""} {gside t}} {
    global T
    set def [devdef $type $w $l $guard $gside]
    set p [string match pfet* $type]
    set rx [expr {$l/2.0 + 0.8}]
    set ry [expr {$w/2.0 + ($p ? 0.74 : 0.715)}]
    box [g [expr {$cx - $rx + 0.085}]]um [g [expr {$cy - $ry + 0.085}]]um [g [expr {$cx - $rx + 0.085}]]um [g [expr {$cy - $ry + 0.085}]]um
    getcell $def
    set sg [expr {$gside eq "t" ? 1 : -1}]
    set dy [expr {$cy - $sg * ($p ? 0.18 : 0.155)}]
    set T($name,S) [list [expr {$cx - $l/2.0 - 0.145}] $dy]
    set T($name,D) [list [expr {$cx + $l/2.0 + 0.145}] $dy]
    set T($name,G) [list $cx [expr {$dy + $sg * ($w/2.0 + ($p ? 0.32 : 0.275))}]]
    set T($name,Rt) [expr {$cy + $ry - 0.085}]
    set T($name,Rb) [expr {$cy - $ry + 0.085}]
    set T($name,W) $w
}
proc tx {name t} { global T; return [lindex $T($name,$t) 0] }
proc ty {name t} { global T; return [lindex $T($name,$t) 1] }

# source/drain metal1 pads sit above/below the centre on wide devices so that the two stubs of a
# device never share a metal2 track
proc sdy {name t} {
    global T
    set w $T($name,W)
    set off [expr {$w >= 0.84 ? min(0.25 * $w, 1.5) : 0.0}]
    if {$w >= 0.6 && $w < 0.84} { set off 0.15 }
    return [expr {[ty $name $t] + ($t eq "S" ? $off : -$off)}]
}
# --- more primitives ------------------------------------------------------------------------------
proc m1v {x y1 y2 {w 0.23}} { rect metal1 [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
proc m1h {x1 x2 y {w 0.23}} { rect metal1 $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
proc m2v {x y1 y2 {w 0.14}} { rect metal2 [expr {$x-$w/2}] [expr {min($y1,$y2)}] [expr {$x+$w/2}] [expr {max($y1,$y2)}] }
proc m3h {x1 x2 y {w 0.3}} { rect metal3 [expr {min($x1,$x2)}] [expr {$y-$w/2}] [expr {max($x1,$x2)}] [expr {$y+$w/2}] }
proc m3vv {x y1 y2 {w 0.3}} { rect metal3 [expr {$x-$w/2}] [expr {min($y1,$y2)}] [expr {$x+$w/2}] [expr {max($y1,$y2)}] }
# a metal1 strip at (x, y) up to a metal2 line at x2: via1 and a metal2 stub
proc up2 {x y x2} {
    via1 $x $y v
    if {abs($x - $x2) > 0.001} { m2h [expr {min($x,$x2) - 0.1}] [expr {max($x,$x2) + 0.1}] $y 0.32 }
}
# a device's terminal: S (left strip), D (right strip), G (gate contact)
proc tX {n t} { global T; return [lindex $T($n,$t) 0] }
proc tY {n t} { global T; return [lindex $T($n,$t) 1] }
# the strip's source or drain tied to the device's own guard ring with local interconnect
proc li2ring {n t} {
    global T
    set x [tX $n $t]; set y [tY $n $t]
    set l [expr {abs($x - $T($n,cx))}]
    set rin [expr {$T($n,rx) - 0.1}]
    if {$t eq "S"} { set xr [expr {$T($n,cx) - $rin}] } else { set xr [expr {$T($n,cx) + $rin}] }
    rect locali [expr {min($x,$xr)}] [expr {$y - 0.12}] [expr {max($x,$xr)}] [expr {$y + 0.12}]
}
# gate contact tied to the guard ring (dummies) with local interconnect
proc gate2ring {n} {
    global T
    set y [tY $n G]
    rect locali [expr {$T($n,cx) - $T($n,rx) + 0.05}] [expr {$y - 0.085}] [expr {$T($n,cx) + $T($n,rx) - 0.05}] [expr {$y + 0.085}]
}
# place and record the extras dev does not keep: centre, half width
proc place {name type w l cx cy {guard ""} {gside t}} {
    global T
    dev $name $type $w $l $cx $cy $guard $gside
    set T($name,cx) $cx
    set T($name,cy) $cy
    set T($name,rx) [expr {$l/2.0 + 0.8}]
    set T($name,ry) [expr {$w/2.0 + ([string match pfet* $type] ? 0.74 : 0.715)}]
}
proc ry {type w} { return [expr {$w/2.0 + ([string match pfet* $type] ? 0.74 : 0.715)}] }

# --- the stage slice ----------------------------------------------------------------------------------
# A stage is a column P wide of small devices, each in its own guard ring, 0.3 um apart:
#   MPE (break-before-make switch), MTP (tap pfet), MRP (restorer pfet), MP (ring pfet),
#   a middle channel with the stage-to-stage links, MI (ring nfet), MRN (restorer nfet), MTN (tap nfet).
# The stage node (MP/MI drains, MRP/MRN gates) is one line at x0-0.45 from the restorer pfet's gate to
# the restorer nfet's gate, on metal2 except across the middle channel; the stage input one metal1
# line at x0 between the ring pair's gates; the link to the stage two slots on runs on metal2 in the
# middle channel. Other vertical metal2 lines of a slice: T at x0-1.6 (tap, down to the exit), pc at
# x0-1.0 (from the starving pfet above to the switch), rc at x0-1.0 below it (restorer output), pm
# at x0+1.0 (switch to ring pfet), nc at x0+1.0 below the channel (to the starving nfet), e at x0+1.6
# (the switch's gate, from the top channel). T and rc cross the middle channel on metal1.
set P 4.2
set OX -0.45
set SLICE_P {MPE pfet_01v8 0.42 0.15 t  MTP pfet_01v8 0.84 0.15 b  MRP pfet_01v8_lvt 0.42 0.5 b  MP pfet_01v8 2 0.2 b}
set SLICE_N {MI nfet_01v8 1.6 0.2 t  MRN nfet_01v8 0.9 0.3 t  MTN nfet_01v8 0.42 0.15 t}
array set SY {}
set y 0.0
foreach {d t w l gs} $SLICE_P {
    set r [ry $t $w]
    set SY($d) [expr {$y - $r}]
    set y [expr {$y - 2*$r - 0.3}]
}
set PW_BOT [expr {$y + 0.3}]
# middle channel: T/rc and the stage node cross on metal1 between Y_CT and Y_CB; four link tracks
set Y_CT [expr {$PW_BOT - 0.4}]
set Y_LK [list [expr {$Y_CT - 0.55}] [expr {$Y_CT - 1.05}] [expr {$Y_CT - 1.55}] [expr {$Y_CT - 2.05}]]
set Y_CB [expr {$Y_CT - 2.6}]
set y [expr {$Y_CB - 0.4}]
foreach {d t w l gs} $SLICE_N {
    set r [ry $t $w]
    set SY($d) [expr {$y - $r}]
    set y [expr {$y - 2*$r - 0.3}]
}
set NW_BOT [expr {$y + 0.3}]

proc stage {R k x0} {
    global SLICE_P SLICE_N SY T OX Y_CT Y_CB
    set p "$R$k"
    set xo [expr {$x0 + $OX}]
    foreach {d t w l gs} [concat $SLICE_P $SLICE_N] {
        set g ""
        if {$d eq "MPE"} { set g t }
        if {$d eq "MTN"} { set g b }
        place $d$p $t $w $l $x0 $SY($d) $g $gs
    }
    # the guard rings of a column joined with local interconnect across their 0.3 um gaps, so that
    # every device's source reaches VDD (switch's ring, metal1 on top) or VSS (tap nfet's ring,
    # metal1 below) through metal, not through the well or the substrate
    foreach {a b} {MPE MTP MTP MRP MRP MP MI MRN MRN MTN} {
        set yt [expr {$T($b$p,cy) + $T($b$p,ry) - 0.1}]
        set yb [expr {$T($a$p,cy) - $T($a$p,ry) + 0.1}]
        rect locali [expr {$x0 - 0.75}] $yt [expr {$x0 - 0.45}] $yb
    }
    # switch: pc on its left strip (the pc line comes down at x0-1.0), pm on its right (down the pm
    # line at x0+1.0); gate e on top (the e line at x0+1.6)
    up2 [tX MPE$p S] [tY MPE$p S] [expr {$x0 - 1.0}]
    up2 [tX MPE$p D] [tY MPE$p D] [expr {$x0 + 1.0}]
    via1 $x0 [tY MPE$p G] h
    m2h $x0 [expr {$x0 + 1.6}] [tY MPE$p G]
    # tap pfet: T on its left strip, VDD on its right; gate rc down to the restorer pfet's right strip
    up2 [tX MTP$p S] [tY MTP$p S] [expr {$x0 - 1.6}]
    li2ring MTP$p D
    set gy [tY MTP$p G]
    m1h [expr {$x0 - 0.145}] [expr {$x0 + 0.51}] $gy
    m1v [expr {$x0 + 0.395}] [tY MRP$p D] $gy
    # restorer pfet: VDD on its left strip, rc on its right (over to the rc line); gate = stage node
    li2ring MRP$p S
    up2 [tX MRP$p D] [tY MRP$p D] [expr {$x0 - 1.0}]
    # ring pfet: stage node on its left strip, pm on its right (from the pm line); gate = input
    up2 [tX MP$p D] [tY MP$p D] [expr {$x0 + 1.0}]
    # ring nfet: stage node on its left strip, nc on its right (down the nc line); gate = input
    up2 [tX MI$p D] [tY MI$p D] [expr {$x0 + 1.0}]
    # restorer nfet: VSS on its left strip, rc on its right (to the rc line); gate = stage node
    li2ring MRN$p S
    up2 [tX MRN$p D] [tY MRN$p D] [expr {$x0 - 1.0}]
    # tap nfet: gate rc, T on its left strip, VSS on its right
    via1 $x0 [tY MTN$p G] h
    m2h [expr {$x0 - 1.0}] $x0 [tY MTN$p G]
    up2 [tX MTN$p S] [tY MTN$p S] [expr {$x0 - 1.6}]
    li2ring MTN$p D
    # stage node: metal2 at x0-0.6 with vias on the restorer gates and the ring pair's left strips,
    # metal1 across the channel
    via1 $x0 [tY MRP$p G] h
    m2h $xo $x0 [tY MRP$p G]
    via1 $x0 [tY MRN$p G] h
    m2h $xo $x0 [tY MRN$p G]
    up2 [tX MP$p S] [tY MP$p S] $xo
    up2 [tX MI$p S] [tY MI$p S] $xo
    m2v $xo [tY MRP$p G] $Y_CT
    m2v $xo $Y_CB [tY MRN$p G]
    # stage input: the ring pair's gates
    m1v $x0 [tY MI$p G] [tY MP$p G] 0.29
    # vertical lines
    m2v [expr {$x0 + 1.0}] [tY MPE$p D] [tY MP$p D]
    m2v [expr {$x0 - 1.0}] [tY MRP$p D] $Y_CT
    m2v [expr {$x0 - 1.0}] $Y_CB [tY MTN$p G]
    m2v [expr {$x0 - 1.6}] $Y_CB [tY MTN$p S]
    m2v [expr {$x0 - 1.6}] [tY MTP$p S] $Y_CT
    foreach xx [list [expr {$x0 - 1.6}] [expr {$x0 - 1.0}] $xo] {
        via1 $xx $Y_CT v
        via1 $xx $Y_CB v
        m1v $xx $Y_CB $Y_CT
    }
    m2v [expr {$x0 + 1.0}] [tY MI$p D] [tY MTN$p S]
    # stage 0: the reset pfet left of the ring pfet (drain on the stage node) and the series reset nfet
    # right of the ring nfet (drain gs, down a line at x0+1.7); stage 2: the reset pfet right of the
    # ring pfet that ties pm to VDD. Their gates take RSTB on lines at x0-/+2.1 from the channels
    # above and below the slices.
    if {$k == 0} {
        place MPR$p pfet_01v8 0.42 0.15 [expr {$x0 - 2.1}] $T(MP$p,cy) "" t
        li2ring MPR$p S
        m1h [tX MPR$p D] [expr {[tX MP$p S] + 0.13}] [tY MPR$p D] 0.3
        rect metal1 [expr {$x0 - 0.6}] [expr {[tY MPR$p D] - 0.15}] [expr {[tX MP$p S] + 0.13}] [expr {[tY MP$p S] + 0.16}]
        via1 [tX MPR$p G] [tY MPR$p G] h
        rect locali [expr {$x0 - 1.33}] [expr {$T(MP$p,cy) - 0.2}] [expr {$x0 - 0.8}] [expr {$T(MP$p,cy) + 0.2}]
        place MNR$p nfet_01v8 1.6 0.15 [expr {$x0 + 2.1}] $T(MI$p,cy) "" b
        li2ring MNR$p D
        up2 [tX MNR$p S] [tY MNR$p S] [expr {$x0 + 1.7}]
        via1 [tX MNR$p G] [tY MNR$p G] h
        rect locali [expr {$x0 + 0.8}] [expr {$T(MI$p,cy) - 0.2}] [expr {$x0 + 1.33}] [expr {$T(MI$p,cy) + 0.2}]
    }
    if {$k == 2} {
        place MPX$p pfet_01v8 0.42 0.15 [expr {$x0 + 2.1}] $T(MP$p,cy) "" t
        li2ring MPX$p D
        up2 [tX MPX$p S] [tY MPX$p S] [expr {$x0 + 1.0}]
        rect metal2 [expr {$x0 + 0.9}] [expr {[tY MPX$p S] - 0.16}] [expr {$x0 + 1.1}] [expr {[tY MP$p D] + 0.16}]
        via1 [tX MPX$p G] [tY MPX$p G] h
        rect locali [expr {$x0 + 0.8}] [expr {$T(MP$p,cy) - 0.2}] [expr {$x0 + 1.33}] [expr {$T(MP$p,cy) + 0.2}]
    }
}

# --- the ring: stage slices in interleaved order, the starving devices in rows above and below -----
# Slots are P apart; the 15 stages take slots 0..14 in the order 0 14 1 13 ... 7 (every stage drives
# the stage two slots on; none runs back across the ring). Starving pfets sit in two rows above the
# slices (even slots in the lower row, odd in the upper), starving nfets in two rows below, each with
# its drain strip on the slot's pc or nc line; the mirrors and dummies take slots -5..-1 and 15..19.
set ORDER {0 14 1 13 2 12 3 11 4 10 5 9 6 8 7}
set NE 8
set E_Y0 0.9
set Y_RST [expr {$E_Y0 + 0.7 * $NE}]
set E_TOP [expr {$Y_RST + 0.3}]
set RP_W 6; set RP_L 4; set RN_W 3; set RN_L 6
set P1_B [expr {$E_TOP + 0.9}]
set P1_C [expr {$P1_B + [ry pfet_01v8 $RP_W]}]
set P1_T [expr {$P1_B + 2 * [ry pfet_01v8 $RP_W]}]
set P2_B [expr {$P1_T + 2.0}]
set P2_C [expr {$P2_B + [ry pfet_01v8 $RP_W]}]
set P2_T [expr {$P2_B + 2 * [ry pfet_01v8 $RP_W]}]
set Y_GS [expr {$NW_BOT - 0.9}]
set Y_RSB [expr {$NW_BOT - 1.6}]
set N1_T [expr {$NW_BOT - 2.3}]
set N1_C [expr {$N1_T - [ry nfet_01v8 $RN_W]}]
set N1_B [expr {$N1_T - 2 * [ry nfet_01v8 $RN_W]}]
set N2_T [expr {$N1_B - 2.0}]
set N2_C [expr {$N2_T - [ry nfet_01v8 $RN_W]}]
set N2_B [expr {$N2_T - 2 * [ry nfet_01v8 $RN_W]}]
set Y_EXIT [expr {$N2_B - 2.0}]
set Y_FEED [expr {$Y_EXIT - 1.5}]
# rails: VDD metal1 over each pfet tap mesh's top, VSS metal1 under each nfet mesh's bottom, vpc and
# vn on metal3 beside them
set RAIL_VDD [list 0.08 [expr {$P1_T + 0.02}] [expr {$P2_T + 0.02}]]
set RAIL_VSS [list [expr {$NW_BOT + 0.08}] [expr {$N1_B - 0.02}] [expr {$N2_B - 0.02}]]
set RAIL_VPC [list [expr {$P1_T + 0.9}] [expr {$P2_T + 0.9}]]
set RAIL_VN  [list [expr {$N1_B - 0.9}] [expr {$N2_B - 0.9}]]

# a starving or mirror pfet at slot x (row centre yc): its left strip on x-1.0
proc biasp {name kind x yc} {
    global RP_W RP_L T
    set cx [expr {$x - 1.0 + $RP_L/2.0 + 0.145}]
    place $name pfet_01v8 $RP_W $RP_L $cx $yc t t
    li2ring $name D
    if {$kind eq "dummy"} { li2ring $name S; gate2ring $name; return }
    set T($name,live) 1
    if {$kind eq "diode"} { set T($name,diode) 1 }
    # gate to the vpc rail above the row
    via1 $cx [tY $name G] h
    via2 $cx [tY $name G]
    if {$kind eq "diode"} {
        via1 [tX $name S] [tY $name S] v
        via2 [tX $name S] [tY $name S]
    }
}
# a starving or mirror nfet at slot x: its left strip on x+1.0, gate on the vn rail below the row
proc biasn {name kind x yc} {
    global RN_W RN_L T
    set cx [expr {$x + 1.0 + $RN_L/2.0 + 0.145}]
    place $name nfet_01v8 $RN_W $RN_L $cx $yc b b
    if {$kind ne "gs"} { li2ring $name D }
    if {$kind eq "dummy"} { li2ring $name S; gate2ring $name; return }
    set T($name,live) 1
    if {$kind eq "diode"} { set T($name,diode) 1 }
    via1 $cx [tY $name G] h
    via2 $cx [tY $name G]
    if {$kind eq "diode"} {
        via1 [tX $name S] [tY $name S] v
        via2 [tX $name S] [tY $name S]
    }
    if {$kind eq "feed"} { via1 [tX $name S] [tY $name S] v }
}

proc ring {R x0} {
    global ORDER P T SY OX NE E_Y0 E_TOP Y_LK Y_CT Y_CB Y_GS Y_EXIT Y_RST Y_RSB
    global P1_C P2_C P1_T P2_T N1_C N2_C N1_B N2_B RAIL_VPC RAIL_VN NW_BOT PW_BOT
    set s 0
    foreach k $ORDER { set pos($k) [expr {$x0 + $s * $P}]; set slot($k) $s; incr s }
    foreach k $ORDER { stage $R $k $pos($k) }
    # starving devices and their lines
    for {set k 0} {$k < 15} {incr k} {
        set x $pos($k)
        set odd [expr {$slot($k) % 2}]
        set pc [expr {$odd ? $P2_C : $P1_C}]
        set nc [expr {$odd ? $N2_C : $N1_C}]
        biasp MPS$R$k starve $x $pc
        biasn MN$R$k [expr {$k == 0 ? "gs" : "starve"}] $x $nc
        via1 [tX MPS$R$k S] [tY MPS$R$k S] v
        m2v [expr {$x - 1.0}] [tY MPE$R$k S] [tY MPS$R$k S]
        via1 [tX MN$R$k S] [tY MN$R$k S] v
        m2v [expr {$x + 1.0}] [tY MN$R$k S] [tY MI$R$k D]
        # tap and break-before-make lines: all of one length
        m2v [expr {$x - 1.6}] $Y_EXIT [tY MTN$R$k S]
        m2v [expr {$x - 1.6}] [tY MTP$R$k S] $E_TOP
        m2v [expr {$x + 1.6}] [tY MPE$R$k G] $E_TOP
        set vx [expr {$x - 1.6}]
        box [g [expr {$vx - 0.07}]]um [g $Y_EXIT]um [g [expr {$vx + 0.07}]]um [g [expr {$Y_EXIT + 0.5}]]um
        label "T${R}\[$k\]" c metal2
        port make
    }
    # RSTB: metal3 tracks in the top and bottom channels, metal2 down to the reset devices' gates
    m2v [expr {$pos(0) - 2.1}] [tY MPR${R}0 G] $Y_RST
    via2 [expr {$pos(0) - 2.1}] $Y_RST
    m2v [expr {$pos(2) + 2.1}] [tY MPX${R}2 G] $Y_RST
    via2 [expr {$pos(2) + 2.1}] $Y_RST
    m2v [expr {$pos(0) + 2.15}] [tY MNR${R}0 G] $Y_RSB
    via2 [expr {$pos(0) + 2.15}] $Y_RSB
    # stage 0's series reset nfet drain (gs) to the starving nfet's source, through the channel below
    set x $pos(0)
    set xs [tX MN${R}0 D]
    m2v [expr {$x + 1.7}] [tY MNR${R}0 S] $Y_GS
    via2 [expr {$x + 1.7}] $Y_GS
    m3h [expr {$x + 1.7 - 0.17}] [expr {$xs + 0.17}] $Y_GS 0.34
    via2 $xs $Y_GS
    via1 $xs [tY MN${R}0 D] v
    m2v $xs [tY MN${R}0 D] $Y_GS
    # mirrors and dummies
    foreach {s pk nk} {-5 dummy dummy  -4 dummy diode  -3 diode feed  -2 dummy diode  -1 diode feed
                       15 diode feed  16 dummy diode  17 diode feed  18 dummy diode  19 dummy dummy} {
        set x [expr {$x0 + $s * $P}]
        set odd [expr {($s + 4) % 2}]
        biasp MQP$R$s $pk $x [expr {$odd ? $P2_C : $P1_C}]
        biasn MQN$R$s $nk $x [expr {$odd ? $N2_C : $N1_C}]
        if {$nk eq "feed"} {
            # the pfet diode's feed: from this nfet's drain on metal2 up to the vpc rails
            m2v [expr {$x + 1.0}] [tY MQN$R$s S] [lindex $RAIL_VPC 1]
            foreach y $RAIL_VPC { via2 [expr {$x + 1.0}] $y }
        }
    }
    set xl [expr {$x0 - 5 * $P + 0.2}]
    set xr [expr {$x0 + 19 * $P + 8.0}]
    # vpc rails (metal3) and their gate/diode drops; vn rails (metal3) likewise
    foreach y $RAIL_VPC { m3h $xl $xr $y 0.5 }
    foreach y $RAIL_VN  { m3h $xl $xr $y 0.5 }
    for {set s -5} {$s <= 19} {incr s} {
        set x [expr {$x0 + $s * $P}]
        set odd [expr {($s + 4) % 2}]
        if {$s >= 0 && $s <= 14} {
            set k [lindex $ORDER $s]; set np MPS$R$k; set nn MN$R$k
        } else {
            set np MQP$R$s; set nn MQN$R$s
        }
        set ypr [lindex $RAIL_VPC $odd]
        set ynr [lindex $RAIL_VN $odd]
        set cxp $T($np,cx); set cxn $T($nn,cx)
        if {[info exists T($np,live)]} { m3vv $cxp [tY $np G] $ypr }
        if {[info exists T($nn,live)]} { m3vv $cxn [tY $nn G] $ynr }
        if {[info exists T($np,diode)]} { m3vv [tX $np S] [tY $np S] $ypr }
        if {[info exists T($nn,diode)]} { m3vv [tX $nn S] [tY $nn S] $ynr }
    }
    # the two vpc rails and the two vn rails joined at the left end
    m3vv [expr {$xl + 0.3}] [lindex $RAIL_VPC 0] [lindex $RAIL_VPC 1] 0.5
    m3vv [expr {$xl + 0.3}] [lindex $RAIL_VN 0] [lindex $RAIL_VN 1] 0.5
    # break-before-make links: T of stage k-3 to the e line of stage k, on metal3 tracks in the top
    # channel
    set used {}
    for {set k 0} {$k < 15} {incr k} {
        set j [expr {($k + 12) % 15}]
        set xa [expr {$pos($j) - 1.6}]
        set xb [expr {$pos($k) + 1.6}]
        set lo [expr {min($xa, $xb) - 0.6}]; set hi [expr {max($xa, $xb) + 0.6}]
        for {set t 0} {$t < $NE} {incr t} {
            set free 1
            foreach u $used { lassign $u ut ulo uhi; if {$ut == $t && $lo < $uhi && $ulo < $hi} { set free 0 } }
            if {$free} break
        }
        if {$t >= $NE} { error "no free e track for stage $k" }
        lappend used [list $t $lo $hi]
        set yt [expr {$E_Y0 + 0.7 * $t}]
        m3h $xa $xb $yt
        via2 $xa $yt
        via2 $xb $yt
    }
    # stage-to-stage links in the middle channel: out of stage k to in of stage k+1
    set used {}
    for {set k 0} {$k < 15} {incr k} {
        set n [expr {($k + 1) % 15}]
        set xa [expr {$pos($k) + $OX}]
        set xb $pos($n)
        set lo [expr {min($xa, $xb) - 0.5}]; set hi [expr {max($xa, $xb) + 0.5}]
        for {set t 0} {$t < [llength $Y_LK]} {incr t} {
            set free 1
            foreach u $used { lassign $u ut ulo uhi; if {$ut == $t && $lo < $uhi && $ulo < $hi} { set free 0 } }
            if {$free} break
        }
        if {$t >= [llength $Y_LK]} { error "no free link track for stage $k" }
        lappend used [list $t $lo $hi]
        set yt [lindex $Y_LK $t]
        m2h [expr {min($xa, $xb) - 0.16}] [expr {max($xa, $xb) + 0.16}] $yt
        via1 $xa $yt v
        via1 $xb $yt v
    }
    # nwell over the slices' pfet zone and both pfet rows
    rect nwell [expr {$x0 - 2.3}] [expr {$PW_BOT - 0.18}] [expr {$x0 + 14 * $P + 2.9}] 0.35
    rect nwell [expr {$xl - 3.5}] [expr {$P1_C - 4.0}] [expr {$xr + 0.2}] [expr {$P2_T + 0.18}]
    return [list $xl $xr]
}
proc port_label {name x y1 y2} {
    box [g [expr {$x - 0.17}]]um [g $y1]um [g [expr {$x + 0.17}]]um [g $y2]um
    label $name c metal3
    port make
}

# --- both rings: ring B is ring A's copy to its right, in the same orientation ---------------------
set XA 18.0
lassign [ring A $XA] xlA xrA
set XB [expr {$xrA + 24.0}]
lassign [ring B $XB] xlB xrB
set XRISE 0.0
# supplies: metal1 rails over both rings, from the risers to ring B's end
foreach y $RAIL_VDD { m1h -12.3 [expr {$xrB + 0.2}] $y 0.4 }
foreach y $RAIL_VSS { m1h -11.3 [expr {$xrB + 0.2}] $y 0.4 }
# RSTB: metal3 tracks in the top and bottom channels through both rings, joined left of ring A
foreach y [list $Y_RST $Y_RSB] { m3h -6.67 [expr {$xrB + 0.2}] $y 0.34; via2 -6.5 $y }
m2v -6.5 $Y_RSB $Y_RST 0.32
# ring A's vn rails run left to the O2P riser; ring B's are fed from O2N along the bottom
foreach y $RAIL_VN { m3h -8.0 $xlA $y 0.5 }
set xf [expr {$xlB + 0.3}]
m3vv $xf $Y_FEED [lindex $RAIL_VN 1] 0.5
via2 $xf $Y_FEED
m2h -9.2 $xf $Y_FEED 0.5
# --- unit current sources: 2 row pairs x 32 columns (30 stacks and a dummy at each end) --------
# a column is one stack: MSA0 (VDD to SA0, gate VBP) over MSA1 (SA0 to SA1) over MSA2 (SA1 to O2x),
# W=2 L=4; SA0 and SA1 share the column's SA line at different heights
set APITCH 5.9
set AX0 -199.0
array set ACOL {VDD -2.1 VBP -0.7 SA 0.7 O2 2.1}
# channel lines above a row pair, relative to its top
array set AY {VDD 0.8 VBP 1.6 O2P 2.4 O2N 3.2}
set AYR {-8.0 -28.0}
set nA 0; set nB 0
proc acol {name ring xc yr} {
    global ACOL AY T
    dev ${name}0 pfet_01v8 2 4 $xc [expr {$yr - 1.74}] t
    dev ${name}1 pfet_01v8 2 4 $xc [expr {$yr - 5.52}]
    dev ${name}2 pfet_01v8 2 4 $xc [expr {$yr - 9.30}]
    set xv [expr {$xc + $ACOL(VDD)}]
    tap2col [tx ${name}0 S] [sdy ${name}0 S] $xv v
    tap2col $xv $T(${name}0,Rt) $xv h
    if {$ring eq "D"} {
        # dummy: every terminal on VDD
        foreach d {0 1 2} {
            if {$d >= 1} { tap2col [tx $name$d S] [sdy $name$d S] $xv v }
            tap2col [tx $name$d D] [sdy $name$d D] $xv v
            tap2col [expr {$xc - 1.6}] [ty $name$d G] $xv h
        }
        m3v $xv [expr {[sdy ${name}2 D] - 0.17}] [expr {$yr + $AY(VDD) + 0.17}]
        return
    }
    set xg [expr {$xc + $ACOL(VBP)}]
    set xs [expr {$xc + $ACOL(SA)}]
    set xo [expr {$xc + $ACOL(O2)}]
    tap2col $xg [ty ${name}0 G] $xg h
    tap2col $xg [ty ${name}1 G] $xg h
    tap2col $xg [ty ${name}2 G] $xg h
    tap2col [tx ${name}0 D] [sdy ${name}0 D] $xs v
    tap2col [tx ${name}1 S] [sdy ${name}1 S] $xs v
    tap2col [tx ${name}1 D] [sdy ${name}1 D] $xs v
    tap2col [tx ${name}2 S] [sdy ${name}2 S] $xs v
    tap2col [tx ${name}2 D] [sdy ${name}2 D] $xo v
    set bus [expr {$ring eq "A" ? "O2P" : "O2N"}]
    m3v $xv [expr {[sdy ${name}0 S] - 0.17}] [expr {$yr + $AY(VDD) + 0.17}]
    m3v $xg [expr {[ty ${name}2 G] - 0.17}] [expr {$yr + $AY(VBP) + 0.17}]
    m3v $xs [expr {[sdy ${name}1 S] - 0.17}] [expr {[sdy ${name}0 D] + 0.17}]
    m3v $xs [expr {[sdy ${name}2 S] - 0.17}] [expr {[sdy ${name}1 D] + 0.17}]
    m3v $xo [expr {[sdy ${name}2 D] - 0.17}] [expr {$yr + $AY($bus) + 0.17}]
    via2 $xo [expr {$yr + $AY($bus)}]
    via2 $xg [expr {$yr + $AY(VBP)}]
}
set rp 0
foreach yr $AYR {
    for {set i 0} {$i < 32} {incr i} {
        set xc [expr {$AX0 + $i * $APITCH}]
        if {$i == 0 || $i == 31} {
            set ring D
        } else {
            set ab [expr {(($i - 1) % 4 == 0 || ($i - 1) % 4 == 3) ? 0 : 1}]
            if {$rp == 1} { set ab [expr {1 - $ab}] }
            set ring [expr {$ab == 0 ? "A" : "B"}]
        }
        if {$ring eq "A"} { set nm MSA$nA; incr nA } elseif {$ring eq "B"} { set nm MSB$nB; incr nB } else { set nm MSD$rp$i }
        acol $nm $ring $xc $yr
        via2 [expr {$xc + $ACOL(VDD)}] [expr {$yr + $AY(VDD)}]
    }
    foreach b {VDD VBP O2P O2N} { m2h [expr {$AX0 - 3.0}] -7.5 [expr {$yr + $AY($b)}] 0.5 }
    incr rp
}


# --- risers: metal3 lines between the sources and the rings, one per shared net ------------------
set yA2 [lindex $AYR 0]; set yB2 [lindex $AYR 1]
proc stack12 {x y} { via1 $x $y h; via2 $x $y }
set RV [list]
foreach y $RAIL_VDD { lappend RV $y }
set RS [list]
foreach y $RAIL_VSS { lappend RS $y }
set RISERS [list \
    VDD  -12.0 [concat [list [expr {$yA2 + 0.8}] [expr {$yB2 + 0.8}]] $RV] $RV \
    VSS  -11.0 $RS $RS \
    VBP  -10.0 [list [expr {$yA2 + 1.6}] [expr {$yB2 + 1.6}]] {} \
    O2N   -9.0 [list $Y_FEED [expr {$yA2 + 3.2}] [expr {$yB2 + 3.2}]] {} \
    O2P   -8.0 [list [expr {$yA2 + 2.4}] [expr {$yB2 + 2.4}]] {}]
foreach {net xr ys m1ys} $RISERS {
    set all $ys
    if {$net eq "O2P"} { set all [concat $ys $RAIL_VN] }
    set lo [tcl::mathfunc::min {*}$all]; set hi [tcl::mathfunc::max {*}$all]
    m3v $xr [expr {$lo - 0.17}] [expr {$hi + 0.6 + 0.17}]
    foreach y $ys { via2 $xr $y }
    foreach y $m1ys { via1 $xr $y h }
    port_label $net $xr [expr {$hi + 0.17}] [expr {$hi + 0.77}]
}
# RSTB's port on its joining line; RST is not used inside the cell (RSTB alone stops the rings):
# its port is a labelled metal3 patch
box [g -6.66]um [g [expr {$Y_RSB + 0.5}]]um [g -6.34]um [g [expr {$Y_RSB + 0.9}]]um
label RSTB c metal2
port make
rect metal3 -6.0 [expr {$P2_T + 4.0}] -5.4 [expr {$P2_T + 4.6}]
port_label RST -5.7 [expr {$P2_T + 4.0}] [expr {$P2_T + 4.6}]

# --- save ----------------------------------------------------------------------------------------
select top cell
writeall force
gds write cco2.gds
puts "cco2 drawn in $out"
quit -noprompt
