* ridgeband_lna: the whole IP, hand-written chain of its leaf cells.
* Signal path: RFIN (50 Ohm) - balun_in - stage 1 - xfmr12 - stage 2 - xfmr23 - stage 3 - balun_out - RFOUT (50 Ohm).
* Each stage's base bias enters through its input winding's centre tap and its collector supply through its
* output winding's centre tap (own cc_feed each), so no blocking capacitor sits in the signal path.
* Each stage has its own bias loop: bias_dac -> replica (mirror, Q_ref, R_feed, Q_rep, R_sense, R_ref) -> strongarm.
* Port order: RF, supplies, enable and references, the codes (D1 = stage 1, MSB first), half cells, comparator
* clock, comparator decisions.
* Winding inductances (differential, pH) from the per-stage tuning run recorded in the design notes; k = 0.70
* and Q = 20 at 140 GHz in every network.
.subckt ridgeband_lna RFIN RFOUT VCC VDDL GND EN IBIAS IREF1 IREF2 IREF3
+ D14 D13 D12 D11 D10 D24 D23 D22 D21 D20 D34 D33 D32 D31 D30 H1 H2 H3 CLKC CMP1 CMP2 CMP3
* ---- RF path
xbi RFIN b1p b1n vb1 GND balun_in lp=60.6p ls=77.2p
xs1 b1p b1n c1p c1n vc1 GND lna_stage1
xt12 c1p c1n cc1 b2p b2n vb2 GND xfmr lp=89.9p ls=24.6p
xs2 b2p b2n c2p c2n vc2 GND lna_stage
xt23 c2p c2n cc2 b3p b3n vb3 GND xfmr lp=75.5p ls=37.2p
xs3 b3p b3n c3p c3n vc3 GND lna_stage
xbo c3p c3n cc3 RFOUT GND balun_out lp=93.7p ls=25.8p
* ---- collector and cascode-base feeds, one each per stage
xcf1 VCC cc1 GND cc_feed
xcf2 VCC cc2 GND cc_feed
xcf3 VCC cc3 GND cc_feed
xvb vcasl VCC GND vcas_bias
xvf1 vcasl vc1 GND vcas_feed
xvf2 vcasl vc2 GND vcas_feed
xvf3 vcasl vc3 GND vcas_feed
* ---- bias loops
xd1 idac1 IBIAS D14 D13 D12 D11 D10 H1 EN VDDL GND bias_dac1
xd2 idac2 IBIAS D24 D23 D22 D21 D20 H2 EN VDDL GND bias_dac
xd3 idac3 IBIAS D34 D33 D32 D31 D30 H3 EN VDDL GND bias_dac
xr1 idac1 vb1 sense1 IREF1 VCC VDDL GND replica1
xr2 idac2 vb2 sense2 IREF2 VCC VDDL GND replica
xr3 idac3 vb3 sense3 IREF3 VCC VDDL GND replica
xc1 IREF1 sense1 CLKC CMP1 VDDL GND strongarm
xc2 IREF2 sense2 CLKC CMP2 VDDL GND strongarm
xc3 IREF3 sense3 CLKC CMP3 VDDL GND strongarm
.ends ridgeband_lna
