# replica1: the drawn core of stage 1's bias path (Magic Tcl; run by `make layout` from build/layout).
#
# Devices exactly as cells/replica1.sch (every instance drawn separately, no m=):
#   MP1, MP2   sg13_hv_pmos 16 x 10/0.5 um      (Magic generator, guard ring = bulk tap to VCC)
#   QREF, QREP0..3  npn13G2 Nx=1                  (the kit's cell from sg13g2_pr.gds, read-only)
#   14 small rppd units w 4 l 2.045 um           (RER0..4, RFEED, REREP0a..3b)
#   7 large rppd units w 24 l 11.3 um            (RS0..1, RR0..1, RI0..2)
#   6 cap_cmim 20 x 20 um                        (CVB0..3, CSEN, CREF)
#
# Floor plan, bottom to top (all coordinates in um, placement by arithmetic):
#   caps row | bottom channel (M3 tracks) | large rppd row | top channel | small rppd array | npn row | PMOS pair
# Wiring: M1 VSS buses on the substrate-tap ring, M3 horizontal tracks, M2 vertical stubs (M2 crosses M3 freely),
# M5/TopMetal1 only at the MIM plates.
#
# Matching reasons:
# - Q_ref in the middle of the npn row, two Q_rep on each side (Q_rep beside Q_ref, common centroid about it),
#   same orientation, 7 um pitch: Q_ref's VBE tracks Q_rep's in temperature and gradient.
# - Each Q_rep has its own degeneration pair straight under it (as the core's tail units are under its
#   transistors); Q_ref's chain and R_feed use the same unit in the same two rows: all 14 units one array.
# - R_sense, R_ref and R_iso are one unit in one row, interleaved and symmetric about the centre unit:
#       RI1 RS0 RR0 | RI0 | RR1 RS1 RI2
#   R_sense (RS) and R_ref (RR) share their centroid (the centre slot), and the R_iso units at the row's ends
#   give the four matched units the same neighbours on both sides.
# - MP1 and MP2 side by side, same orientation, one gate strap.

set PDK $::env(PDK_ROOT)/ihp-sg13g2
cellname create replica1
load replica1
snap internal

# ---- helpers -----------------------------------------------------------------------------------------
proc R {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
# a via (or stack of vias) as a square of side s centred on (x, y)
proc V {types x y {s 0.36}} {
    set h [expr {$s / 2.0}]
    foreach t $types { R $t [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
}
# a generated device centred on (x, y): generate at the origin, then move by its own half size
proc place {name gen x y args} {
    box 0um 0um 0um 0um
    magic::gencell $gen $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    move e [format %.3fum $dx]
    move n [format %.3fum $dy]
    select clear
}
proc pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# ---- floor plan -----------------------------------------------------------------------------------------
set CAPY   10.6          ;# centre of the MIM row (plates 21.2 um)
set BRY    37.5          ;# centre of the large rppd row
set BJTY   68.5          ;# emitter centre of the npn row
set AY     [expr {$BJTY - 11.5}]   ;# small rppd array, upper row
set BY     [expr {$BJTY - 15.5}]   ;# small rppd array, lower row
set PMY    [expr {$BJTY + 16.5}]   ;# PMOS pair centre
set COLS   {}                       ;# small-array columns at 7.4 um (npn pSD rings 0.7 um apart); the first five carry the npn row
for {set k 0} {$k < 7} {incr k} { lappend COLS [expr {10.0 + 7.4 * $k}] }
lassign $COLS c0 c1 c2 c3 c4 c5 c6
set BRX    {}
for {set k 0} {$k < 7} {incr k} { lappend BRX [expr {20.0 + 25.4 * $k}] }
set CAPX   {}
for {set k 0} {$k < 6} {incr k} { lappend CAPX [expr {14.6 + 23.0 * $k}] }
set PMX    {18 36}
# small rppd unit: bars (M1+M2) at +-(1.08..1.45) about its centre, 3.96 um long
set SB1 1.08 ; set SB2 1.45 ; set SBX 1.93
# large rppd unit: bars at +-(5.705..6.075), 23.86 um long
set LB1 5.705 ; set LB2 6.075 ; set LBX 11.93

# ---- substrate tap ring (VSS): the bodies of every rppd, npn and MIM sit in it ----------------------------
set RX1 -3.0 ; set RX2 188.0 ; set RY1 -4.0 ; set RY2 [expr {$PMY + 9.5}]
foreach {t d} {psd 0.0 psc 0.2} {
    R $t [expr {$RX1 + $d}] [expr {$RY1 + $d}] [expr {$RX2 - $d}] [expr {$RY1 + 1.0 - $d}]
    R $t [expr {$RX1 + $d}] [expr {$RY2 - 1.0 + $d}] [expr {$RX2 - $d}] [expr {$RY2 - $d}]
    R $t [expr {$RX1 + $d}] [expr {$RY1 + $d}] [expr {$RX1 + 1.0 - $d}] [expr {$RY2 - $d}]
    R $t [expr {$RX2 - 1.0 + $d}] [expr {$RY1 + $d}] [expr {$RX2 - $d}] [expr {$RY2 - $d}]
}
# Metal1 over the whole ring width (the VSS net's wire)
foreach {x1 y1 x2 y2} [list $RX1 $RY1 $RX2 [expr {$RY1 + 1.0}] $RX1 [expr {$RY2 - 1.0}] $RX2 $RY2 \
                            $RX1 $RY1 [expr {$RX1 + 1.0}] $RY2 [expr {$RX2 - 1.0}] $RY1 $RX2 $RY2] { R metal1 $x1 $y1 $x2 $y2 }

# ---- PMOS mirror: MP1 (diode, IDAC) and MP2 (VBG), sources and bulk on VCC -------------------------------
foreach n {MP1 MP2} x $PMX {
    place $n sg13g2::sg13_hv_pmos $x $PMY w 10 l 0.5 nf 16 guard 1 conn_gates 1 viasrc 90 viadrn 90
    for {set i 0} {$i <= 16} {incr i} {
        set sx [expr {$x - 7.04 + 0.88 * $i}]
        if {$i % 2} { V via2 $sx [expr {$PMY + 2.0}] 0.29 } else { V via2 $sx [expr {$PMY - 2.0}] 0.29 }
    }
    foreach g {-6.6 -2.2 2.2 6.6} { V via2 [expr {$x + $g}] [expr {$PMY + 5.22}] 0.29 }
    R metal3 [expr {$x - 7.2}] [expr {$PMY - 2.5}] [expr {$x + 7.2}] [expr {$PMY - 1.5}]   ;# drain strap
}
lassign $PMX m1x m2x
# source strap: both sources and both guard rings (bulk) on VCC
R metal3 [expr {$m1x - 6.3}] [expr {$PMY + 1.5}] [expr {$m2x + 6.3}] [expr {$PMY + 2.5}]
foreach t {via1 via2} {
    R $t [expr {$m1x + 7.48}] [expr {$PMY + 1.72}] [expr {$m1x + 7.80}] [expr {$PMY + 2.28}]
    R $t [expr {$m2x - 7.80}] [expr {$PMY + 1.72}] [expr {$m2x - 7.48}] [expr {$PMY + 2.28}]
}
# gate strap (IDAC) over both devices, tied to MP1's drain on its left
R metal3 [expr {$m1x - 7.9}] [expr {$PMY + 5.0}] [expr {$m2x + 7.0}] [expr {$PMY + 5.45}]
R metal3 [expr {$m1x - 7.9}] [expr {$PMY - 2.5}] [expr {$m1x - 7.4}] [expr {$PMY + 5.45}]
R metal3 [expr {$m1x - 7.9}] [expr {$PMY - 2.5}] [expr {$m1x - 7.2}] [expr {$PMY - 1.5}]
# MP2's drain (VBG) down its right side to the VBG track
set VBGY1 [expr {$BJTY + 8.0}] ; set VBGY2 [expr {$BJTY + 8.8}]
R metal3 [expr {$m2x + 7.2}] [expr {$PMY - 2.5}] [expr {$m2x + 7.9}] [expr {$PMY - 1.5}]
R metal3 [expr {$m2x + 7.4}] $VBGY1 [expr {$m2x + 7.9}] [expr {$PMY - 1.5}]

# ---- npn row: QREP0 QREP1 QREF QREP2 QREP3 ----------------------------------------------------------------
gds readonly true
gds read $PDK/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load replica1
set QN {QREP0 QREP1 QREF QREP2 QREP3}
foreach n $QN x [lrange $COLS 0 4] {
    box [format %.3fum $x] [format %.3fum $BJTY] [format %.3fum $x] [format %.3fum $BJTY]
    getcell npn13G2 child 0 0
    identify $n
    select clear
}
set SCY1 [expr {$BJTY + 5.0}] ; set SCY2 [expr {$BJTY + 6.0}]      ;# SC track (M3)
set VBY1 [expr {$BJTY - 5.5}] ; set VBY2 [expr {$BJTY - 4.9}]      ;# VB bus (M1)
set EPY1 [expr {$BJTY - 7.5}] ; set EPY2 [expr {$BJTY - 6.7}]      ;# EREP bus (M3)
foreach n $QN x [lrange $COLS 0 4] {
    if {$n eq "QREF"} {
        # diode: base bar to collector bar round the left side (M1); collector up to VBG; emitter down on M2
        R metal1 [expr {$x - 1.9}] [expr {$BJTY - 1.25}] [expr {$x - 0.9}] [expr {$BJTY - 1.01}]
        R metal1 [expr {$x - 1.9}] [expr {$BJTY + 1.02}] [expr {$x - 0.9}] [expr {$BJTY + 1.26}]
        R metal1 [expr {$x - 1.9}] [expr {$BJTY - 1.25}] [expr {$x - 1.5}] [expr {$BJTY + 1.26}]
        R metal1 [expr {$x - 0.3}] [expr {$BJTY + 1.1}] [expr {$x + 0.3}] $VBGY2
        V {via1 via2} $x [expr {($VBGY1 + $VBGY2) / 2.0}] 0.45
        R metal2 [expr {$x - 0.4}] [expr {$AY + $SB1}] [expr {$x + 0.4}] [expr {$BJTY - 0.5}]
    } else {
        # collector up to SC, base down to VB, emitter through via2 down on M3 to its own R_E pair
        R metal1 [expr {$x - 0.3}] [expr {$BJTY + 1.1}] [expr {$x + 0.3}] $SCY2
        V {via1 via2} $x [expr {($SCY1 + $SCY2) / 2.0}] 0.45
        R metal1 [expr {$x - 0.3}] $VBY1 [expr {$x + 0.3}] [expr {$BJTY - 1.1}]
        V via2 $x $BJTY
        R metal3 [expr {$x - 0.4}] [expr {$AY + $SB1}] [expr {$x + 0.4}] [expr {$BJTY + 0.2}]
        V via2 $x [expr {$AY + ($SB1 + $SB2) / 2.0}] 0.29
    }
}
R metal3 4.5 $SCY1 [expr {[lindex $COLS 4] + 0.4}] $SCY2                ;# SC track
R metal1 2.0 $VBY1 [expr {[lindex $COLS 6] + 0.5}] $VBY2                ;# VB bus
R metal3 [expr {[lindex $COLS 0] - 0.4}] $EPY1 [expr {[lindex $COLS 4] + 0.4}] $EPY2   ;# EREP bus
R metal3 [expr {[lindex $COLS 2]}] $VBGY1 [expr {[lindex $COLS 6] + 2.0}] $VBGY2       ;# VBG track

# ---- small rppd array (14 units, two rows under the npn row) ----------------------------------------------
#  column:   c0       c1       c2      c3       c4       c5      c6
#  upper:    REREP0a  REREP1a  RER0    REREP2a  REREP3a  RER2    RFEED
#  lower:    REREP0b  REREP1b  RER1    REREP2b  REREP3b  RER3    RER4
set VSY1 [expr {$BJTY - 18.5}] ; set VSY2 [expr {$BJTY - 17.7}]     ;# VSS bus (M1)
set upper {XREREP0a XREREP1a XRER0 XREREP2a XREREP3a XRER2 XRFEED}
set lower {XREREP0b XREREP1b XRER1 XREREP2b XREREP3b XRER3 XRER4}
foreach a $upper b $lower x $COLS {
    place $a sg13g2::rppd $x $AY w 4 l 2.045 bar 0 guard 0
    place $b sg13g2::rppd $x $BY w 4 l 2.045 bar 0 guard 0
}
foreach x $COLS a $upper {
    if {$a ne "XRFEED"} {
        # upper bottom bar to lower top bar (EM0..3, ER1, ER3)
        R metal2 [expr {$x - 0.5}] [expr {$BY + $SB1}] [expr {$x + 0.5}] [expr {$AY - $SB1}]
    }
}
# lower bottom bars to VSS where the series chain ends
foreach x [list $c0 $c1 $c3 $c4 $c6] {
    R metal1 [expr {$x - 0.5}] $VSY2 [expr {$x + 0.5}] [expr {$BY - $SB1}]
}
R metal1 $RX1 $VSY1 $RX2 $VSY2
# ER2: RER1's bottom bar to RER2's top bar (M3 lane under the lower row's bottom bars)
V via2 $c2 [expr {$BY - 1.265}] 0.29
R metal3 [expr {$c2 - 0.2}] [expr {$BY - 1.5}] [expr {$c5 - 2.1}] [expr {$BY - 1.0}]
R metal3 [expr {$c5 - 2.6}] [expr {$BY - 1.5}] [expr {$c5 - 2.1}] [expr {$AY + 1.5}]
R metal3 [expr {$c5 - 2.6}] [expr {$AY + 1.0}] [expr {$c5 - 1.2}] [expr {$AY + 1.5}]
V via2 [expr {$c5 - 1.45}] [expr {$AY + 1.265}] 0.29
# ER4: RER3's bottom bar to RER4's top bar
V via2 [expr {$c5 + 1.7}] [expr {$BY - 1.265}] 0.29
R metal3 [expr {$c5 + 1.5}] [expr {$BY - 1.5}] [expr {$c6 - 2.5}] [expr {$BY - 1.0}]
R metal3 [expr {$c6 - 3.0}] [expr {$BY - 1.5}] [expr {$c6 - 2.5}] [expr {$BY + 1.5}]
R metal3 [expr {$c6 - 3.0}] [expr {$BY + 1.0}] [expr {$c6 - 1.2}] [expr {$BY + 1.5}]
V via2 [expr {$c6 - 1.45}] [expr {$BY + 1.265}] 0.29
# RFEED: top bar to the VB bus (M2 stub), bottom bar to the VBG track (M3 on the right)
R metal2 [expr {$c6 - 0.3}] [expr {$AY + $SB1}] [expr {$c6 + 0.3}] $VBY2
V via1 $c6 [expr {($VBY1 + $VBY2) / 2.0}] 0.45
V via2 [expr {$c6 + 1.65}] [expr {$AY - 1.265}] 0.29
R metal3 [expr {$c6 + 1.4}] [expr {$AY - 1.5}] [expr {$c6 + 1.9}] $VBGY2

# ---- large rppd row: RI1 RS0 RR0 RI0 RR1 RS1 RI2 ------------------------------------------------------------
set LN {XRI1 XRS0 XRR0 XRI0 XRR1 XRS1 XRI2}
foreach n $LN x $BRX { place $n sg13g2::rppd $x $BRY w 24 l 11.3 bar 0 guard 0 }
# tracks (M3): top channel SC RM IA, bottom channel SENSE REF VDDL; VB to the caps lowest
set TSC {45.0 45.8} ; set TRM {46.5 47.3} ; set TIA {48.0 48.8}
set TSE {26.0 26.8} ; set TRF {27.5 28.3} ; set TVD {29.0 29.8} ; set TVB {24.0 25.0}
set topbar [expr {$BRY + ($LB1 + $LB2) / 2.0}]
set botbar [expr {$BRY - ($LB1 + $LB2) / 2.0}]
# a bar's stub (M2) from the bar to a track, with via2 on the track
proc stub {x bar trk} {
    lassign $trk t1 t2
    set tm [expr {($t1 + $t2) / 2.0}]
    if {$tm > $bar} { R metal2 [expr {$x - 0.3}] $bar [expr {$x + 0.3}] $t2 } else { R metal2 [expr {$x - 0.3}] $t1 [expr {$x + 0.3}] $bar }
    V via2 $x $tm
}
# top bar / bottom bar nets, unit by unit
set topnet {TIA TSC TRM TSC TRM TSC TIA}
set botnet {TSE TVD TVD IA TRF TVD TSE}
foreach x $BRX t $topnet b $botnet {
    stub [expr {$x + 8.0}] $topbar [set $t]
    if {$b ne "IA"} { stub [expr {$x - 8.0}] $botbar [set $b] }
}
# RI0's bottom (IA) into the gap on its right and up to the IA track
set gx [expr {[lindex $BRX 3] + 12.7}]
R metal2 [expr {[lindex $BRX 3] + 11.0}] [expr {$BRY - $LB2}] [expr {$gx + 0.25}] [expr {$BRY - $LB1}]
R metal2 [expr {$gx - 0.25}] [expr {$BRY - $LB2}] [expr {$gx + 0.25}] [lindex $TIA 1]
V via2 $gx [expr {([lindex $TIA 0] + [lindex $TIA 1]) / 2.0}]
R metal3 4.5 {*}[list [lindex $TSC 0]] [expr {[lindex $BRX 5] + 8.3}] [lindex $TSC 1]
R metal3 [expr {[lindex $BRX 2] + 7.7}] [lindex $TRM 0] [expr {[lindex $BRX 4] + 8.3}] [lindex $TRM 1]
R metal3 [expr {[lindex $BRX 0] + 7.7}] [lindex $TIA 0] [expr {[lindex $BRX 6] + 8.3}] [lindex $TIA 1]
R metal3 [expr {[lindex $BRX 0] - 8.3}] [lindex $TSE 0] [expr {[lindex $BRX 6] - 7.7}] [lindex $TSE 1]
# REF's track runs the SENSE track's whole length beside it, though REF needs only RR1 to CREF: the comparator's
# kickback stays common mode only with equal capacitance on SENSE and REF (replica1's schematic), so REF gets the
# same wire as SENSE
R metal3 [expr {[lindex $BRX 0] - 8.3}] [lindex $TRF 0] [expr {[lindex $BRX 6] - 7.7}] [lindex $TRF 1]
R metal3 [expr {[lindex $BRX 1] - 8.3}] [lindex $TVD 0] [expr {[lindex $BRX 5] - 7.7}] [lindex $TVD 1]
# SC from the top channel up the left edge to the npn row's SC track
R metal3 4.5 [lindex $TSC 0] 5.3 $SCY2
# VB from the VB bus down the left edge to the caps' track
V {via1 via2} 2.4 [expr {($VBY1 + $VBY2) / 2.0}] 0.45
R metal3 2.0 [lindex $TVB 0] 2.8 $VBY2
R metal3 2.0 {*}[list [lindex $TVB 0]] [expr {[lindex $CAPX 3] + 0.6}] [lindex $TVB 1]

# ---- MIM row: CVB0..3 (VB), CSEN, CREF; top plate (TopMetal1) up, bottom plate (Metal5) down to VSS -------
set CN {XCVB0 XCVB1 XCVB2 XCVB3 XCSEN XCREF}
foreach n $CN x $CAPX { place $n sg13g2::cap_cmim $x $CAPY w 20 l 20 }
foreach n $CN x $CAPX {
    # top plate: TopMetal1 tab, TopVia1 onto a Metal5 island, via4 and via3 down to Metal3 at the track
    R metal6 [expr {$x - 1.2}] 19.0 [expr {$x + 1.2}] 24.2
    R metal5 [expr {$x - 1.2}] 21.9 [expr {$x + 1.2}] 25.2
    V via5 $x 23.0 1.0
    V {via4 via3} $x 24.5 0.45
    R metal3 [expr {$x - 0.6}] 24.0 [expr {$x + 0.6}] 25.0
    # bottom plate: Metal5 tab down to the tap ring, vias down to Metal1
    R metal5 [expr {$x - 1.2}] [expr {$RY1 + 0.1}] [expr {$x + 1.2}] 1.0
    V {via4 via3 via2 via1} $x [expr {$RY1 + 0.5}] 0.5
}
# CSEN and CREF: M2 risers from their islands to the SENSE and REF tracks
foreach x [lrange $CAPX 4 5] trk [list $TSE $TRF] {
    V via2 $x 24.5
    R metal2 [expr {$x - 0.3}] 24.2 [expr {$x + 0.3}] [lindex $trk 1]
    V via2 $x [expr {([lindex $trk 0] + [lindex $trk 1]) / 2.0}]
}

# ---- pins (labels on metal in the top cell) -------------------------------------------------------------------
pin IDAC  metal3 [expr {$m1x - 1.0}] [expr {$PMY + 5.0}] [expr {$m1x + 1.0}] [expr {$PMY + 5.45}]
pin VCC   metal3 [expr {$m1x + 8.5}] [expr {$PMY + 1.5}] [expr {$m1x + 9.5}] [expr {$PMY + 2.5}]
pin VB    metal1 3.0 $VBY1 4.0 $VBY2
pin SENSE metal3 60.0 [lindex $TSE 0] 61.0 [lindex $TSE 1]
pin REF   metal3 [expr {[lindex $CAPX 5] - 0.6}] [lindex $TRF 0] [expr {[lindex $CAPX 5] + 0.2}] [lindex $TRF 1]
pin VDDL  metal3 100.0 [lindex $TVD 0] 101.0 [lindex $TVD 1]
pin VSS   metal1 $RX1 [expr {$RY1 + 10.0}] [expr {$RX1 + 1.0}] [expr {$RY1 + 11.0}]

select top cell
save replica1
gds write replica1.gds
# Magic writes rppd without EXTBlock (111/0): a short KLayout step adds it over each rppd's pSD, as the kit's cell has it
# (a GDS without it is removed, so that make stops)
if {[catch {exec $::env(PYTHON_EXE) [file dirname [info script]]/replica1_extblock.py replica1.gds >@ stdout 2>@ stderr} msg]} {
    puts stderr "EXTBlock step failed: $msg"
    file delete replica1.gds
}
quit -noprompt
