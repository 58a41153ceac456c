v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica: one stage's bias path: hv PMOS mirror, Q_ref, R_feed, and the replica sense branch} -600 -840 0 0 0.4 0.4 {}
T {The DAC sinks I_dac from IDAC; the hv PMOS mirror (VCC) copies it 1:1 into Q_ref (diode, emitter rppd), whose} -600 -800 0 0 0.2 0.2 {}
T {base-emitter voltage plus ~0.3 V is VBG; R_feed carries it to the stage's base centre tap VB (decoupled here).} -600 -780 0 0 0.2 0.2 {}
T {Replica (N = 2): 5 x Q_rep (Nx=1) for the stage's 10 core instances, each at ~1 mA (Q1's density), on VB,} -600 -760 0 0 0.2 0.2 {}
T {degenerated like the core: the core's tail unit (rppd w 4u l 2.045u, 150 Ohm, 2 mA, 0.3 V) drops the same voltage here,} -600 -740 0 0 0.2 0.2 {}
T {so a base voltage mismatch of the kit's 10% area draw moves the ratio by ~2.6 mV / 0.33 V per instance, averaged} -600 -720 0 0 0.2 0.2 {}
T {over the instances: sigma ~ 0.8% sqrt(1/n_core + 1/n_rep) ~ 0.5%, 1.5% at 3 sigma (design review R1, R10).} -600 -700 0 0 0.2 0.2 {}
T {R_sense = two units in parallel, R_ref = the same two units in series (4 R_sense), one rppd unit (w 5u l 1.65u,} -600 -680 0 0 0.2 0.2 {}
T {~100 Ohm at tt): the loop sets I_rep R_sense = I_REF R_ref, so I_rep = 4 I_REF and the stage current} -600 -660 0 0 0.2 0.2 {}
T {8 I_REF = 10 mA at I_REF = 1.25 mA (tt). Sense drop at target ~249 mV at tt.} -600 -640 0 0 0.2 0.2 {}
T {REF's node capacitance is a quarter of SENSE's (C_SENSE below), so R C is alike on both comparator inputs.} -600 -620 0 0 0.2 0.2 {}
C {iopin.sym} -600 -560 0 0 {name=p1 lab=IDAC}
C {iopin.sym} -600 -530 0 0 {name=p2 lab=VB}
C {iopin.sym} -600 -500 0 0 {name=p3 lab=SENSE}
C {iopin.sym} -600 -470 0 0 {name=p4 lab=REF}
C {iopin.sym} -600 -440 0 0 {name=p5 lab=VCC}
C {iopin.sym} -600 -410 0 0 {name=p6 lab=VDDL}
C {iopin.sym} -600 -380 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.5u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VCC}
T {MP1/MP2 hv PMOS 160/0.5 um, ng 16: up to 0.65 mA at low Vov, so IDAC stays ~0.86 V or more (DAC compliance at slow_cold); hv since VCC reaches 2.1 V} 40 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MP2 l=0.5u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VCC}
C {sg13g2_pr/npn13G2.sym} 400 100 0 0 {name=QREF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 70 0 1 {name=l9 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 380 100 0 0 {name=l10 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 420 130 0 1 {name=l11 sig_type=std_logic lab=EREF}
C {lab_pin.sym} 420 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {Q_ref: 1 x Nx=1 at ~0.4 mA (under half the core density, to save power; the VBE step is inside the DAC span)} 440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 220 0 0 {name=RER0 w=4e-6 l=2.045e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 190 0 0 {name=l13 sig_type=std_logic lab=EREF}
C {lab_pin.sym} 400 250 0 0 {name=l14 sig_type=std_logic lab=ER1}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RER1 w=4e-6 l=2.045e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l15 sig_type=std_logic lab=ER1}
C {lab_pin.sym} 400 330 0 0 {name=l16 sig_type=std_logic lab=ER2}
C {sg13g2_pr/rppd.sym} 400 380 0 0 {name=RER2 w=4e-6 l=2.045e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 350 0 0 {name=l17 sig_type=std_logic lab=ER2}
C {lab_pin.sym} 400 410 0 0 {name=l18 sig_type=std_logic lab=ER3}
C {sg13g2_pr/rppd.sym} 400 460 0 0 {name=RER3 w=4e-6 l=2.045e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 430 0 0 {name=l19 sig_type=std_logic lab=ER3}
C {lab_pin.sym} 400 490 0 0 {name=l20 sig_type=std_logic lab=ER4}
C {sg13g2_pr/rppd.sym} 400 540 0 0 {name=RER4 w=4e-6 l=2.045e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 510 0 0 {name=l21 sig_type=std_logic lab=ER4}
C {lab_pin.sym} 400 570 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {R_E,ref: 5 units in series, 750 Ohm: Q_ref carries I_dac less the stage's base currents (~0.4 mA at mid code),} 450 300 0 0 0.2 0.2 {}
T {so VB = VBE + ~0.3 V puts the core at 1 mA an instance near mid-scale} 450 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RFEED w=4e-6 l=2.045e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l23 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 700 30 0 0 {name=l24 sig_type=std_logic lab=VB}
T {R_feed: one unit, 150 Ohm: carries the stage's and replica's base currents (~60 uA at 10 mA + 5 mA), ~9 mV, the same at code and replica} 740 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 100 0 0 {name=CVB0 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l25 sig_type=std_logic lab=VB}
C {lab_pin.sym} 900 130 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=CVB1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l27 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1000 130 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 100 0 0 {name=CVB2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 70 0 0 {name=l29 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1100 130 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 100 0 0 {name=CVB3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 70 0 0 {name=l31 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1200 130 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {C_VB: 4 x cap_cmim 20 x 20 um (~2.4 pF): the base tap's decoupling} 900 160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 100 0 0 {name=QREP0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 70 0 1 {name=l33 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1380 100 0 0 {name=l34 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1420 130 0 1 {name=l35 sig_type=std_logic lab=EREP}
C {lab_pin.sym} 1420 100 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1520 100 0 0 {name=QREP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1540 70 0 1 {name=l37 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1500 100 0 0 {name=l38 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1540 130 0 1 {name=l39 sig_type=std_logic lab=EREP}
C {lab_pin.sym} 1540 100 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1640 100 0 0 {name=QREP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1660 70 0 1 {name=l41 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1620 100 0 0 {name=l42 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1660 130 0 1 {name=l43 sig_type=std_logic lab=EREP}
C {lab_pin.sym} 1660 100 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1760 100 0 0 {name=QREP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1780 70 0 1 {name=l45 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1740 100 0 0 {name=l46 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1780 130 0 1 {name=l47 sig_type=std_logic lab=EREP}
C {lab_pin.sym} 1780 100 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1880 100 0 0 {name=QREP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1900 70 0 1 {name=l49 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1860 100 0 0 {name=l50 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1900 130 0 1 {name=l51 sig_type=std_logic lab=EREP}
C {lab_pin.sym} 1900 100 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {Q_rep: 5 x npn13G2 Nx=1, repeated (each its own area draw), ~1 mA each at tt: Q1's density and Vce} 1400 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 250 0 0 {name=REREP0a w=4e-6 l=2.045e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 220 0 0 {name=l53 sig_type=std_logic lab=EREP}
C {lab_pin.sym} 1400 280 0 0 {name=l54 sig_type=std_logic lab=EM0}
C {sg13g2_pr/rppd.sym} 1400 330 0 0 {name=REREP0b w=4e-6 l=2.045e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 300 0 0 {name=l55 sig_type=std_logic lab=EM0}
C {lab_pin.sym} 1400 360 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1520 250 0 0 {name=REREP1a w=4e-6 l=2.045e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 220 0 0 {name=l57 sig_type=std_logic lab=EREP}
C {lab_pin.sym} 1520 280 0 0 {name=l58 sig_type=std_logic lab=EM1}
C {sg13g2_pr/rppd.sym} 1520 330 0 0 {name=REREP1b w=4e-6 l=2.045e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 300 0 0 {name=l59 sig_type=std_logic lab=EM1}
C {lab_pin.sym} 1520 360 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1640 250 0 0 {name=REREP2a w=4e-6 l=2.045e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 220 0 0 {name=l61 sig_type=std_logic lab=EREP}
C {lab_pin.sym} 1640 280 0 0 {name=l62 sig_type=std_logic lab=EM2}
C {sg13g2_pr/rppd.sym} 1640 330 0 0 {name=REREP2b w=4e-6 l=2.045e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 300 0 0 {name=l63 sig_type=std_logic lab=EM2}
C {lab_pin.sym} 1640 360 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1760 250 0 0 {name=REREP3a w=4e-6 l=2.045e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 220 0 0 {name=l65 sig_type=std_logic lab=EREP}
C {lab_pin.sym} 1760 280 0 0 {name=l66 sig_type=std_logic lab=EM3}
C {sg13g2_pr/rppd.sym} 1760 330 0 0 {name=REREP3b w=4e-6 l=2.045e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 300 0 0 {name=l67 sig_type=std_logic lab=EM3}
C {lab_pin.sym} 1760 360 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1880 250 0 0 {name=REREP4a w=4e-6 l=2.045e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 220 0 0 {name=l69 sig_type=std_logic lab=EREP}
C {lab_pin.sym} 1880 280 0 0 {name=l70 sig_type=std_logic lab=EM4}
C {sg13g2_pr/rppd.sym} 1880 330 0 0 {name=REREP4b w=4e-6 l=2.045e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 300 0 0 {name=l71 sig_type=std_logic lab=EM4}
C {lab_pin.sym} 1880 360 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {R_E,rep: 5 branches of 2 core tail units in series, 60 Ohm: 5 mA, 0.3 V (the tail's drop); a unit carries 1 mA} 1400 390 0 0 0.2 0.2 {}
T {here against 2 mA in the tail: rppd has no velocity saturation or self-heating in the kit model (ecrit 1000, sw_et 0)} 1400 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=RS0 w=5e-6 l=1.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l73 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 2200 30 0 0 {name=l74 sig_type=std_logic lab=SENSE}
C {sg13g2_pr/rppd.sym} 2300 0 0 0 {name=RS1 w=5e-6 l=1.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -30 0 0 {name=l75 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 2300 30 0 0 {name=l76 sig_type=std_logic lab=SENSE}
T {R_sense: 2 units (rppd w 5u l 1.65u, ~100 Ohm) in parallel, ~49.8 Ohm: 5 mA, ~249 mV at tt} 2200 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 0 0 0 {name=RR0 w=5e-6 l=1.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -30 0 0 {name=l77 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 2500 30 0 0 {name=l78 sig_type=std_logic lab=RM}
C {sg13g2_pr/rppd.sym} 2500 80 0 0 {name=RR1 w=5e-6 l=1.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 50 0 0 {name=l79 sig_type=std_logic lab=RM}
C {lab_pin.sym} 2500 110 0 0 {name=l80 sig_type=std_logic lab=REF}
T {R_ref: the same 2 units in series, ~199 Ohm = 4 R_sense: I_REF = 1.25 mA (a quarter of the replica's), same drop} 2540 -40 0 0 0.2 0.2 {}
T {Layout intent: RS0 RR0 RR1 RS1 in one row, common-centroid, dummies at the ends} 2540 -20 0 0 0.2 0.2 {}
C {capa.sym} 2900 0 0 0 {name=CWS value=15f}
C {lab_pin.sym} 2900 -30 0 0 {name=l81 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 2900 30 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {capa.sym} 3000 0 0 0 {name=CWR value=10f}
C {lab_pin.sym} 3000 -30 0 0 {name=l83 sig_type=std_logic lab=REF}
C {lab_pin.sym} 3000 30 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {capa.sym} 3100 0 0 0 {name=CWB value=15f}
C {lab_pin.sym} 3100 -30 0 0 {name=l85 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 3100 30 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {estimated wire loads: SENSE (longer, to the replica row), REF, VBG} 2900 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 200 0 0 {name=CSENSE model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 170 0 0 {name=l87 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 2900 230 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {C_SENSE: TBD} 2940 160 0 0 0.2 0.2 {}
