# cco2: the drawn pair of 15-stage current-starved rings (Magic, sky130A device generators).
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cco2.tcl
# Writes build/core/cco2.mag (with its device cells) and build/core/cco2.gds.
#
# Floorplan (um, origin at the top of ring A's first slice):
#   - each ring is a row of 21 slices, 8 um apart: 3 mirror slices (the O2x diode, the pfet
#     mirror of the starving bias), the 15 stages in interleaved order (0 14 1 13 ... 7, so that
#     every stage drives a stage two slices away and no wire runs back from stage 14 to stage 0),
#     3 more mirror slices;
#   - a stage slice is one column: starving pfet, tap pfet, restorer pfet, inverter pfet, a middle
#     channel with the stage-to-stage wires, inverter nfet, restorer nfet, tap nfet, starving nfet
#     (stage 0 adds its reset pfet on top and its series reset nfet at the bottom);
#   - wiring: device metal1, horizontal metal2 stubs, one vertical metal3 line per net in each
#     slice at a fixed offset; supplies and bias lines in metal2 channels above and below the row;
#   - ring B is ring A's copy to its right, in the same row and orientation, so both rings see
#     the same wiring; every tap leaves its slice straight down on a metal3 wire of one length;
#   - the 80 unit current sources (W=2 L=4) of both rings sit left of the rings as two row
#     pairs, interleaved A B B A ... in the first and B A A B ... in the second (common centroid
#     in x and y), with a dummy column at each end of each row pair; metal3 risers between the
#     sources and the rings carry VDD, VSS, O2P, O2N and VBP, and hold their port labels.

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

# --- the ring slices ---------------------------------------------------------------------------
set PITCH 8.0
# metal3 line offsets in a slice, one per net
# (the stage node "out" has no neighbour closer than 1.4 um along its run)
array set COL {VDD -3.5 VSS -2.8 in -2.1 vn -1.4 out -0.7 vpc 0.0 gs 0.0 pc 0.7 RSTB 1.4 rc 2.1 T 2.8 nc 3.5}
# device centres in a slice (y from its top), ring gaps 0.3 um; the inverter pair (MP, MI) sits
# on both sides of a middle channel that carries the stage-to-stage wires, with each restorer
# device next to it, so that the stage nodes' wires stay short
array set Y {}
set y 0.0
foreach {d p w gap} {MPR 1 0.42 0 MPS 1 6 0.3 MTP 1 0.84 0.3 MRP 1 2 0.3 MP 1 2 0.3
                     MI 0 1 4.2 MRN 0 0.7 0.3 MTN 0 0.42 0.3 MN 0 3 0.3 MNR 0 2 0.3} {
    set ry [expr {$w/2.0 + ($p ? 0.74 : 0.715)}]
    set Y($d) [expr {$y - $gap - $ry}]
    if {$d eq "MI"} { set Y_MID [expr {$y - 2.1}] }
    set y [expr {$y - $gap - 2*$ry}]
}
set SLICE_BOT $y
# channel lines relative to the row's origin: above the slices VDD, vpc and RSTB; in the middle
# the stage-to-stage tracks; below VSS, vn and the feed of ring B's vn from the sources
set Y_VDD 0.8;  set Y_VPC 1.6;  set Y_RSTB 2.4
set Y_TRK [list [expr {$Y_MID + 1.2}] $Y_MID [expr {$Y_MID - 1.2}]]
set Y_VSS [expr {$SLICE_BOT - 0.8}]; set Y_VN [expr {$SLICE_BOT - 1.6}]; set Y_FEED [expr {$SLICE_BOT - 2.4}]

# source/drain metal1 pads sit above/below the centre on wide devices so that the two stubs of a
# device never share a metal2 track
proc sdy {name t} {
    global T
    set w $T($name,W)
    set off [expr {$w >= 0.84 ? min(0.25 * $w, 1.5) : 0.0}]
    if {$w >= 0.6 && $w < 0.84} { set off 0.15 }
    return [expr {[ty $name $t] + ($t eq "S" ? $off : -$off)}]
}
proc conn {name t x0 net} {
    global COL
    set cx [expr {$x0 + $COL($net)}]
    if {$t eq "G"} {
        tap2col [tx $name G] [ty $name G] $cx h
    } else {
        tap2col [tx $name $t] [sdy $name $t] $cx v
    }
}
proc col {x0 net y1 y2} {
    global COL
    m3v [expr {$x0 + $COL($net)}] [expr {min($y1,$y2) - 0.17}] [expr {max($y1,$y2) + 0.17}]
}

# a stage slice at x0; k the stage number, R the ring letter
proc stage {R k x0} {
    global Y COL T Y_VDD Y_VPC Y_RSTB Y_VSS Y_VN
    set p "$R$k"
    if {$k == 0} { dev MPR$p pfet_01v8 0.42 0.15 [expr {$x0 - 2.0}] $Y(MPR) }
    dev MPS$p pfet_01v8 6 4 $x0 $Y(MPS) t
    dev MTP$p pfet_01v8 0.84 0.15 $x0 $Y(MTP)
    dev MRP$p pfet_01v8 2 0.44 $x0 $Y(MRP) "" b
    dev MP$p pfet_01v8 2 0.55 $x0 $Y(MP) "" b
    dev MI$p nfet_01v8 1 0.55 $x0 $Y(MI)
    dev MRN$p nfet_01v8 0.7 0.44 $x0 $Y(MRN)
    dev MTN$p nfet_01v8 0.42 0.15 $x0 $Y(MTN)
    dev MN$p nfet_01v8 3 6 $x0 $Y(MN) b
    if {$k == 0} { dev MNR$p nfet_01v8 2 0.15 $x0 $Y(MNR) }
    # starving pfet: source VDD, drain pc, gate vpc; its guard ring ties the slice's nwell to VDD
    conn MPS$p S $x0 VDD; conn MPS$p D $x0 pc; conn MPS$p G $x0 vpc
    tap2col [expr {$x0 - 2.4}] $T(MPS$p,Rt) [expr {$x0 + $COL(VDD)}] h
    conn MTP$p S $x0 VDD; conn MTP$p D $x0 T;   conn MTP$p G $x0 rc
    conn MRP$p S $x0 VDD; conn MRP$p D $x0 rc;  conn MRP$p G $x0 out
    conn MP$p S $x0 pc;   conn MP$p D $x0 out;  conn MP$p G $x0 in
    conn MI$p S $x0 nc;   conn MI$p D $x0 out;  conn MI$p G $x0 in
    conn MRN$p S $x0 VSS; conn MRN$p D $x0 rc;  conn MRN$p G $x0 out
    conn MTN$p S $x0 VSS; conn MTN$p D $x0 T;   conn MTN$p G $x0 rc
    conn MN$p D $x0 nc;   conn MN$p G $x0 vn
    # the starving nfet's guard ring ties the substrate to VSS
    tap2col [expr {$x0 + $COL(VSS)}] $T(MN$p,Rb) [expr {$x0 + $COL(VSS)}] h
    if {$k == 0} {
        conn MN$p S $x0 gs
        conn MPR$p S $x0 VDD; conn MPR$p D $x0 out; conn MPR$p G $x0 RSTB
        conn MNR$p S $x0 VSS; conn MNR$p D $x0 gs;  conn MNR$p G $x0 RSTB
        col $x0 gs [sdy MNR$p D] [sdy MN$p S]
        col $x0 RSTB [ty MNR$p G] $Y_RSTB
        via2 [expr {$x0 + $COL(RSTB)}] $Y_RSTB
        col $x0 out [sdy MPR$p D] [ty MRP$p G]
    } else {
        conn MN$p S $x0 VSS
    }
    col $x0 VDD $Y_VDD [sdy MRP$p S]
    col $x0 vpc $Y_VPC [ty MPS$p G]
    col $x0 pc [sdy MPS$p D] [sdy MP$p S]
    col $x0 out [ty MRP$p G] [ty MRN$p G]
    col $x0 in [ty MP$p G] [ty MI$p G]
    col $x0 rc [ty MTP$p G] [ty MTN$p G]
    col $x0 T [sdy MTP$p D] [sdy MTN$p D]
    col $x0 nc [sdy MI$p S] [sdy MN$p D]
    col $x0 VSS [sdy MRN$p S] $Y_VSS
    col $x0 vn [ty MN$p G] $Y_VN
    via2 [expr {$x0 + $COL(VDD)}] $Y_VDD
    via2 [expr {$x0 + $COL(vpc)}] $Y_VPC
    via2 [expr {$x0 + $COL(VSS)}] $Y_VSS
    via2 [expr {$x0 + $COL(vn)}] $Y_VN
}

# a mirror slice: pfet W=6 L=4 at the starving pfet's place, nfet W=3 L=6 at the starving nfet's.
# kind "pd": pfet diode on vpc fed by the nfet (gate vn); kind "nd": nfet diode on vn, the pfet a
# dummy with every terminal on VDD
proc mirror {R i kind x0} {
    global Y COL T Y_VDD Y_VPC Y_VSS Y_VN
    set p "$R$i"
    dev MQP$p pfet_01v8 6 4 $x0 $Y(MPS) t
    dev MQN$p nfet_01v8 3 6 $x0 $Y(MN) b
    conn MQP$p S $x0 VDD
    tap2col [expr {$x0 - 2.4}] $T(MQP$p,Rt) [expr {$x0 + $COL(VDD)}] h
    conn MQN$p S $x0 VSS; conn MQN$p G $x0 vn
    tap2col [expr {$x0 + $COL(VSS)}] $T(MQN$p,Rb) [expr {$x0 + $COL(VSS)}] h
    col $x0 VSS [sdy MQN$p S] $Y_VSS
    col $x0 vn [ty MQN$p G] $Y_VN
    if {$kind eq "pd"} {
        conn MQP$p D $x0 vpc; conn MQP$p G $x0 vpc; conn MQN$p D $x0 vpc
        col $x0 vpc [sdy MQN$p D] $Y_VPC
        via2 [expr {$x0 + $COL(vpc)}] $Y_VPC
        col $x0 VDD [sdy MQP$p S] $Y_VDD
    } else {
        conn MQP$p D $x0 VDD; conn MQP$p G $x0 VDD; conn MQN$p D $x0 vn
        col $x0 VDD [sdy MQP$p D] $Y_VDD
    }
    via2 [expr {$x0 + $COL(VDD)}] $Y_VDD
    via2 [expr {$x0 + $COL(VSS)}] $Y_VSS
    via2 [expr {$x0 + $COL(vn)}] $Y_VN
}

# one ring: 3 mirror slices, the 15 stages interleaved (0 14 1 13 ... 7: every stage drives a
# stage at most two slices away), 3 mirror slices; its vpc and vn buses; its stage-to-stage
# tracks; its taps straight down, LTAP um below the slices, each labelled at its end
set ORDER {0 14 1 13 2 12 3 11 4 10 5 9 6 8 7}
set MIRRORS {nd pd nd}
set LTAP 8.0
proc ring {R x0} {
    global ORDER MIRRORS PITCH COL Y_TRK Y_VPC Y_VN Y_FEED LTAP SLICE_BOT T
    set x $x0
    set i 0
    foreach kind $MIRRORS { mirror $R $i $kind $x; set x [expr {$x + $PITCH}]; incr i }
    foreach k $ORDER { stage $R $k $x; set pos($k) $x; set x [expr {$x + $PITCH}] }
    foreach kind $MIRRORS { mirror $R $i $kind $x; set x [expr {$x + $PITCH}]; incr i }
    set xend [expr {$x - $PITCH}]
    m2h [expr {$x0 - 3.9}] [expr {$xend + 3.9}] $Y_VPC 0.5
    m2h [expr {$x0 - 3.9}] [expr {$xend + 3.9}] $Y_VN 0.5
    # stage-to-stage wires: out of stage k to in of stage k+1, on the first free track
    set used {}
    for {set k 0} {$k < 15} {incr k} {
        set n [expr {($k + 1) % 15}]
        set xa [expr {$pos($k) + $COL(out)}]
        set xb [expr {$pos($n) + $COL(in)}]
        set lo [expr {min($xa, $xb) - 0.5}]
        set hi [expr {max($xa, $xb) + 0.5}]
        for {set t 0} {$t < [llength $Y_TRK]} {incr t} {
            set free 1
            foreach u $used { lassign $u ut ulo uhi; if {$ut == $t && $lo < $uhi && $ulo < $hi} { set free 0 } }
            if {$free} break
        }
        if {$t >= [llength $Y_TRK]} { error "no free track for stage $k" }
        lappend used [list $t $lo $hi]
        set yt [lindex $Y_TRK $t]
        m2h $xa $xb $yt
        via2 $xa $yt
        via2 $xb $yt
    }
    # taps: from the tap nfet's drain straight down, past the bottom channel, all of one length
    set yend [expr {$SLICE_BOT - 2.4 - $LTAP}]
    for {set k 0} {$k < 15} {incr k} {
        set xt [expr {$pos($k) + $COL(T)}]
        m3v $xt $yend [expr {[sdy MTN$R$k D] - 0.17}]
        port_label "T${R}\[$k\]" $xt $yend [expr {$yend + 0.6}]
    }
    return [list $pos(0) $xend]
}
proc port_label {name x y1 y2} {
    box [g [expr {$x - 0.17}]]um [g $y1]um [g [expr {$x + 0.17}]]um [g $y2]um
    label $name c metal3
    port make
}

# ring A, then ring B to its right in the same row and orientation, with the same channels: both
# rings see the same wiring. VDD, VSS and RSTB run along the whole row.
set XA 0.0
lassign [ring A $XA] x0A xendA
set XB [expr {$xendA + 12.0}]
lassign [ring B $XB] x0B xendB
set XBUS -13.0
m2h $XBUS [expr {$xendB + 3.9}] $Y_VDD 0.5
m2h $XBUS [expr {$xendB + 3.9}] $Y_VSS 0.5
m2h [expr {$x0A + $COL(RSTB)}] [expr {$x0B + $COL(RSTB)}] $Y_RSTB
port_label RSTB [expr {$x0A + $COL(RSTB)}] [expr {$Y_RSTB + 0.3}] [expr {$Y_RSTB + 0.9}]
m3v [expr {$x0A + $COL(RSTB)}] $Y_RSTB [expr {$Y_RSTB + 0.9}]
# ring A's vn bus runs left to the O2P riser; ring B's is fed along the bottom channel (O2N)
m2h $XBUS [expr {$XA - 3.9}] $Y_VN 0.5
m2h $XBUS [expr {$XB - 6.0}] $Y_FEED 0.5
via2 [expr {$XB - 6.0}] $Y_FEED
via2 [expr {$XB - 6.0}] $Y_VN
m3v [expr {$XB - 6.0}] [expr {$Y_FEED - 0.17}] [expr {$Y_VN + 0.17}]
m2h [expr {$XB - 6.0}] [expr {$XB - 3.9}] $Y_VN 0.5

# --- unit current sources: 2 row pairs x 22 columns (20 stacks and a dummy at each end) --------
# a column is one stack: MSA0 (VDD to SA, gate VBP) over MSA1 (SA to O2x, gate VBP), W=2 L=4
set APITCH 5.9
set AX0 -140.0
array set ACOL {VDD -2.1 VBP -0.7 SA 0.7 O2 2.1}
# channel lines above a row pair, relative to its top
array set AY {VDD 0.8 VBP 1.6 O2P 2.4 O2N 3.2}
set AYR {-8.0 -28.0}
set nA 0; set nB 0
proc acol {name ring xc yr} {
    global ACOL AY T
    dev ${name}0 pfet_01v8 2 4 $xc [expr {$yr - 1.74}] t
    dev ${name}1 pfet_01v8 2 4 $xc [expr {$yr - 5.52}]
    set xv [expr {$xc + $ACOL(VDD)}]
    tap2col [tx ${name}0 S] [sdy ${name}0 S] $xv v
    tap2col $xv $T(${name}0,Rt) $xv h
    if {$ring eq "D"} {
        # dummy: every terminal on VDD
        foreach d {0 1} {
            if {$d == 1} { tap2col [tx ${name}1 S] [sdy ${name}1 S] $xv v }
            tap2col [tx $name$d D] [sdy $name$d D] $xv v
            tap2col [expr {$xc - 1.6}] [ty $name$d G] $xv h
        }
        m3v $xv [expr {[sdy ${name}1 D] - 0.17}] [expr {$yr + $AY(VDD) + 0.17}]
        return
    }
    set xg [expr {$xc + $ACOL(VBP)}]
    set xs [expr {$xc + $ACOL(SA)}]
    set xo [expr {$xc + $ACOL(O2)}]
    tap2col $xg [ty ${name}0 G] $xg h
    tap2col $xg [ty ${name}1 G] $xg h
    tap2col [tx ${name}0 D] [sdy ${name}0 D] $xs v
    tap2col [tx ${name}1 S] [sdy ${name}1 S] $xs v
    tap2col [tx ${name}1 D] [sdy ${name}1 D] $xo v
    set bus [expr {$ring eq "A" ? "O2P" : "O2N"}]
    m3v $xv [expr {[sdy ${name}0 S] - 0.17}] [expr {$yr + $AY(VDD) + 0.17}]
    m3v $xg [expr {[ty ${name}1 G] - 0.17}] [expr {$yr + $AY(VBP) + 0.17}]
    m3v $xs [expr {[sdy ${name}1 S] - 0.17}] [expr {[sdy ${name}0 D] + 0.17}]
    m3v $xo [expr {[sdy ${name}1 D] - 0.17}] [expr {$yr + $AY($bus) + 0.17}]
    via2 $xo [expr {$yr + $AY($bus)}]
    via2 $xg [expr {$yr + $AY(VBP)}]
}
set rp 0
foreach yr $AYR {
    for {set i 0} {$i < 22} {incr i} {
        set xc [expr {$AX0 + $i * $APITCH}]
        if {$i == 0 || $i == 21} {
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

# --- risers: metal3 lines in the gap between the sources and the rings, one per shared net ----
set yA2 [lindex $AYR 0]; set yB2 [lindex $AYR 1]
set RISERS [list \
    VDD  -12.0 [list $Y_VDD [expr {$yA2 + 0.8}] [expr {$yB2 + 0.8}]] \
    VSS  -11.0 [list $Y_VSS] \
    O2P  -10.0 [list $Y_VN [expr {$yA2 + 2.4}] [expr {$yB2 + 2.4}]] \
    O2N   -9.0 [list $Y_FEED [expr {$yA2 + 3.2}] [expr {$yB2 + 3.2}]] \
    VBP   -8.0 [list [expr {$yA2 + 1.6}] [expr {$yB2 + 1.6}]]]
foreach {net xr ys} $RISERS {
    set lo [tcl::mathfunc::min {*}$ys]; set hi [tcl::mathfunc::max {*}$ys]
    m3v $xr [expr {$lo - 0.17}] [expr {$hi + 0.6 + 0.17}]
    foreach y $ys { via2 $xr $y }
    port_label $net $xr [expr {$hi + 0.17}] [expr {$hi + 0.77}]
}
# RST is not used inside the cell (RSTB alone stops the rings): its port is a labelled metal3 patch
rect metal3 -6.0 4.0 -5.4 4.6
port_label RST -5.7 4.0 4.6

# --- save ----------------------------------------------------------------------------------------
select top cell
writeall force
gds write cco2.gds
puts "cco2 drawn in $out"
quit -noprompt
