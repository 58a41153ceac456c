v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica1: one stage's bias path: hv PMOS mirror, Q_ref, R_feed, and the replica sense branch} -600 -760 0 0 0.4 0.4 {}
T {The DAC sinks I_dac from IDAC; the hv PMOS mirror (VCC) copies it 1:1 into Q_ref (diode, emitter rppd), whose} -600 -720 0 0 0.2 0.2 {}
T {base-emitter voltage plus 0.3 V is VBG; R_feed carries it to the stage's base centre tap VB (decoupled here).} -600 -700 0 0 0.2 0.2 {}
T {Q_rep (2 x Nx=1 at 1 mA each, the core's density) sits on VB with one unit rppd (150 Ohm, the core's unit), so} -600 -680 0 0 0.2 0.2 {}
T {I_core = N I_rep with N = core instances / 2. SENSE = VDDL - I_rep R_sense is compared with REF = VDDL - I_REF R_ref;} -600 -660 0 0 0.2 0.2 {}
T {R_sense = R_ref (same rppd, ~125 Ohm), so the loop sets I_rep = I_REF and the stage current to N I_REF.} -600 -640 0 0 0.2 0.2 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=IDAC}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=VB}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=SENSE}
C {iopin.sym} -600 -510 0 0 {name=p4 lab=REF}
C {iopin.sym} -600 -480 0 0 {name=p5 lab=VCC}
C {iopin.sym} -600 -450 0 0 {name=p6 lab=VDDL}
C {iopin.sym} -600 -420 0 0 {name=p7 lab=VSS}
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
T {so VB = VBE + ~0.3 V puts the core at 1 mA an instance near mid-scale (first .op at tt: codes 0..31 span ~5..12 mA)} 450 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RFEED w=4e-6 l=2.045e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l23 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 700 30 0 0 {name=l24 sig_type=std_logic lab=VB}
T {R_feed: one unit, 150 Ohm: carries ~50 uA of base current (stage + replica), ~7 mV, and with C_VB settles in ~2 ns} 740 -40 0 0 0.2 0.2 {}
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
C {sg13g2_pr/rppd.sym} 1500 250 0 0 {name=REREP w=4e-6 l=2.045e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 220 0 0 {name=l41 sig_type=std_logic lab=EREP}
C {lab_pin.sym} 1500 280 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {R_E,rep: one core unit, 150 Ohm, 0.3 V at 2 mA} 1540 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RSENSE w=8e-6 l=3.59e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l43 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1800 30 0 0 {name=l44 sig_type=std_logic lab=SENSE}
T {R_sense, R_ref: rppd w 8 um l 3.59 um, ~125 Ohm, 250 mV at 2 mA; large and alike so the ratio holds} 1840 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RREF w=8e-6 l=3.59e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l45 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 2000 30 0 0 {name=l46 sig_type=std_logic lab=REF}
C {capa.sym} 2200 0 0 0 {name=CWS value=10f}
C {lab_pin.sym} 2200 -30 0 0 {name=l47 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 2200 30 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {estimated wire loads, sense and reference lines (alike)} 2240 -40 0 0 0.2 0.2 {}
C {capa.sym} 2300 0 0 0 {name=CWR value=10f}
C {lab_pin.sym} 2300 -30 0 0 {name=l49 sig_type=std_logic lab=REF}
C {lab_pin.sym} 2300 30 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {capa.sym} 2400 0 0 0 {name=CWB value=15f}
C {lab_pin.sym} 2400 -30 0 0 {name=l51 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 2400 30 0 0 {name=l52 sig_type=std_logic lab=VSS}
