# lna_stage1: the drawn core of stage 1, one differential npn13G2 cascode (Magic Tcl, run by `make layout`
# from build/layout; writes build/layout/lna_stage1.gds).
#
# Floor plan (um, the centre line is x = 0; P side at x < 0, N side its mirror image at x > 0):
#   top      VCAS pin; RDD0 | RDD1 (damping of the decoupling, mirrored)
#            CCD0 | CCD1 (cap_cmim 15 x 15, mirrored), RCD on the centre line between them
#   y = 15   CP bus | CN bus (Metal1)
#   y = 10   Q2p3 Q2p2 Q2p1 Q2p0 | Q2n0 Q2n1 Q2n2 Q2n3   (common base, each right above its Q1)
#   y = 4..6 XP bus | XN bus (Metal2), VC bus (Metal1, both sides)
#   y = 0    Q1p3 Q1p2 Q1p1 Q1p0 | Q1n0 Q1n1 Q1n2 Q1n3   (common emitter), emitter bus (Metal2) through all
#   y = -5   BP bus | BN bus (Metal1)
#   y = -9   RT0 RT1 | RT2 RT3 (the tail, split two and two about the centre line); VSS bus below
# Devices exactly as the schematic: 16 npn13G2 (Nx=1, separate instances), 4 + 1 + 2 rppd, 2 cap_cmim.
# The npn13G2 cell is the kit's own (sg13g2_pr.gds, read-only); rppd, cap_cmim and via stacks are the kit's
# Magic generators. The estimated wire loads of the schematic (CWE, CWXP, CWXN) are not drawn: extraction
# gives those capacitances.

set here [file dirname [file normalize [info script]]]
set out  [file normalize [pwd]/lna_stage1.gds]

gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load lna_stage1 -silent
snap internal

# ---- helpers ---------------------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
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
    if {$orient eq ""} {
        getcell $def child 0 0 parent ${x}um ${y}um
    } else {
        getcell $def $orient child 0 0 parent ${x}um ${y}um
    }
    identify $name
}
proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# ---- geometry --------------------------------------------------------------------------------------
# npn13G2 cell (its own origin at the emitter's centre): base Metal1 strip y -1.26..-1.02, collector Metal1
# strip y 1.01..1.25, emitter Metal2 pad x +-0.925, y -0.785..0.77; pSD of the substrate ring x +-3.35.
set dx  7.2     ;# column pitch: the substrate rings 0.5 um apart
set x0  6.0     ;# innermost column: a 5.3 um channel on the centre line for the E and VC wires
set y1  0.0     ;# Q1 row (common emitter)
set y2  10.0    ;# Q2 row (common base): room between the rows for the XP, XN and VC buses
set xo  [expr {$x0 + 3*$dx}]   ;# outermost column

# ---- the 16 transistors: Q2 right above its Q1 (XP joint short); N side the mirror image of P -------
set npn npn13G2
for {set i 0} {$i < 4} {incr i} {
    set xc [expr {$x0 + $i*$dx}]
    place $npn Q1p$i [expr {-$xc}] $y1 h
    place $npn Q2p$i [expr {-$xc}] $y2 h
    place $npn Q1n$i $xc $y1
    place $npn Q2n$i $xc $y2
}

# ---- per column wiring (same on both sides, so the two halves are mirror images) --------------------
foreach s {-1 1} {
    for {set i 0} {$i < 4} {incr i} {
        set xc [expr {$s*($x0 + $i*$dx)}]
        # Q1 base down to the BP/BN bus
        rect metal1 [expr {$xc-0.5}] -5.2 [expr {$xc+0.5}] -1.02
        # Q1 collector up, via to Metal2, and Metal2 up to the Q2 emitter pad: the XP/XN joint
        rect metal1 [expr {$xc-0.6}] 1.01 [expr {$xc+0.6}] 2.6
        rect via1   [expr {$xc-0.3}] 1.9  [expr {$xc+0.3}] 2.5
        rect metal2 [expr {$xc-0.4}] 1.8  [expr {$xc+0.4}] [expr {$y2-0.3}]
        # Q2 base down to the VC bus
        rect metal1 [expr {$xc-0.5}] 5.6  [expr {$xc+0.5}] [expr {$y2-1.02}]
        # Q2 collector up to the CP/CN bus
        rect metal1 [expr {$xc-0.5}] [expr {$y2+1.01}] [expr {$xc+0.5}] 15.2
    }
}
# side buses: BP/BN (Metal1), XP/XN (Metal2), CP/CN (Metal1), each from the outer to the inner column
set xa [expr {$xo + 0.5}]
set xb [expr {$x0 - 0.5}]
rect metal1 [expr {-$xa}] -5.2 [expr {-$xb}] -4.2 ;# BP
rect metal1 $xb           -5.2 $xa           -4.2 ;# BN
rect metal2 [expr {-$xa}]  4.2 [expr {-$xb+0.1}] 4.8 ;# XP
rect metal2 [expr {$xb-0.1}] 4.2 $xa          4.8 ;# XN
rect metal1 [expr {-$xa}] 14.2 [expr {-$xb}] 15.2 ;# CP
rect metal1 $xb           14.2 $xa           15.2 ;# CN
# VC bus (Metal1), one piece under all eight Q2 bases
rect metal1 [expr {-$xa-0.3}] 5.6 [expr {$xa+0.3}] 6.2
# emitter bus (Metal2) through all eight Q1 emitter pads; the tail joins it at one point, x = 0
rect metal2 [expr {-$xo-0.925}] -0.4 [expr {$xo+0.925}] 0.4

# ---- tail: RT0 RT1 | RT2 RT3, two on each side of the centre line ----------------------------------
# rppd cell (origin at its centre): R1 (top) Metal1+Metal2 y 1.08..1.45; R2 (bottom) y -1.45..-1.08;
# guard ring (substrate, VSS) Metal1 x +-2.64, y +-2.095. Mirrored pairs about x = 0.
set rt [gen rppd w 4 l 2.045 bar 0]
set yr -8.6
set xr {-9.6 -3.2 3.2 9.6}
for {set i 0} {$i < 4} {incr i} {
    set x [lindex $xr $i]
    place $rt RT$i $x $yr
    # R2 (bottom) to the guard ring: VSS
    rect metal1 [expr {$x-1.0}] [expr {$yr-1.935}] [expr {$x+1.0}] [expr {$yr-1.12}]
}
# E: the R1 ends joined by one Metal2 bar, met by the emitter bus's one drop on the centre line
rect metal2 -11.53 [expr {$yr+1.08}] 11.53 [expr {$yr+1.45}]
rect metal2 -0.5   [expr {$yr+1.08}] 0.5   0.4
# VSS bus under the tail (it joins the guard rings), and up both outer edges to the decoupling's rppd
set xv 33.0
rect metal1 [expr {-$xv}] [expr {$yr-2.9}] $xv [expr {$yr-1.935}]

# ---- VC to the cascode bases' decoupling, on the centre line -----------------------------------------
# VC: via from the VC bus up to Metal2, up the centre channel to a via stack to TopMetal1 (the MIM top
# plates) and on to RCD's lower end.
set v26 [gen via metalbot metal2 metaltop metal6 nxcuts 2 nycuts 2]
set v25 [gen via metalbot metal2 metaltop metal5 nxcuts 2 nycuts 2]
rect via1   -0.3 5.6 0.3 6.2
set ys 17.0
rect metal2 -0.5 5.6 0.5 [expr {$ys+1.0}]
place $v26 VS0 0 $ys
# RCD (w 2, l 0.5): R2 (bottom, Metal2 y -0.675..-0.305) is VC, R1 (top) is VCAS
set rcd [gen rppd w 2 l 0.5 bar 0]
set yrc 19.6
place $rcd RCD 0 $yrc
rect metal2 -0.5 [expr {$ys+0.5}] 0.5 [expr {$yrc-0.305}]

# CCD0 | CCD1: cap_cmim 15 x 15 (origin at its centre; TopMetal1 top plate +-7.3 is VC, Metal5 bottom
# plate +-8.1 is VCD), mirrored about the centre line
set cc [gen cap_cmim w 15 l 15]
set xcc 12.0
set yc  25.2
place $cc CCD0 [expr {-$xcc}] $yc
place $cc CCD1 $xcc $yc h
# TopMetal1: from the VC stack up the centre line and across to both top plates
rect metal6 -1.05 [expr {$ys-1.05}] 1.05 [expr {$yc+1.0}]
rect metal6 [expr {-$xcc+7.0}] [expr {$yc-1.0}] [expr {$xcc-7.0}] [expr {$yc+1.0}]

# RDD0 | RDD1 (w 20, l 1.4: ~22 Ohm, the damping the refitted networks need) above the caps; R2 (bottom) is VCD,
# R1 (top) goes to the guard ring (VSS). dl: how far each end sits beyond where an l 0.7 body put it.
set rdl 1.4
set dl [expr {($rdl - 0.7) / 2.0}]
set rdd [gen rppd w 20 l $rdl bar 0]
set yrd [expr {$yc + 8.1 + 2.2 + $dl}]
foreach s {-1 1} name {0 1} {
    set x [expr {$s*$xcc}]
    place $rdd RDD$name $x $yrd
    rect metal1 [expr {$x-1.0}] [expr {$yrd+0.735+$dl}] [expr {$x+1.0}] [expr {$yrd+1.26+$dl}]
    # VCD: a Metal5 tab off the bottom plate's outer side, a stack down to Metal2, up to R2
    set xt [expr {$s*($xcc+9.8)}]
    rect metal5 [expr {$xt-0.8}] [expr {$yc-0.8}] [expr {$xt+0.8}] [expr {$yc+0.8}]
    rect metal5 [expr {min($xt, $s*($xcc+7.9))}] [expr {$yc-0.8}] [expr {max($xt, $s*($xcc+7.9))}] [expr {$yc+0.8}]
    place $v25 VD$name $xt $yc
    rect metal2 [expr {$xt-0.4}] [expr {$yc-0.3}] [expr {$xt+0.4}] [expr {$yrd-0.405-$dl}]
    # VSS: the guard ring out to the outer edge's VSS line
    rect metal1 [expr {min($s*$xv, $s*($xcc+10.48))}] [expr {$yrd-0.3}] \
                [expr {max($s*$xv, $s*($xcc+10.48))}] [expr {$yrd+0.3}]
}
# VSS lines up both outer edges (Metal1, outside every bus)
rect metal1 [expr {-$xv}] [expr {$yr-2.9}] [expr {-$xv+1.0}] [expr {$yrd+0.3}]
rect metal1 [expr {$xv-1.0}] [expr {$yr-2.9}] $xv [expr {$yrd+0.3}]
# VCAS: RCD's R1 up the centre line (between RDD0 and RDD1) to the top edge
set ytop [expr {$yrd + 2.2 + $dl}]
rect metal2 -0.3 [expr {$yrc+0.305}] 0.3 $ytop

# ---- ports, on metal in the top cell, in the schematic's order --------------------------------------
pin BP   metal1 [expr {-$xo-0.5}] -5.2 [expr {-$xo+0.5}] -4.2
pin BN   metal1 [expr {$xo-0.5}]  -5.2 [expr {$xo+0.5}]  -4.2
pin CP   metal1 [expr {-$xo-0.5}] 14.2 [expr {-$xo+0.5}] 15.2
pin CN   metal1 [expr {$xo-0.5}]  14.2 [expr {$xo+0.5}]  15.2
pin VCAS metal2 -0.3 [expr {$ytop-0.6}] 0.3 $ytop
pin VSS  metal1 -1.0 [expr {$yr-2.9}] 1.0 [expr {$yr-1.935}]

select top cell
gds write $out
# Magic writes rppd without EXTBlock (111/0): add it with KLayout
# (a GDS without it is removed, so that make stops)
if {[catch {exec $::env(PYTHON_EXE) $here/lna_stage1_extblock.py $out >@ stdout 2>@ stderr} msg]} {
    puts stderr "EXTBlock step failed: $msg"
    file delete $out
}
quit -noprompt
