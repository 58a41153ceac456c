# bias_dac1: the drawn core of stage 1's bias DAC (Magic Tcl, run by `make layout` from build/layout).
# Writes build/layout/bias_dac1.gds. Devices exactly as the schematic: 285 lv sink fingers (W 1u L 2u) drawn as
# separate single-finger units in one array, the hv cascode+switches as multi-finger rows, the enable logic and
# the six 8 x 8 um input MIM caps. Placement by arithmetic; straight wires on Metal1-3 (Metal4-5 and TopMetal1
# only where the MIM caps and the one crossing of EN need them). Lengths in um.

proc um {v} { return [format %.3fum $v] }
proc R {layer x1 y1 x2 y2} { box [um $x1] [um $y1] [um $x2] [um $y2]; paint $layer }
# one generated device cell (vias off: the script draws every via itself); returns the cell's name
proc mkdev {gen args} {
    box 0 0 0 0
    magic::gencell sg13g2::$gen tmpdev {*}$args
    set c [instance list celldef tmpdev]
    select cell tmpdev; delete; select clear
    return $c
}
proc place {cell x y} { box 0 0 0 0; getcell $cell child 0 0 parent [um $x] [um $y]; select clear }
# via stacks: via1 (M1-M2), via2 (M2-M3), via3 (M3-M4), via4 (M4-M5), each cut region 0.2 um with 0.05 um
# end caps on the metals (pads of 0.3 x 0.5 keep Metal2-4's minimum area)
proc v1 {x y} { R via1 [expr $x-0.1] [expr $y-0.1] [expr $x+0.1] [expr $y+0.1] }
proc v2 {x y} { R via2 [expr $x-0.1] [expr $y-0.1] [expr $x+0.1] [expr $y+0.1] }
proc v3 {x y} { R via3 [expr $x-0.1] [expr $y-0.1] [expr $x+0.1] [expr $y+0.1] }
proc v4 {x y} { R via4 [expr $x-0.1] [expr $y-0.1] [expr $x+0.1] [expr $y+0.1] }
proc pad {layer x y} { R $layer [expr $x-0.15] [expr $y-0.25] [expr $x+0.15] [expr $y+0.25] }
proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]; label $name c $layer; port make
}

load bias_dac1
box 0 0 0 0

# ---------------------------------------------------------------------------------------------------------
# Devices from the kit's Magic generators
set ULV  [mkdev sg13_lv_nmos w 1 l 2 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set MPDc [mkdev sg13_lv_nmos w 2 l 0.13 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set MINc [mkdev sg13_lv_nmos w 0.5 l 0.13 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set MIPc [mkdev sg13_lv_pmos w 1 l 0.13 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set CAPc [mkdev cap_cmim w 8 l 8 guard 0]

# ---------------------------------------------------------------------------------------------------------
# 1. The lv sink array: 15 x 19 active units (285 = ref 20, half 2, D0 4, D1 8, D2 16, D3 32, D4 64, base 139),
#    one unit per finger so every finger sees the same surroundings, ringed by shorted dummies (gate, drain and
#    source on VSS): a dummy row below and above, a dummy column at each row's ends.
#    Common centroid: every bit is placed in pairs mirrored through the array's centre (point symmetry), so each
#    bit's centroid is the centre; the reference diode takes the 10 pairs nearest the centre, the base (odd) the
#    centre unit itself, and the other pairs are dealt outward to the bits in proportion to their sizes so that
#    each bit spans every radius (gradients cancel to first order, and the ratios see the same spread).
set NR 15; set NC 19
set PX 3.0; set PY 4.0           ;# unit pitch: 0.32 um of field between unit diffusions; 8 Metal3 tracks a row
set X0 1.5                        ;# centre of column 0 (the left dummy column)
set nets {IBIAS SH S0 S1 S2 S3 S4 SBASE}   ;# Metal3 track k of each active row carries net k
set want {REF 10 H 1 B0 2 B1 4 B2 8 B3 16 B4 32 BASE 69}   ;# pairs of units
set trackof {REF 0 H 1 B0 2 B1 3 B2 4 B3 5 B4 6 BASE 7}
set ci [expr ($NR-1)/2]; set cj [expr ($NC-1)/2]
set pairs {}
for {set i 0} {$i < $NR} {incr i} {
    for {set j 0} {$j < $NC} {incr j} {
        set k [expr $i*$NC+$j]; set kp [expr ($NR-1-$i)*$NC+($NC-1-$j)]
        if {$k >= $kp} continue
        set di [expr ($i-$ci)*$PY]; set dj [expr ($j-$cj)*$PX]
        lappend pairs [list [expr sqrt($di*$di+$dj*$dj)] [expr atan2($di,$dj)] $i $j]
    }
}
set pairs [lsort -real -index 1 $pairs]   ;# lsort is stable: angle breaks ties in distance
set pairs [lsort -real -index 0 $pairs]
array set bit {}
set bit($ci,$cj) BASE
set n 0
foreach p [lrange $pairs 0 9] { lassign $p d a i j; set bit($i,$j) REF; set bit([expr $NR-1-$i],[expr $NC-1-$j]) REF }
set rest [lrange $pairs 10 end]; set tot [llength $rest]
foreach b {H B0 B1 B2 B3 B4 BASE} { set got($b) 0 }
foreach p $rest {
    lassign $p d a i j; incr n
    # largest deficit against the bit's share of the pairs dealt so far
    set best ""; set bd -1e9
    foreach b {H B0 B1 B2 B3 B4 BASE} {
        set def [expr [dict get $want $b]*double($n)/$tot - $got($b)]
        if {$got($b) < [dict get $want $b] && $def > $bd} { set bd $def; set best $b }
    }
    incr got($best)
    set bit($i,$j) $best; set bit([expr $NR-1-$i],[expr $NC-1-$j]) $best
}

# Buses on Metal2 beside the array (the row tracks end on them): left SBASE S4 S3 S2, right IBIAS SH S0 S1,
# innermost first; the VSS straps (Metal1) outside them.
array set busx {SBASE -1.0 S4 -1.6 S3 -2.2 S2 -2.8 IBIAS 64.0 SH 64.6 S0 65.2 S1 65.8}
set XL -4.0; set XR 67.4           ;# outer edges of the VSS straps

for {set r 0} {$r <= $NR+2} {incr r} {
    set y0 [expr $r*$PY]
    # substrate tie and VSS rail under every row (and one on top of the array)
    R ptap $XL $y0 $XR [expr $y0+0.3]; R ptapc [expr $XL+0.07] [expr $y0+0.07] [expr $XR-0.07] [expr $y0+0.23]
    R metal1 $XL $y0 $XR [expr $y0+0.3]
    if {$r > $NR+1} break
    set yc [expr $y0+1.3]          ;# unit centre: diffusion 0.4 um above the rail's tap
    set active [expr {$r >= 1 && $r <= $NR}]
    for {set c 0} {$c <= $NC+1} {incr c} {
        set xc [expr $X0+$c*$PX]
        place $ULV $xc $yc
        # source (right contact) down to the rail
        R metal1 [expr $xc+1.06] [expr $y0+0.3] [expr $xc+1.32] [expr $yc-0.5]
        if {!$active || $c == 0 || $c == $NC+1} {
            # dummy: drain down to the rail as well, gate tied to the source
            R metal1 [expr $xc-1.32] [expr $y0+0.3] [expr $xc-1.06] [expr $yc-0.5]
            R metal1 [expr $xc+0.8] [expr $yc+0.2] [expr $xc+1.32] [expr $yc+0.705]
            continue
        }
        # active unit: drain (left contact) via1 -> Metal2 stub -> via2 on its bit's Metal3 track
        set b $bit([expr $r-1],[expr $c-1])
        set t [expr $y0+0.45+0.45*[dict get $trackof $b]]
        set xd [expr $xc-1.19]
        v1 $xd [expr $yc-0.1]
        set lo [expr min($yc-0.25,$t-0.15)]; set hi [expr max($yc+0.05,$t+0.15,$lo+0.7)]  ;# >= 0.154 um2 (M2.d)
        R metal2 [expr $xd-0.11] $lo [expr $xd+0.11] $hi
        v2 $xd $t
    }
    if {$active} {
        # gates: one Metal1 strip along the row over the active units' gate contacts (IBIAS); it leaves over
        # the right dummy on Metal2 to the IBIAS bus
        set xa [expr $X0+$PX-0.98]; set xb [expr $X0+$NC*$PX+0.98]
        R metal1 $xa [expr $yc+0.545] $xb [expr $yc+0.705]
        set xj [expr $xb+0.22]
        R metal1 [expr $xb-0.08] [expr $yc+0.545] [expr $xj+0.15] [expr $yc+0.845]
        v1 $xj [expr $yc+0.695]
        R metal2 [expr $xj-0.15] [expr $yc+0.545] [expr $busx(IBIAS)+0.15] [expr $yc+0.845]
        # the eight Metal3 tracks, each with its via2 on its bus
        for {set k 0} {$k < 8} {incr k} {
            set t [expr $y0+0.45+0.45*$k]
            R metal3 -2.95 [expr $t-0.12] 65.95 [expr $t+0.12]
            v2 $busx([lindex $nets $k]) $t
        }
    }
}
set YTOP [expr ($NR+2)*$PY]        ;# top rail of the array (68)

# ---------------------------------------------------------------------------------------------------------
# 2. The hv cascode+switches above the array, one multi-finger device (W 1u L 0.45u fingers) per bit, the base's
#    139 fingers in two rows (70 + 69). Each row: drains (OUT) down to a Metal1 bus, sources via1 up to a Metal2
#    strip that leaves at the device's outer end on Metal3 to its bus, gates joined on Metal1 over the fingers.
#    Devices that leave to the left start at x 1; the right ones sit where their gate risers meet their caps.
set FP 0.83
set HY0 70.0; set HP 3.0
#          row  name     nf  left edge  side  source net
set hv {
    {1 MCBASEa 70 1.0  L SBASE}
    {2 MCBASEb 69 1.0  L SBASE}
    {3 MC4     64 1.0  L S4}
    {4 MC3     32 1.0  L S3}
    {4 MC1      8 36.0 R S1}
    {5 MC2     16 1.0  L S2}
    {5 MC0      4 46.0 R S0}
    {6 MCH      2 58.6 R SH}
}
array set rowend {}
foreach d $hv {
    lassign $d row name nf xl side net
    set Y [expr $HY0+($row-1)*$HP]; set yc [expr $Y+1.1]
    set wdt [expr $nf*$FP+0.3]; set xc [expr $xl+$wdt/2.0]
    set cell [mkdev sg13_hv_nmos w 1 l 0.45 nf $nf guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
    place $cell $xc $yc
    set hvcell($name) [list $xc $yc $nf]
    set first_s ""; set last_s ""
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr $xc+($i-$nf/2.0)*$FP]
        if {$i % 2 == 0} {
            R metal1 [expr $cx-0.13] $Y [expr $cx+0.13] [expr $yc-0.5]
        } else {
            v1 $cx [expr $yc]
            if {$first_s eq ""} { set first_s $cx }; set last_s $cx
        }
    }
    # source strip, out at the device's outer end to Metal3 and the bus
    if {$side eq "L"} {
        set xv [expr $xl-0.45]
        R metal2 [expr $xv-0.15] [expr $yc-0.15] [expr $last_s+0.15] [expr $yc+0.15]
        v2 $xv $yc
        R metal3 [expr $busx($net)-0.15] [expr $yc-0.12] [expr $xv+0.15] [expr $yc+0.12]
    } else {
        set xv [expr $xl+$wdt+0.45]
        R metal2 [expr $first_s-0.15] [expr $yc-0.15] [expr $xv+0.15] [expr $yc+0.15]
        v2 $xv $yc
        R metal3 [expr $xv-0.15] [expr $yc-0.12] [expr $busx($net)+0.15] [expr $yc+0.12]
    }
    v2 $busx($net) $yc
    # gate strip over the fingers' gate contacts
    set g0 [expr $xc+(0.5-$nf/2.0)*$FP]; set g1 [expr $xc+($nf-0.5-$nf/2.0)*$FP]
    R metal1 [expr $g0-0.205] [expr $yc+0.545] [expr $g1+0.205] [expr $yc+0.705]
    set re [expr $xl+$wdt]
    if {![info exists rowend($row)] || $rowend($row) < $re} { set rowend($row) $re }
}
for {set row 1} {$row <= 6} {incr row} {
    set Y [expr $HY0+($row-1)*$HP]
    R metal1 1.0 $Y $rowend($row) [expr $Y+0.26]           ;# drain bus (OUT)
    R hvptap $XL [expr $Y+2.3] $XR [expr $Y+2.6]           ;# substrate tie and VSS rail of the row
    R hvptapc [expr $XL+0.07] [expr $Y+2.37] [expr $XR-0.07] [expr $Y+2.53]
    R metal1 $XL [expr $Y+2.3] $XR [expr $Y+2.6]
}
# buses: from the array's bottom to the hv row they serve
foreach {net row} {SBASE 2 S4 3 S3 4 S2 5 SH 6 S0 5 S1 4} {
    set x $busx($net)
    R metal2 [expr $x-0.15] 0.0 [expr $x+0.15] [expr $HY0+($row-1)*$HP+1.35]
}
R metal2 [expr $busx(IBIAS)-0.15] 0.0 [expr $busx(IBIAS)+0.15] 66.35
R metal1 $XL 0.0 [expr $XL+0.6] 102.6                       ;# VSS straps
R metal1 [expr $XR-0.6] 0.0 $XR [expr $HY0+5*$HP+2.6]

# risers on Metal3 from each gate strip (and the OUT buses) up to the caps; x chosen inside each device so that
# no riser crosses a source lead (those lie outside the devices), one x each
proc land {x Y} {   ;# Metal1 gate strip -> Metal3, pads widened upward away from the contacts
    R metal1 [expr $x-0.15] [expr $Y+1.645] [expr $x+0.15] [expr $Y+1.945]
    v1 $x [expr $Y+1.795]
    R metal2 [expr $x-0.15] [expr $Y+1.545] [expr $x+0.15] [expr $Y+2.045]
    v2 $x [expr $Y+1.795]
}
set YCAPV 90.9                     ;# the caps' via stacks
#          net  x     rows
set risers {
    {EN   10.0 {1 2}}
    {D4   26.6 {3}}
    {D3   15.6 {4}}
    {D1   37.6 {4}}
    {D2    4.6 {5}}
    {D0   48.6 {5}}
    {H    59.6 {6}}
}
foreach rz $risers {
    lassign $rz net x rows
    foreach row $rows { land $x [expr $HY0+($row-1)*$HP] }
    set ylo [expr $HY0+([lindex $rows 0]-1)*$HP+1.545]
    if {$net eq "EN"} { set yhi 89.75 } else { set yhi [expr $YCAPV+0.25] }
    R metal3 [expr $x-0.15] $ylo [expr $x+0.15] $yhi
    pin $net metal3 $x 89.0
}
# OUT: one riser over every row's drain bus
set xo 32.1
for {set row 1} {$row <= 6} {incr row} {
    set Y [expr $HY0+($row-1)*$HP]
    v1 $xo [expr $Y+0.13]; R metal2 [expr $xo-0.15] [expr $Y-0.12] [expr $xo+0.15] [expr $Y+0.38]; v2 $xo [expr $Y+0.13]
}
R metal3 [expr $xo-0.15] [expr $HY0-0.12] [expr $xo+0.15] 89.0
pin OUT metal3 $xo 88.5

# ---------------------------------------------------------------------------------------------------------
# 3. The six input caps (CIN_D2 D3 D4 D1 D0 H, left to right) above the risers: bottom plates (Metal5) joined
#    along the top and taken down to the VSS strap; each top plate (TopMetal1) by a tab and TopVia1 to a Metal5
#    island, then via4 and via3 down to its riser.
set YC 97.0
foreach {net x} {D2 4.6 D3 15.6 D4 26.6 D1 37.6 D0 48.6 H 59.6} {
    place $CAPc $x $YC
    R metal6 [expr $x-0.82] 90.2 [expr $x+0.82] [expr $YC-3.0]
    R metal5 [expr $x-0.5] [expr $YCAPV-0.5] [expr $x+0.5] [expr $YCAPV+0.5]
    R via5 [expr $x-0.31] [expr $YCAPV-0.31] [expr $x+0.31] [expr $YCAPV+0.31]
    v4 $x $YCAPV; pad metal4 $x $YCAPV; v3 $x $YCAPV
}
R metal5 $XL [expr $YC+4.6] [expr 59.6+4.6] [expr $YC+5.6]
set xs [expr $XL+0.3]; set ys [expr $YC+5.1]
v1 $xs $ys; pad metal2 $xs $ys; v2 $xs $ys; pad metal3 $xs $ys; v3 $xs $ys; pad metal4 $xs $ys; v4 $xs $ys

# ---------------------------------------------------------------------------------------------------------
# 4. Enable logic beside the array's right side, near the IBIAS bus: MPD pulls IBIAS to VSS when EN is low;
#    MIP/MIN make ENB. EN comes over from its riser on Metal4 (the one crossing of the risers).
place $MPDc 70.5 60.0
place $MINc 73.0 60.0
place $MIPc 73.0 63.0
R ptap 69.5 57.8 74.0 58.1; R ptapc 69.57 57.87 73.93 58.03; R metal1 67.4 57.8 74.0 58.1   ;# tie, to VSS strap
R metal1 70.625 58.1 70.885 59.0                     ;# MPD source
R metal1 73.125 58.1 73.385 59.8                     ;# MIN source
# MIP's well and its VDDL tap
R nwell 72.285 62.095 75.5 63.715
# plain n+ well tie (nsd): Magic's ntap type is the kit's ntap1, which brings nBuLay and would make MIP a pnp
R nsd 74.2 62.4 75.2 63.4; R nsc 74.27 62.47 75.13 63.33; R metal1 74.2 62.4 75.2 63.4
R metal1 73.125 62.6 74.2 62.9
pin VDDL metal1 73.8 62.75
# ENB: MIN and MIP drains, to MPD's gate
R metal1 72.2 59.725 72.7 60.085
R metal1 72.2 59.725 72.46 63.335
R metal1 72.2 62.475 72.7 63.335
R metal1 70.37 61.045 72.46 61.205
# EN: both gates up on Metal2, then Metal3/4 to the EN riser
R metal1 72.87 60.295 73.13 60.75; v1 73.0 60.55
R metal1 72.87 63.545 73.13 63.95; v1 73.0 63.8
R metal2 72.85 60.4 73.15 64.55
v2 73.0 64.3; pad metal3 73.0 64.3; v3 73.0 64.3
R metal4 72.85 64.05 73.15 89.75
R metal4 9.85 89.25 73.15 89.75
v3 10.0 89.5
# IBIAS: MPD drain up on Metal2, over on Metal3 to the IBIAS bus
v1 70.245 59.9
R metal2 70.095 59.75 70.395 66.35
v2 70.245 66.1; v2 $busx(IBIAS) 66.1
R metal3 [expr $busx(IBIAS)-0.15] 65.98 70.395 66.22
pin IBIAS metal2 $busx(IBIAS) 30.0
pin VSS metal1 [expr $XL+0.3] 50.0

# ---------------------------------------------------------------------------------------------------------
select top cell
gds write bias_dac1
quit -noprompt
