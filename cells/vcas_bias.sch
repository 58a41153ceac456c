v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcas_bias: the shared cascode base line VCAS, 60 mV under VCC, switched off with EN} -600 -900 0 0 0.4 0.4 {}
T {VCAS = VCC - R_up (I_div + I_L): a divider R_up / R_v from VCC, whose current flows only while EN is high} -600 -860 0 0 0.2 0.2 {}
T {(M_sw, an hv NMOS on EN at the bottom), plus the three stages' cascode base currents I_L through R_up.} -600 -840 0 0 0.2 0.2 {}
T {Why 60 mV: the per-stage runs (the tuning record) give the cascode's best MAG at slow_hot with its base} -600 -820 0 0 0.2 0.2 {}
T {0.05-0.08 V under VCC (8.8 dB a stage at 0.05 V, 8.37 dB at the first cut's 0.16 V): Q2's Vce is then one VBE} -600 -800 0 0 0.2 0.2 {}
T {+ 60 mV, ~0.95 V, which leaves Q1 the rest. Design, at the bias loop's trim codes (scratch .op of the chain with} -600 -780 0 0 0.2 0.2 {}
T {an ideal VCAS at VCC - 60 mV): I_L = 17 uA (fast_cold, beta ~1500) to 145 uA (slow_hot, beta ~230); Q2's VBE} -600 -760 0 0 0.2 0.2 {}
T {0.865-0.91 V. The divider's share is VCC R_up / (R_up + R_v) ~ 2.6% of VCC (49-54 mV, tracking the supply and} -600 -740 0 0 0.2 0.2 {}
T {not VBE), the load's R_up I_L adds 2 mV (fast_cold) to ~20 mV (slow_hot): VCC - VCAS = 59.4 mV tt, 67.2 mV} -600 -720 0 0 0.2 0.2 {}
T {slow_hot, 57.3 mV slow_cold, 60.5 mV fast_cold (replica bench, trim codes). Headroom: Q2's Vce 0.93-0.96 V} -600 -700 0 0 0.2 0.2 {}
T {(vce_max 1.6 V); Q1's Vce = VCAS - VBE2 - V(R_T) = 0.63 V at slow_cold (VCC 1.9 V, VBE2 0.91 V), >= 0.5 V.} -600 -680 0 0 0.2 0.2 {}
T {Q1's Vce no longer follows the replica's SENSE (design review R6): it sits 0.05-0.16 V above Q_rep's, a} -600 -660 0 0 0.2 0.2 {}
T {systematic +0.07..+0.32% in the replica ratio at the corners, traded for ~0.45 dB a stage at slow_hot.} -600 -640 0 0 0.2 0.2 {}
T {EN low: M_sw off, no divider current, VCAS rises to VCC through R_up and draws nothing (R15); EN high: the line} -600 -620 0 0 0.2 0.2 {}
T {falls to its divider value in ~2 ns (90%, wake bench at tt) and then follows the stages' base currents. No feedback, so} -600 -600 0 0 0.2 0.2 {}
T {no second operating point to start from.} -600 -580 0 0 0.2 0.2 {}
C {iopin.sym} -600 -520 0 0 {name=p1 lab=VCAS}
C {iopin.sym} -600 -490 0 0 {name=p2 lab=VCC}
C {iopin.sym} -600 -460 0 0 {name=p3 lab=EN}
C {iopin.sym} -600 -430 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RUP w=4e-6 l=1.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VCAS}
T {R_up: rppd w 4u l 1.65u, ~125 Ohm: low, so the base-current load (up to ~145 uA) moves VCAS by <= ~20 mV} 40 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RV w=4e-6 l=65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=NS}
T {R_v: rppd w 4u l 65u, ~4.3 kOhm, the same width as R_up so the ratio tracks the corners: ~0.42 mA at 2.0 V, 0.83 mW} 240 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 150 0 0 {name=MSW l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l5 sig_type=std_logic lab=NS}
C {lab_pin.sym} 180 150 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 180 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 150 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {M_sw: hv NMOS 20/0.45 um on EN (VDDL levels): ~0.2-0.35 kOhm on (fast_cold, slow_cold), under 10% of R_v; hv as its drain} 240 110 0 0 0.2 0.2 {}
T {reaches VCC (2.1 V) when EN is low} 240 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 100 0 0 {name=CV0 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 70 0 0 {name=l9 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 500 130 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=CV1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l11 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 600 130 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 100 0 0 {name=CV2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 70 0 0 {name=l13 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 700 130 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {3 x cap_cmim 20 x 20 um (~1.8 pF) at the line's source} 500 160 0 0 0.2 0.2 {}
