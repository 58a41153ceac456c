v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcas_bias: the shared cascode base line VCAS, one VBE above the replicas' SENSE level at the paired corners} -600 -760 0 0 0.4 0.4 {}
T {VCAS = VCC - a (VCC - VBE), a = R_up / (R_up + R_v) ~ 0.14: tracks VBE (temperature) and the paired supplies;} -600 -720 0 0 0.2 0.2 {}
T {it holds Q1's collector within ~0.1 V of the replica's at tt, slow and fast (the mixed supplies are not tracked).} -600 -700 0 0 0.2 0.2 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VCAS}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=VCC}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RUP w=4e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VCAS}
T {R_up ~280 Ohm} 40 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 100 0 0 {name=QV model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 70 0 1 {name=l3 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 180 100 0 0 {name=l4 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 220 130 0 1 {name=l5 sig_type=std_logic lab=EV}
C {lab_pin.sym} 220 100 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {Q_v: diode, ~0.45 mA} 240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 250 0 0 {name=RV w=1e-6 l=7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 220 0 0 {name=l7 sig_type=std_logic lab=EV}
C {lab_pin.sym} 220 280 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {R_v ~1.9 kOhm} 260 210 0 0 0.2 0.2 {}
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
