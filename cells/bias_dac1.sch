v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=OUT}
C {iopin.sym} -600 40 0 0 {name=p2 lab=IBIAS}
C {iopin.sym} -600 80 0 0 {name=p3 lab=D4}
C {iopin.sym} -600 120 0 0 {name=p4 lab=D3}
C {iopin.sym} -600 160 0 0 {name=p5 lab=D2}
C {iopin.sym} -600 200 0 0 {name=p6 lab=D1}
C {iopin.sym} -600 240 0 0 {name=p7 lab=D0}
C {iopin.sym} -600 280 0 0 {name=p8 lab=H}
C {iopin.sym} -600 320 0 0 {name=p9 lab=EN}
C {iopin.sym} -600 360 0 0 {name=p10 lab=VDDL}
C {iopin.sym} -600 400 0 0 {name=p11 lab=VSS}
T {bias_dac1: 5-bit binary current sink + half-LSB cell + base, sg13_lv NMOS units under sg13_hv NMOS switched cascodes.} -600 -420 0 0 0.22 0.22 {}
T {I_out = I_base + code*I_lsb + H*I_lsb/2, all ratios of one finger (a quarter LSB, W 1u L 2u, ~2.5 uA) mirrored from} -600 -390 0 0 0.22 0.22 {}
T {the 20-finger reference diode fed 50 uA on IBIAS: ref 20, half 2, D0 4, D1 8, D2 16, D3 32, D4 64, base 139 fingers.} -600 -360 0 0 0.22 0.22 {}
T {Base 139 (0.685 I_mid rather than 0.695): with the half cell on, span = 124/(2*139 + 128) = 30.54%, the centre of} -600 -330 0 0 0.22 0.22 {}
T {the 30.0-31.0% window the two DAC rows leave (0.695 would give 30.2% with the half cell on); LSB 1.97% of mid-scale.} -600 -300 0 0 0.22 0.22 {}
T {Each bit's hv cascode is also its switch: its gate is the bit at VDDL, so the lv drains sit at VDDL - Vgs(hv) < VDDL} -600 -270 0 0 0.22 0.22 {}
T {and every lv unit sees the same Vds (same current density in every cascode). EN low: the reference} -600 -240 0 0 0.22 0.22 {}
T {diode's gate (IBIAS) is pulled to GND, so every unit is off whatever the code. Matching: sigma(span) ~ 0.2 * 3.2%/sqrt(2 um2) *} -600 -210 0 0 0.22 0.22 {}
T {sqrt(1/124 + 1/139) ~ 0.06% (Pelgrom, AVt 3.9 mV.um at gm/I ~ 8/V). Layout intent: all 285 lv fingers in one array,} -600 -180 0 0 0.22 0.22 {}
T {bits and base interleaved common-centroid about the reference, dummies at the ends.} -600 -150 0 0 0.22 0.22 {}
T {Junction areas: the kit's sg13_lv/hv subcircuits compute as/ad/ps/pd from w and ng (given 0 here).} -600 -120 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MR l=2u w=20u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 330 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {MR: reference diode on IBIAS, 20 fingers W 1u L 2u: 50 uA, Vov ~0.2 V} 40 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 300 0 0 {name=MPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 270 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -280 330 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -320 300 0 0 {name=l7 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -280 300 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {MPD: EN low: IBIAS/NB to GND (sinks the 50 uA at ~0 V), every unit off} -260 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 600 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 570 0 0 {name=l9 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -280 630 0 0 {name=l10 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -320 600 0 0 {name=l11 sig_type=std_logic lab=EN}
C {lab_pin.sym} -280 600 0 0 {name=l12 sig_type=std_logic lab=VDDL}
T {MIP: ENB inverter} -260 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 800 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 770 0 0 {name=l13 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -280 830 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -320 800 0 0 {name=l15 sig_type=std_logic lab=EN}
C {lab_pin.sym} -280 800 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MCBASE l=0.45u w=139u ng=139 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l17 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 520 30 0 0 {name=l18 sig_type=std_logic lab=SBASE}
C {lab_pin.sym} 480 0 0 0 {name=l19 sig_type=std_logic lab=EN}
C {lab_pin.sym} 520 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {MCBASE: cascode+switch, 139 x W 1u L 0.45u (same density as the reference)} 540 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MUBASE l=2u w=139u ng=139 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l21 sig_type=std_logic lab=SBASE}
C {lab_pin.sym} 520 330 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 300 0 0 {name=l23 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 520 300 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {MUBASE: base 139 fingers, on with EN: 139 x W 1u L 2u} 540 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 0 0 0 {name=MCH l=0.45u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 970 -30 0 0 {name=l25 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 970 30 0 0 {name=l26 sig_type=std_logic lab=SH}
C {lab_pin.sym} 930 0 0 0 {name=l27 sig_type=std_logic lab=H}
C {lab_pin.sym} 970 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {MCH: cascode+switch, 2 x W 1u L 0.45u (same density as the reference)} 990 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 300 0 0 {name=MUH l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 270 0 0 {name=l29 sig_type=std_logic lab=SH}
C {lab_pin.sym} 970 330 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 930 300 0 0 {name=l31 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 970 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {MUH: half-LSB cell, 2 fingers: 2 x W 1u L 2u} 990 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MC0 l=0.45u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l33 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1420 30 0 0 {name=l34 sig_type=std_logic lab=S0}
C {lab_pin.sym} 1380 0 0 0 {name=l35 sig_type=std_logic lab=D0}
C {lab_pin.sym} 1420 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {MC0: cascode+switch, 4 x W 1u L 0.45u (same density as the reference)} 1440 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MU0 l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l37 sig_type=std_logic lab=S0}
C {lab_pin.sym} 1420 330 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 300 0 0 {name=l39 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1420 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {MU0: bit 0, 4 fingers: 4 x W 1u L 2u} 1440 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1850 0 0 0 {name=MC1 l=0.45u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 -30 0 0 {name=l41 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1870 30 0 0 {name=l42 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1830 0 0 0 {name=l43 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1870 0 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {MC1: cascode+switch, 8 x W 1u L 0.45u (same density as the reference)} 1890 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 300 0 0 {name=MU1 l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 270 0 0 {name=l45 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1870 330 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1830 300 0 0 {name=l47 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1870 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {MU1: bit 1, 8 fingers: 8 x W 1u L 2u} 1890 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 0 0 0 {name=MC2 l=0.45u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l49 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2320 30 0 0 {name=l50 sig_type=std_logic lab=S2}
C {lab_pin.sym} 2280 0 0 0 {name=l51 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2320 0 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {MC2: cascode+switch, 16 x W 1u L 0.45u (same density as the reference)} 2340 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 300 0 0 {name=MU2 l=2u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 270 0 0 {name=l53 sig_type=std_logic lab=S2}
C {lab_pin.sym} 2320 330 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 300 0 0 {name=l55 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2320 300 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {MU2: bit 2, 16 fingers: 16 x W 1u L 2u} 2340 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2750 0 0 0 {name=MC3 l=0.45u w=32u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 -30 0 0 {name=l57 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2770 30 0 0 {name=l58 sig_type=std_logic lab=S3}
C {lab_pin.sym} 2730 0 0 0 {name=l59 sig_type=std_logic lab=D3}
C {lab_pin.sym} 2770 0 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {MC3: cascode+switch, 32 x W 1u L 0.45u (same density as the reference)} 2790 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 300 0 0 {name=MU3 l=2u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 270 0 0 {name=l61 sig_type=std_logic lab=S3}
C {lab_pin.sym} 2770 330 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2730 300 0 0 {name=l63 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2770 300 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {MU3: bit 3, 32 fingers: 32 x W 1u L 2u} 2790 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 0 0 0 {name=MC4 l=0.45u w=64u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l65 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3220 30 0 0 {name=l66 sig_type=std_logic lab=S4}
C {lab_pin.sym} 3180 0 0 0 {name=l67 sig_type=std_logic lab=D4}
C {lab_pin.sym} 3220 0 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {MC4: cascode+switch, 64 x W 1u L 0.45u (same density as the reference)} 3240 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 300 0 0 {name=MU4 l=2u w=64u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 270 0 0 {name=l69 sig_type=std_logic lab=S4}
C {lab_pin.sym} 3220 330 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3180 300 0 0 {name=l71 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 3220 300 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {MU4: bit 4, 64 fingers: 64 x W 1u L 2u} 3240 280 0 0 0.15 0.15 {}
T {CIN_*: cap_cmim 8 x 8 um (~0.1 pF) on each code and half-cell input: the logic's kit buffer (sg13g2_buf_1) bumps its lightly loaded} -600 1020 0 0 0.2 0.2 {}
T {output ~60 mV over VDDL through its output stage's gate-drain capacitance when it falls (H pins: 1.320 V at fast_cold, wake bench, EN falling);} -600 1040 0 0 0.2 0.2 {}
T {0.1 pF holds it to ~7 mV (1.267 V, the same run with 96 fF on each pin), and the 40 MHz logic does not miss the slower edge.} -600 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 1100 0 0 {name=CIN_H model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -600 1070 0 0 {name=lcin0a sig_type=std_logic lab=H}
C {lab_pin.sym} -600 1130 0 0 {name=lcin0b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -450 1100 0 0 {name=CIN_D0 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -450 1070 0 0 {name=lcin1a sig_type=std_logic lab=D0}
C {lab_pin.sym} -450 1130 0 0 {name=lcin1b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -300 1100 0 0 {name=CIN_D1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 1070 0 0 {name=lcin2a sig_type=std_logic lab=D1}
C {lab_pin.sym} -300 1130 0 0 {name=lcin2b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -150 1100 0 0 {name=CIN_D2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -150 1070 0 0 {name=lcin3a sig_type=std_logic lab=D2}
C {lab_pin.sym} -150 1130 0 0 {name=lcin3b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=CIN_D3 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=lcin4a sig_type=std_logic lab=D3}
C {lab_pin.sym} 0 1130 0 0 {name=lcin4b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 150 1100 0 0 {name=CIN_D4 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 1070 0 0 {name=lcin5a sig_type=std_logic lab=D4}
C {lab_pin.sym} 150 1130 0 0 {name=lcin5b sig_type=std_logic lab=VSS}
