# The drawn core of a differential npn13G2 cascode stage, shared by lna_stage1 (4 column pairs) and lna_stage
# (5 column pairs). Sourced by layout/lna_stage1.tcl and layout/lna_stage.tcl, which set:
#   cell       the cell's name (the GDS is build/layout/$cell.gds)
#   npair      column pairs (tail units): a pair is two adjacent columns that one tail unit serves; the
#              columns are 2 x npair, npair a side (lna_stage's middle pair straddles x = 0, its unit on it)
#   i_stage    the stage current at slow_hot, mA (both sides), from the operating point named in the script
#   i_base     one device's base current at slow_hot, mA, from the same operating point
#   r_unit     one tail rppd unit (w 4, l 2.045) at slow_hot, Ohm, from the same operating point
#
# Floor plan (um; x = 0 is the centre line, y = 0 the Q1 emitters), mirrored: the P columns left of x = 0, the N
# columns their mirror image on the right, at a 7.2 um pitch (the innermost at x = -+3.6), each Q2 right above
# its Q1. Each side's B, C and X buses span its own half only: nothing crosses and no P bus lies beside an N one.
#   y ~ 14.4   C tracks (TopMetal1), CP over the P half, CN over the N half, straight over the collector via
#              stacks (12.5-16.3, just above each Q2 ring: Via1-4, TopVia1); pins CP, CN at the middle of each
#              half (x = -+xpm)
#   y = 8.5    Q2 row (common base)
#   y ~ 6.9    XP bus over the P half, XN over the N half (Metal5, thin), on each side's joints (Q1 collector up
#              to Q2 emitter, Metal1 + Via1 + Metal2)
#   y ~ 4.4    VC bus (Metal1, the whole row), out at both ends on Metal2 to the VC stacks and the decoupling caps
#              (CCD0 left, CCD1 right, each damped by RDD below it); RCD (VCAS -> VC) above the left stack, pin VCAS
#   y = 0      Q1 row (common emitter); emitter strap (Metal2 to Metal5 stacked, Via2-4 arrays its whole length)
#              through every emitter pad: it carries the differential emitter current from P to N across x = 0
#   y ~ -5.5   B tracks (TopMetal1), BP over the P half, BN over the N half, straight over the base via stacks
#              (-7.4 to -3.6, just below each Q1 ring: Via1-4, TopVia1); pins BP, BN at x = -+xpm
#   y ~ -13.6  tail row: one rppd unit under each pair's axis, between its two columns, its own tap dropping from
#              the emitter strap (Metal2 drop, Via1 array, Metal1 into the unit's upper end)
#   y ~ -16    VSS bus (Metal1+2, pin VSS at x = 0): the tail units' lower ends, every guard ring, and the
#              Metal1 straps up both outer edges that tie the npn substrate rings (contacted on their sides)
#
# Every DC path is sized here from its slow_hot current plus 20% and the kit's limits (tech LEF: mA/um of width,
# mA a cut); `row` records each segment and stops the script if a drawn width or cut count is short, and the
# script prints the per-net table (docs/design-notes.md).

set here [file dirname [file normalize [info script]]]
set out  [file normalize [pwd]/$cell.gds]

gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load $cell -silent
snap internal

# ---- drawing helpers ---------------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1,$x2)}]] [format %.3fum [expr {min($y1,$y2)}]] \
        [format %.3fum [expr {max($x1,$x2)}]] [format %.3fum [expr {max($y1,$y2)}]]
    paint $layer
}
# a kit generator's cell, made once; returns its name (the generated instance is removed)
proc gen {dev args} {
    box 0 0 0 0
    magic::gencell sg13g2::$dev tmp_gen {*}$args
    set def [instance list celldef tmp_gen]
    select cell tmp_gen
    delete
    return $def
}
# place cell def with its origin at (x, y), optionally mirrored ("h": left-right)
proc place {def name x y {orient ""}} {
    set xs [format %.3fum $x]
    set ys [format %.3fum $y]
    if {$orient eq ""} {
        getcell $def child 0 0 parent $xs $ys
    } else {
        getcell $def $orient child 0 0 parent $xs $ys
    }
    identify $name
}
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ---- the kit's limits (tech LEF of sg13g2_stdcell: DCCURRENTDENSITY AVERAGE, RESISTANCE RPERSQ) --------
array set JMAX {metal1 1.0 metal2 2.0 metal3 2.0 metal4 2.0 metal5 2.0 metal6 15.0 metal7 16.0}   ;# mA/um
array set RSQ  {metal1 0.135 metal2 0.103 metal3 0.103 metal4 0.103 metal5 0.103 metal6 0.021 metal7 0.0145} ;# Ohm/sq
set JCUT 0.4      ;# mA a Via1-4 cut
set RCUT 20.0     ;# Ohm a Via1-4 cut
array set JTV {via5 1.4 via6 10.0}             ;# mA a TopVia1, TopVia2 cut
array set RTV {via5 4.0 via6 2.2}              ;# Ohm a TopVia1, TopVia2 cut
set MARGIN 1.2    ;# slow_hot current plus 20%

# Via1-4 cuts that Magic's IHP rules draw in a w x h via area (cut 0.19, border 0.005, space 0.22; 0.29 once
# both sides reach 1.42 um)
proc cuts1d {len sp} { return [expr {int(floor(($len - 0.01 + $sp) / (0.19 + $sp) + 1e-9))}] }
proc cuts {w h} {
    set sp [expr {($w >= 1.42 && $h >= 1.42) ? 0.29 : 0.22}]
    return [expr {[cuts1d $w $sp] * [cuts1d $h $sp]}]
}
# TopVia1 (cut 0.42, space 0.42, border 0.1) and TopVia2 (cut 0.9, space 1.06, border 0.5) as Magic draws them
proc tvcuts {v w h} {
    lassign [expr {$v eq "via5" ? {0.1 0.42 0.42} : {0.5 0.9 1.06}}] bd sz sp
    set n1 [expr {int(floor(($w - 2*$bd + $sp) / ($sz + $sp) + 1e-9))}]
    set n2 [expr {int(floor(($h - 2*$bd + $sp) / ($sz + $sp) + 1e-9))}]
    return [expr {$n1 * $n2}]
}

# One segment of a DC path: the current that it carries at slow_hot (mA), its layers (stacked ones share the
# current by their conductance), drawn width and length (um), or for a via array its drawn area (w x h).
# Records the row of the per-net table and stops if the drawing is under the limit.
set TABLE {}
proc row {net path i layers w len} {
    global JMAX RSQ MARGIN TABLE
    set id [expr {$i * $MARGIN}]
    set g 0.0
    foreach l $layers { set g [expr {$g + 1.0 / $RSQ($l)}] }
    set need 0.0
    foreach l $layers {
        set share [expr {(1.0 / $RSQ($l)) / $g}]
        set need [expr {max($need, $id * $share / $JMAX($l))}]
    }
    set sq [expr {$len / $w}]
    set r [expr {$sq / $g}]
    if {$w + 1e-6 < $need} { error "$net $path: $w um drawn, $need um needed for [format %.3f $id] mA" }
    lappend TABLE [list $net $path $i $id [string map {metal6 TopMetal1 metal7 TopMetal2} [join $layers +]] \
        [format %.2f $w] [format %.2f $need] \
        [format %.2f $sq] - - [format %.3f $r]]
    return $r
}
proc viarow {net path i vias w h} {
    global JCUT RCUT MARGIN TABLE
    set id [expr {$i * $MARGIN}]
    set n [cuts $w $h]
    set need [expr {int(ceil($id / $JCUT - 1e-9))}]
    if {$n < $need} { error "$net $path: $n cuts drawn, $need needed for [format %.3f $id] mA" }
    set r [expr {$RCUT / $n}]
    lappend TABLE [list $net $path $i $id $vias [format %.2f $w] - - $n $need [format %.3f $r]]
    return $r
}
proc tvrow {net path i v w h} {
    global JTV RTV MARGIN TABLE
    set id [expr {$i * $MARGIN}]
    set n [tvcuts $v $w $h]
    set need [expr {int(ceil($id / $JTV($v) - 1e-9))}]
    if {$n < $need} { error "$net $path: $n cuts drawn, $need needed for [format %.3f $id] mA" }
    set r [expr {$RTV($v) / $n}]
    lappend TABLE [list $net $path $i $id [expr {$v eq "via5" ? "TopVia1" : "TopVia2"}] [format %.2f $w] - - $n $need [format %.3f $r]]
    return $r
}

# ---- geometry ------------------------------------------------------------------------------------------
# npn13G2 cell (origin at the emitter's centre): base Metal1 strip y -1.26..-1.02, collector Metal1 strip
# y 1.01..1.25, emitter Metal2 pad (its pin) x +-0.925, y -0.785..0.77; substrate ring Activ x +-3.15,
# y -3.13..3.58 (0.5 wide, no contacts in the kit's cell), pSD to x +-3.35, y -3.33..3.78.
set p    7.2                                   ;# column pitch: the pSD rings 0.5 um apart
set ncol [expr {2 * $npair}]
set xlast [expr {($ncol - 1) / 2.0 * $p}]      ;# outermost column
set y2   8.5                                   ;# Q2 row
set hw   0.925                                 ;# half width of the drops off each device (its pad's)
set idev [expr {$i_stage / $ncol}]              ;# one device's current at slow_hot
proc colx {k} { global p ncol; return [expr {($k - ($ncol - 1) / 2.0) * $p}] }
proc cside {k} { return [expr {[colx $k] < 0 ? "p" : "n"}] }   ;# P left of x = 0, N right
proc axis {i} { return [expr {([colx [expr {2*$i}]] + [colx [expr {2*$i+1}]]) / 2.0}] }

# the VC bus and the emitter strap (y ranges)
set yvc {4.1 4.7}
set ye  {-0.785 0.77}
# tail row: unit centre, its tap's Via1 array, the VSS bus under it
set yrt  -13.6
set ytv  {-11.9 -7.7}
set wbus 2.0                                   ;# the B and C tracks' least width
set wt   2.0                                   ;# tail drop width (Metal2), centred on each pair's axis: narrow,
                                               ;# away from the base stacks beside it (less E-to-B capacitance)
set wtv  4.4                                   ;# tail Via1 array width
set wtm  3.6                                   ;# the Metal1 from it into the unit's upper end
set yvss [list [expr {$yrt - 2.095 - 7.0}] [expr {$yrt - 1.935}]]
# B and C buses (layout below, "B and C: each side's own bus"): per kind (b: bases, c: collectors) the current a
# device, the Metal1 stub's start on the device's strip and its half width, the via stack's y range (just outside
# the device's ring) and the half width of its Via1-4 arrays (3.0 x 3.8 um: 48 cuts a level), of its TopVia1
# array (2.6 um square, 9 cuts, 0.2 um inside the pad) and of its TopMetal1 pad, the track (TopMetal1, straight
# over the stacks) and its least width. A device sees 2.2-2.5 Ohm of stub, stack and track (27 C), over the ~2 Ohm
# wanted: the 3.8 um square stacks (1.5-1.7 Ohm) cost the chain more in B and C capacitance (to VSS and E) than
# their lower R gave back (docs/design-notes.md, "Drawn core: lna_stage1")
if {![info exists LA]} { set LA metal6 }        ;# the B and C tracks' layer: TopMetal1 (metal7, TopMetal2, adds a
                                                ;# TopVia2 a device, 0.55 Ohm, for little less capacitance)
array set bus [list \
    b,i   $i_base  b,m1 -1.1 b,hs 0.925 b,stk {-7.4 -3.6} b,hv 1.5 b,h5 1.3 b,ht 1.5 b,yA -5.5 b,w0 $wbus \
    c,i   $idev    c,m1 [expr {$y2 + 1.1}] c,hs 1.5 c,stk {12.5 16.3} c,hv 1.5 c,h5 1.3 c,ht 1.5 c,yA 14.4 c,w0 $wbus]
# each side's pins (B and C) at the middle of its half: x = -+xpm, halfway between its innermost and outermost
# columns (on a column in lna_stage, between two in lna_stage1), so that no device is more than half a side away
set xpm [expr {($p / 2.0 + $xlast) / 2.0}]
set xpin(p) [expr {-$xpm}]
set xpin(n) $xpm

# ---- the transistors: P left of x = 0 (mirrored), N their mirror image on the right; j = 0 next to x = 0 --
for {set k 0} {$k < $ncol} {incr k} {
    set x [colx $k]
    set side [cside $k]
    set j [expr {$side eq "p" ? $ncol/2 - 1 - $k : $k - $ncol/2}]
    set o [expr {$side eq "p" ? "h" : ""}]
    place npn13G2 Q1$side$j $x 0 $o
    place npn13G2 Q2$side$j $x $y2 $o
}

# ---- substrate rings: contacted on both sides, Metal1 over the gaps, tied to the outer VSS straps ----
set xstrap [list [expr {$xlast + 3.6}] [expr {$xlast + 4.8}]]
foreach yc [list 0 $y2] {
    set r1 [expr {$yc - 3.13}]
    set r2 [expr {$yc + 3.58}]
    for {set k 0} {$k < $ncol} {incr k} {
        set x [colx $k]
        foreach s {-1 1} {
            rect psc [expr {$x + $s*2.72}] [expr {$yc - 2.9}] [expr {$x + $s*3.08}] [expr {$yc + 3.35}]
            rect metal1 [expr {$x + $s*2.65}] $r1 [expr {$x + $s*3.15}] $r2
        }
        if {$k < $ncol - 1} { rect metal1 [expr {$x + 2.65}] $r1 [expr {$x + $p - 2.65}] $r2 }
    }
    foreach s {-1 1} {
        rect metal1 [expr {$s*($xlast + 2.65)}] $r1 [expr {$s*[lindex $xstrap 1]}] $r2
    }
}
foreach s {-1 1} {
    rect metal1 [expr {$s*[lindex $xstrap 0]}] [lindex $yvss 0] [expr {$s*[lindex $xstrap 1]}] [expr {$y2 + 3.58}]
}

# ---- emitters: one strap through every pad, Metal2 to Metal5 stacked (Via2-Via4 arrays its whole length): it
# carries the differential emitter current from P to N across x = 0; a tail tap under each pair's axis ------
rect metal2 [expr {-$xlast - $hw}] [lindex $ye 0] [expr {$xlast + $hw}] [lindex $ye 1]
foreach l {metal3 metal4 metal5} { rect $l [expr {-$xlast - $hw}] [lindex $ye 0] [expr {$xlast + $hw}] [lindex $ye 1] }
foreach v {via2 via3 via4} { rect $v [expr {-$xlast - $hw}] [lindex $ye 0] [expr {$xlast + $hw}] [lindex $ye 1] }
set EL {metal2 metal3 metal4 metal5}
set rt [gen rppd w 4 l 2.045 bar 0 gtc 0 full_metal 0]
for {set i 0} {$i < $npair} {incr i} {
    set a [axis $i]
    place $rt RT$i $a $yrt
    # Metal2 drop from the strap to the Via1 array above the unit
    rect metal2 [expr {$a - $wt/2}] [lindex $ytv 0] [expr {$a + $wt/2}] [lindex $ye 0]
    rect metal2 [expr {$a - $wtv/2}] [lindex $ytv 0] [expr {$a + $wtv/2}] [lindex $ytv 1]
    rect via1   [expr {$a - $wtv/2}] [lindex $ytv 0] [expr {$a + $wtv/2}] [lindex $ytv 1]
    # Metal1 into the unit's upper end (R1, Metal1 y +1.12..1.41; the ring's top side has no Metal1)
    rect metal1 [expr {$a - $wtm/2}] [expr {$yrt + 1.12}] [expr {$a + $wtm/2}] [lindex $ytv 1]
    rect metal1 [expr {$a - $wtv/2}] [lindex $ytv 0] [expr {$a + $wtv/2}] [lindex $ytv 1]
    # the lower end (R2) to the ring's bottom side and the VSS bus
    rect metal1 [expr {$a - 1.98}] [expr {$yrt - 2.095}] [expr {$a + 1.98}] [expr {$yrt - 1.12}]
}

# ---- Q1 collector to Q2 emitter (XP, XN): Metal1 up, a Via1 array, Metal2 up into Q2's pad -----------
set yxv {1.45 2.85}
set hxm 0.75                ;# the joint's Metal1 and Via1 array: 1.5 um for 1.43 needed
set hwx 0.4                 ;# the joint's Metal2 above its Via1 array: 0.8 um for 0.72 needed, little area
for {set k 0} {$k < $ncol} {incr k} {
    set x [colx $k]
    rect metal1 [expr {$x - $hxm}] 1.05 [expr {$x + $hxm}] 2.9
    rect via1   [expr {$x - $hxm}] [lindex $yxv 0] [expr {$x + $hxm}] [lindex $yxv 1]
    rect metal2 [expr {$x - $hxm}] [lindex $yxv 0] [expr {$x + $hxm}] [expr {[lindex $yxv 1] + 0.05}]
    rect metal2 [expr {$x - $hwx}] [lindex $yxv 0] [expr {$x + $hwx}] [expr {$y2 - 0.5}]
}
# the XP and XN buses (Metal5, 0.3 um, under the Q2 row) join each side's joints, as the schematic's one node a
# side; they carry no DC but the columns' mismatch. Each spans its own half only (XP from the outermost P joint
# to the innermost, XN its mirror image), so neither crosses the other side's joints; a Via2-Via4 pad on each joint.
set yxb(p) 6.9
set yxb(n) 6.9
set xin [expr {$p / 2.0}]                      ;# the innermost columns, x = -+xin
rect metal5 [expr {-$xlast - $hwx}] [expr {$yxb(p) - 0.15}] [expr {-$xin + $hwx}] [expr {$yxb(p) + 0.15}]
rect metal5 [expr {$xin - $hwx}] [expr {$yxb(n) - 0.15}] [expr {$xlast + $hwx}] [expr {$yxb(n) + 0.15}]
for {set k 0} {$k < $ncol} {incr k} {
    set x [colx $k]
    set s [cside $k]
    foreach v {via2 via3 via4} { rect $v [expr {$x - $hwx}] [expr {$yxb($s) - 0.25}] [expr {$x + $hwx}] [expr {$yxb($s) + 0.25}] }
}

# ---- cascode bases (VC): Metal1 drops to the VC bus --------------------------------------------------
for {set k 0} {$k < $ncol} {incr k} {
    set x [colx $k]
    # two legs at the base strip's ends, beside (not under) the joint's Metal2, 0.4 um clear of it
    foreach s {-1 1} {
        rect metal1 [expr {$x + $s*0.8}] [lindex $yvc 0] [expr {$x + $s*0.975}] [expr {$y2 - 1.1}]
    }
}
set xvce [expr {$xlast + 2.2}]
rect metal1 [expr {-$xvce}] [lindex $yvc 0] $xvce [lindex $yvc 1]

# ---- B and C: each side's own bus, over its own half only ------------------------------------------------
# BP and CP run over the P half (x < 0), BN and CN over the N half, mirror images about x = 0; nothing crosses and
# no P track lies beside an N one (the two halves' tracks end 4.2 um apart on the centre line). Each is one
# TopMetal1 track (~7 um over the substrate, 5x lower in sheet R than Metal3-5) straight over its devices' via
# stacks, fed at the middle of its half (the pin). Each device: a short Metal1 stub from its strip to the
# via stack just outside its ring, Via1-4 arrays (48 cuts a level) to a Metal5 pad and TopVia1
# (9 cuts) up into the track right over it.
# Widths: a track segment carries the devices beyond it (slow_hot + 20%, the layer's limit), at least w0.
set devx(p) {}
set devx(n) {}
for {set k 0} {$k < $ncol} {incr k} { lappend devx([cside $k]) [colx $k] }
# devices of net s beyond xm, seen from its pin
proc nbeyond {s xm} {
    global devx xpin
    set xp $xpin($s)
    set n 0
    foreach x $devx($s) { if {($xm < $xp && $x < $xm) || ($xm > $xp && $x > $xm)} { incr n } }
    return $n
}
proc bw {K n layer} {
    global bus MARGIN JMAX
    set need [expr {$n * $bus($K,i) * $MARGIN / $JMAX($layer)}]
    return [expr {max($bus($K,w0), ceil($need / 0.05 - 1e-6) * 0.05)}]
}
# the pieces of one net's bus: {h layer x1 x2 y w n}, split at each device and the pin
proc hpieces {K s layer xa xb y} {
    global devx xpin
    set bp [list $xa $xb]
    foreach x [concat $devx($s) $xpin($s)] { if {$x > $xa + 1e-6 && $x < $xb - 1e-6} { lappend bp $x } }
    set bp [lsort -real -unique $bp]
    set out {}
    for {set t 0} {$t < [llength $bp] - 1} {incr t} {
        set u [lindex $bp $t]
        set v [lindex $bp [expr {$t + 1}]]
        set n [nbeyond $s [expr {($u + $v) / 2.0}]]
        lappend out [list h $layer $u $v $y [bw $K $n $layer] $n]
    }
    return $out
}
proc buspieces {K s} {
    global bus devx LA
    set xs [lsort -real $devx($s)]
    set ht $bus($K,ht)
    return [hpieces $K $s $LA [expr {[lindex $xs 0] - $ht}] [expr {[lindex $xs end] + $ht}] $bus($K,yA)]
}
foreach K {b c} {
    foreach s {p n} {
        set pcs [buspieces $K $s]
        set PCS($K,$s) $pcs
        foreach pc $pcs {
            lassign $pc o layer a b c w n
            rect $layer $a [expr {$c - $w/2}] $b [expr {$c + $w/2}]
        }
    }
    # the devices: Metal1 stub, via stack up to the track (TopVia2 too if the track is on TopMetal2)
    lassign $bus($K,stk) s0 s1
    set sm [expr {($s0 + $s1) / 2.0}]
    set hs $bus($K,hs)
    set hv $bus($K,hv)
    set h5 $bus($K,h5)
    set ht $bus($K,ht)
    set sn [expr {$K eq "b" ? $s1 : $s0}]          ;# the stack's edge next to the device
    for {set k 0} {$k < $ncol} {incr k} {
        set x [colx $k]
        rect metal1 [expr {$x - $hs}] [expr {min($bus($K,m1), $sn)}] [expr {$x + $hs}] [expr {max($bus($K,m1), $sn)}]
        foreach v {via1 via2 via3 via4} { rect $v [expr {$x - $hv}] $s0 [expr {$x + $hv}] $s1 }
        rect via5 [expr {$x - $h5}] [expr {$sm - $h5}] [expr {$x + $h5}] [expr {$sm + $h5}]
        rect metal6 [expr {$x - $ht}] [expr {$sm - $ht}] [expr {$x + $ht}] [expr {$sm + $ht}]
        if {$LA eq "metal7"} { rect via6 [expr {$x - $ht}] [expr {$sm - $ht}] [expr {$x + $ht}] [expr {$sm + $ht}] }
    }
}

# ---- VSS bus (Metal1+2) under the tail row, as wide as the cell ----------------------------------------
set xvc  [expr {$xlast + 6.3}]          ;# VC stacks
set xcc  [expr {$xlast + 15.8}]         ;# decoupling caps' centres
set ycc  [expr {([lindex $yvc 0] + [lindex $yvc 1]) / 2.0}]
set xend [expr {$xcc + 10.8}]
rect metal1 [expr {-$xend}] [lindex $yvss 0] $xend [lindex $yvss 1]
rect metal2 [expr {-$xend}] [lindex $yvss 0] $xend [expr {[lindex $yvss 1] - 0.3}]
rect via1   [expr {-$xend + 0.5}] [expr {[lindex $yvss 0] + 0.3}] [expr {$xend - 0.5}] [expr {[lindex $yvss 1] - 0.6}]

# ---- CB-base decoupling: VC out at both ends to a stack up to TopMetal1 and the cap's top plate; each
# cap's bottom plate (Metal5) down a stack to its damping rppd RDD, whose other end is VSS -----------------
set v26 [gen via metalbot metal2 metaltop metal6 nxcuts 2 nycuts 2]
set v25 [gen via metalbot metal2 metaltop metal5 nxcuts 2 nycuts 2]
set cc  [gen cap_cmim w 15 l 15]
set rdl 2.8                                    ;# RDD0/1: w 20, l 2.8 (~44 Ohm, the schematic's)
set rdd [gen rppd w 20 l $rdl bar 0]
set rcd [gen rppd w 2 l 0.5 bar 0]
set ycb [expr {$ycc - 8.1}]                    ;# caps' lower edge
set ytab [expr {$ycb - 1.0}]                   ;# the stack under each cap's bottom plate
set yrd [expr {$ycb - 2.3 - (1.17 + $rdl/2)}]  ;# RDD's centre (its ring 1.17 + l/2 above it)
foreach s {-1 1} name {0 1} {
    set xv [expr {$s*$xvc}]
    set xc [expr {$s*$xcc}]
    rect via1   [expr {$s*($xlast + 1.2)}] [lindex $yvc 0] [expr {$s*$xvce}] [lindex $yvc 1]
    rect metal2 [expr {$s*($xlast + 1.2)}] [lindex $yvc 0] [expr {$xv}] [lindex $yvc 1]
    place $v26 VS$name $xv $ycc
    place $cc CCD$name $xc $ycc [expr {$s < 0 ? "" : "h"}]
    rect metal6 $xv [expr {$ycc - 1.05}] [expr {$xc - $s*6.0}] [expr {$ycc + 1.05}]
    # bottom plate: a Metal5 tab under the cap, a stack down to Metal2, down to RDD's upper end (R1)
    rect metal5 [expr {$xc - 0.8}] [expr {$ytab - 0.8}] [expr {$xc + 0.8}] [expr {$ycb + 0.5}]
    place $v25 VD$name $xc $ytab
    place $rdd RDD$name $xc $yrd
    rect metal2 [expr {$xc - 0.4}] [expr {$yrd + 0.1 + $rdl/2}] [expr {$xc + 0.4}] [expr {$ytab + 0.3}]
    # RDD's lower end (R2) to its ring, the ring down to the VSS bus
    rect metal1 [expr {$xc - 1.0}] [expr {$yrd - 1.07 - $rdl/2}] [expr {$xc + 1.0}] [expr {$yrd - 0.1 - $rdl/2}]
    rect metal1 [expr {$xc - 2.0}] [lindex $yvss 1] [expr {$xc + 2.0}] [expr {$yrd - 0.8 - $rdl/2}]
}
# RCD (VCAS -> VC) above the left stack: its lower end (R2) is VC, its upper end (R1) the VCAS pin
set yrc [expr {$ycc + 4.2}]
place $rcd RCD [expr {-$xvc}] $yrc
rect metal2 [expr {-$xvc - 0.3}] [expr {$ycc + 0.3}] [expr {-$xvc + 0.3}] [expr {$yrc - 0.4}]
set ytop 25.0                                  ;# VCAS pin, above the C tracks
rect metal2 [expr {-$xvc - 0.3}] [expr {$yrc + 0.4}] [expr {-$xvc + 0.3}] $ytop
# RCD's ring to the left VSS strap
rect metal1 [expr {-[lindex $xstrap 1]}] [expr {$yrc - 0.3}] [expr {-$xvc + 1.6}] [expr {$yrc + 0.3}]

# ---- ports, on metal in the top cell, in the schematic's order; each bus fed at its own centre ----------
set wvss 20.0                                  ;# the VSS pin: where the stage's ground return (a 20 um strap) lands
set wpin 3.0                                   ;# pin width, at the bus's centre
# the B and C pins on each track at the middle of its half, as wide as its narrower segment at the pin
foreach K {b c} {
    set wp [bw $K [expr {min([nbeyond p [expr {-$xpm - 0.1}]], [nbeyond p [expr {-$xpm + 0.1}]])}] $LA]
    set y1 [expr {$bus($K,yA) - $wp/2}]
    set y2p [expr {$bus($K,yA) + $wp/2}]
    foreach s {p n} {
        pin [string toupper $K$s] $LA [expr {$xpin($s) - $wpin/2}] $y1 [expr {$xpin($s) + $wpin/2}] $y2p
    }
}
pin VCAS metal2 [expr {-$xvc - 0.3}] [expr {$ytop - 0.6}] [expr {-$xvc + 0.3}] $ytop
pin VSS  metal1 [expr {-$wvss/2}] [lindex $yvss 0] [expr {$wvss/2}] [lindex $yvss 1]

# ---- the per-net table: every DC path's current at slow_hot, the width or cuts it needs, its R ---------
set ib [expr {$i_base}]
set ie [expr {$idev + $ib}]
set h2 [expr {[lindex $ye 1] - [lindex $ye 0]}]
# E: each emitter pad to its pair's axis, the tail drop, its Via1 array, Metal1 into the unit
set rE1 [row E "pad to the pair's axis (each device)" $ie $EL $h2 [expr {$p/2 - $hw}]]
set rE2 [row E "tail drop, strap to Via1 array (each pair)" [expr {2*$ie}] metal2 $wt \
    [expr {[lindex $ye 0] - [lindex $ytv 1]}]]
set rE3 [viarow E "tail Via1 array (each pair)" [expr {2*$ie}] via1 $wtv [expr {[lindex $ytv 1] - [lindex $ytv 0]}]]
set rE4 [row E "Metal1 into the unit's upper end (each pair)" [expr {2*$ie}] metal1 $wtm \
    [expr {[lindex $ytv 0] - ($yrt + 1.41)}]]
set rV1 [row VSS "unit's lower end to the ring (each pair)" [expr {2*$ie}] metal1 3.96 [expr {2.095 - 1.41}]]
# the VSS bus, tap by tap from the outermost to the edge of the pin (20 um wide about x = 0, where the ground
# return lands); each segment carries the pairs beyond it; taps under the pin carry nothing along the bus
set taps {}
for {set i 0} {$i < $npair} {incr i} {
    if {[axis $i] < -$wvss/2 - 1e-6} { lappend taps [expr {-[axis $i] - $wvss/2}] }
}
set taps [lsort -real -decreasing $taps]
set hv [expr {[lindex $yvss 1] - [lindex $yvss 0] - 0.3}]
set rV2 0.0
for {set t 0} {$t < [llength $taps]} {incr t} {
    set x1 [lindex $taps $t]
    set x2 [expr {$t + 1 < [llength $taps] ? [lindex $taps [expr {$t + 1}]] : 0.0}]
    set r [row VSS [format "bus, tap %.1f to %.1f um from the pin's edge" $x1 $x2] [expr {2*($t + 1)*$ie}] \
        {metal1 metal2} $hv [expr {$x1 - $x2}]]
    set rV2 [expr {$rV2 + 2*($t + 1)*$r}]
}
# per device (the outermost pair): a pair's shared segments count twice, the bus's by the devices it carries
set rdev [expr {$rE1 + 2*($rE2 + $rE3 + $rE4 + $rV1) + $rV2}]
set rdeg [expr {2.0 * $r_unit}]
set TFAC 1.23      ;# the metals' R at 85 C over 27 C (r_unit is already the slow_hot value)
puts [format "emitter and tail straps, per device of the outermost pair (emitter pad to the VSS pin): %.2f Ohm at 27 C, %.2f Ohm at 85 C = %.2f%% of its degeneration %.1f Ohm (2 x R_unit, slow_hot)" \
    $rdev [expr {$TFAC*$rdev}] [expr {100.0*$TFAC*$rdev/$rdeg}] $rdeg]
if {$TFAC * $rdev > 0.01 * $rdeg} { error "emitter and tail straps over 1% of the degeneration" }
# X: Q1 collector to Q2 emitter
row X "Q1 collector Metal1 to the Via1 array" $idev metal1 [expr {2*$hxm}] [expr {[lindex $yxv 0] - 1.25}]
viarow X "Via1 array" $idev via1 [expr {2*$hxm}] [expr {[lindex $yxv 1] - [lindex $yxv 0]}]
row X "Metal2 up to Q2's pad" $idev metal2 [expr {2*$hwx}] [expr {$y2 - 0.785 - [lindex $yxv 1]}]
# C and B: per device its Metal1 stub and via stack into the track; the P track piece by piece (the N one is its
# mirror image)
proc piecerow {net pc i} {
    lassign $pc o layer a b c w n
    set what [format "bus, x %.1f to %.1f um (P; N mirrored)" $a $b]
    if {$n > 0} { row $net $what [expr {$n * $i}] $layer $w [expr {abs($b - $a)}] }
}
foreach K {c b} net {CP/CN BP/BN} {
    set i $bus($K,i)
    lassign $bus($K,stk) s0 s1
    set lm1($K) [expr {$K eq "b" ? -1.26 - $s1 : $s0 - ($y2 + 1.25)}]
    row $net "Metal1 stub, strip to the via stack (each device)" $i metal1 [expr {2*$bus($K,hs)}] $lm1($K)
    viarow $net "Via1, Via2, Via3, Via4 each (each device)" $i via1 [expr {2*$bus($K,hv)}] [expr {$s1 - $s0}]
    tvrow $net "TopVia1 (each device)" $i via5 [expr {2*$bus($K,h5)}] [expr {2*$bus($K,h5)}]
    if {$LA eq "metal7"} { tvrow $net "TopVia2 into the track (each device)" $i via6 [expr {2*$bus($K,ht)}] [expr {2*$bus($K,ht)}] }
    foreach pc $PCS($K,p) { piecerow $net $pc $i }
}
# VC: base currents only
row VC "bus (Metal1), centre to each end" [expr {$npair*$ib}] metal1 [expr {[lindex $yvc 1] - [lindex $yvc 0]}] $xvce
row VC "Metal2 out to the stack" [expr {$npair*$ib}] metal2 1.0 [expr {$xvc - $xlast - 1.2}]

puts "per-net table of $cell: the stage current at slow_hot $i_stage mA, one device [format %.4f $idev] mA,\
its base [format %.4f $ib] mA; +20% for the limits"
puts "| net | path | I slow_hot (mA) | I +20% (mA) | layer | width (um) | needed (um) | squares | cuts | needed | R (Ohm, 27 C) |"
puts "|---|---|---|---|---|---|---|---|---|---|---|"
foreach r $TABLE {
    lassign $r net path i id lay w need sq n nn res
    puts [format "| %s | %s | %.3f | %.3f | %s | %s | %s | %s | %s | %s | %s |" $net $path $i $id $lay $w $need $sq $n $nn $res]
}

# ---- each column's side, left to right, for layout/lib/add_straps.py (`column k p|n`) ----------------------
for {set k 0} {$k < $ncol} {incr k} { puts "column $k [cside $k]" }

# ---- the straps as series elements for a hand run (layout/lib/add_straps.py): one line per device terminal or
# shared segment, R at 27 C from the rows above, L at 0.85 pH/um of its length ----------------------------
set LPU 0.85e-12
proc strap {what k r len} {
    global LPU
    puts [format "strap %s %d %.4f %.4e" $what $k $r [expr {$len * $LPU}]]
}
# B and C: a device's Metal1 stub, via stack (Via1-4, TopVia1, TopVia2) and its side's track between the pin and
# the device, each piece counted by the devices that it carries (the device's equivalent series R: the drop it
# sees at its own current)
proc busr {K s x} {
    global PCS RSQ xpin
    set lo [expr {min($x, $xpin($s))}]
    set hi [expr {max($x, $xpin($s))}]
    set r 0.0
    set len 0.0
    foreach pc $PCS($K,$s) {
        lassign $pc o layer a b c w n
        set ov [expr {min(max($a, $b), $hi) - max(min($a, $b), $lo)}]
        if {$ov <= 0} continue
        set r [expr {$r + $n * $RSQ($layer) * $ov / $w}]
        # the length for L counted as R is: a segment that carries n devices' current drops n times a device's
        set len [expr {$len + $n * $ov}]
    }
    return [list $r $len]
}
# k: the column, left to right (P: 0 .. ncol/2 - 1, N: the rest); pair i = k / 2
for {set k 0} {$k < $ncol} {incr k} {
    set x [colx $k]
    set s [cside $k]
    foreach K {b c} what {base coll} {
        lassign $bus($K,stk) s0 s1
        set t2 [expr {2*$bus($K,ht)}]
        set rv [expr {4 * $RCUT / [cuts [expr {2*$bus($K,hv)}] [expr {$s1 - $s0}]] \
            + $RTV(via5) / [tvcuts via5 [expr {2*$bus($K,h5)}] [expr {2*$bus($K,h5)}]] + ($LA eq "metal7" ? $RTV(via6) / [tvcuts via6 $t2 $t2] : 0.0)}]
        lassign [busr $K $s $x] rb lb
        strap $what $k [expr {$RSQ(metal1) * $lm1($K) / (2*$bus($K,hs)) + $rv + $rb}] [expr {$lm1($K) + $lb}]
    }
    strap emit $k $rE1 [expr {$p/2 - $hw}]
    strap xj   $k [expr {$RSQ(metal1) * ([lindex $yxv 0] - 1.25) / (2*$hxm) + $RCUT / [cuts [expr {2*$hxm}] \
        [expr {[lindex $yxv 1] - [lindex $yxv 0]}]] + $RSQ(metal2) * ($y2 - 0.785 - [lindex $yxv 1]) / (2*$hwx)}] \
        [expr {$y2 - 0.785 - 1.25}]
}
for {set i 0} {$i < $npair} {incr i} {
    strap tail $i [expr {$rE2 + $rE3 + $rE4 + $rV1}] [expr {[lindex $ye 0] - ($yrt + 1.41) + 0.7}]
}
# the emitter strap between neighbouring pairs' axes (i - 1 to i), at the strap's own R a um: the differential
# emitter current crosses x = 0 on these links
for {set i 1} {$i < $npair} {incr i} {
    set len [expr {abs([axis $i] - [axis [expr {$i - 1}]])}]
    strap link $i [expr {$rE1 * $len / ($p/2 - $hw)}] $len
}
# VC, the cascode bases: the differential base current of the Q2 row crosses x = 0 on the VC bus, as the emitter
# current does on the emitter strap, and the decoupling hangs from the bus's two ends. Per column k its two Metal1
# legs (0.175 um, in parallel) down to the bus; per k >= 1 the bus (Metal1, 0.6 um) from column k - 1 to k; per
# end s (0 left, 1 right) the bus on to the Via1 array and the Metal2 out to the stack (vcend), the stack (Via2-4
# and TopVia1, 2 x 2 cuts a level as the generator is asked) and the TopMetal1 strap to the cap's centre
# (vccap), the cap's bottom-plate stack down to RDD (Via2-4, 2 x 2; vcdamp). Via L not counted, as above.
set lleg [expr {$y2 - 1.1 - [lindex $yvc 1]}]
set wvcb [expr {[lindex $yvc 1] - [lindex $yvc 0]}]
for {set k 0} {$k < $ncol} {incr k} {
    strap vcleg $k [expr {$RSQ(metal1) * $lleg / 0.175 / 2}] $lleg
}
for {set k 1} {$k < $ncol} {incr k} {
    strap vcbus $k [expr {$RSQ(metal1) * $p / $wvcb}] $p
}
set rvce [expr {$RSQ(metal1) * 1.2 / $wvcb + $RCUT / [cuts [expr {$xvce - $xlast - 1.2}] $wvcb] \
    + $RSQ(metal2) * ($xvc - $xvce) / $wvcb}]
set rvcc [expr {3 * $RCUT / 4 + $RTV(via5) / 4 + $RSQ(metal6) * ($xcc - $xvc) / 2.1}]
foreach s {0 1} {
    strap vcend $s $rvce [expr {$xvc - $xlast}]
    strap vccap $s $rvcc [expr {$xcc - $xvc}]
    strap vcdamp $s [expr {3 * $RCUT / 4}] 0.0
}
# The x-directed straps that carry the differential emitter and cascode-base currents across x = 0, as bars for
# layout/lib/add_straps.py --mutual (partial self and mutual inductance instead of the flat 0.85 pH/um):
# `geom what k x_from x_to y z w t` (um; x_from at the end that add_straps.py's inductor starts from, z the
# bar's centre height over the substrate and t its thickness from the kit's stack, sg13g2_typ.itf: Metal1 centre
# 1.29 and 0.42 thick, Metal2-5 2.42 to 7.47 as one bar, Metal2 centre 2.67, TopMetal1 centre 9.81 and 2.0)
proc geom {what k x1 x2 y z w t} {
    puts [format "geom %s %d %.3f %.3f %.3f %.3f %.3f %.3f" $what $k $x1 $x2 $y $z $w $t]
}
set yem [expr {([lindex $ye 0] + [lindex $ye 1]) / 2.0}]
set wem [expr {[lindex $ye 1] - [lindex $ye 0]}]
set yvm [expr {([lindex $yvc 0] + [lindex $yvc 1]) / 2.0}]
for {set k 0} {$k < $ncol} {incr k} {
    set x [colx $k]
    set xa [axis [expr {$k / 2}]]
    set sg [expr {$xa > $x ? 1 : -1}]
    geom emit $k [expr {$x + $sg*$hw}] $xa $yem 4.945 $wem 5.05
}
for {set i 1} {$i < $npair} {incr i} {
    geom link $i [axis [expr {$i - 1}]] [axis $i] $yem 4.945 $wem 5.05
}
for {set k 1} {$k < $ncol} {incr k} {
    geom vcbus $k [colx [expr {$k - 1}]] [colx $k] $yvm 1.29 $wvcb 0.42
}
foreach s {0 1} sg {-1 1} {
    geom vcend $s [expr {$sg*$xlast}] [expr {$sg*$xvc}] $yvm 2.67 $wvcb 0.49
    geom vccap $s [expr {$sg*$xvc}] [expr {$sg*$xcc}] $yvm 9.81 2.1 2.0
}
# the VSS bus: each tap to the pin, by segments (k: the tap's pair); a tap at x = 0 sits on the pin
for {set i 0} {$i < $npair} {incr i} {
    set xa [expr {max(0.0, abs([axis $i]) - $wvss/2)}]
    set r 0.0
    foreach xt $taps {
        if {$xt > $xa + 1e-6} continue
        set nxt 0.0
        foreach t2 $taps { if {$t2 < $xt - 1e-6} { set nxt $t2; break } }
        set nb 0
        foreach t3 $taps { if {$t3 >= $xt - 1e-6} { incr nb } }
        set r [expr {$r + $nb * ($xt - $nxt) / $hv / (1.0/$RSQ(metal1) + 1.0/$RSQ(metal2))}]
    }
    strap vss $i $r $xa
}

select top cell
gds write $out
# Magic writes rppd without EXTBlock (111/0): add it with KLayout (a GDS without it is removed, so that make stops)
if {[catch {exec $::env(PYTHON_EXE) $here/rppd_extblock.py $out >@ stdout 2>@ stderr} msg]} {
    puts stderr "EXTBlock step failed: $msg"
    file delete $out
}
quit -noprompt
