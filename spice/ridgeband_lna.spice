* ridgeband_lna: the whole IP, hand-written chain of its leaf cells.
* Signal path: RFIN (50 Ohm) - balun_in - stage 1 - xfmr12 - stage 2 - xfmr23 - stage 3 - balun_out - RFOUT (50 Ohm).
* Each stage's base bias enters through its input winding's centre tap and its collector supply through its
* output winding's centre tap (own bb_feed and cc_feed each), so no blocking capacitor sits in the signal path.
* Each stage has its own bias loop: bias_dac -> replica (mirror, Q_ref, R_feed, Q_rep, R_sense, R_ref) -> strongarm.
* Grounds (spice/die_return.spice): VSS is the RFIN pad's ground, the IP's reference (the input port's and the
* supplies' return); VSSO is the RFOUT pad's ground, the output port's reference. The input balun returns at VSS,
* the output balun at VSSO, every other block on the ground plane (gpl) between them; the two pads' grounds meet
* only through the plane's impedance. Keep the two baluns' returns apart: a return shared by both is a feedback
* path around 33 to 45 dB of gain (docs/returns.md: the largest shared return that keeps mu >= 1).
* Port order: RF and the output's ground, supplies and ground, enable and references, the codes (D1 = stage 1, MSB first), half cells, comparator
* clock, comparator decisions.
* Networks (lp, ls in pH, k stated per instance, Q = 20 at 140 GHz in every winding): the fit of `make tune-drawn`
* (tune/fit.py with stage 1 as extracted from its layout), recorded with its run in docs/tuning.md ("The fit with
* stage 1 drawn"): slow_hot gain with stage 1 noise-matched, S11, bandwidth and fast_cold stability held by penalties; bias as the IP runs it (PTAT reference,
* VCAS 60 mV under VCC). Every k lies in the stated 0.6 to 0.85 of stacked top-metal windings.
.subckt ridgeband_lna RFIN RFOUT VSSO VCC VDDL VSS EN IBIAS IREF1 IREF2 IREF3
+ D14 D13 D12 D11 D10 D24 D23 D22 D21 D20 D34 D33 D32 D31 D30 H1 H2 H3 CLKC CMP1 CMP2 CMP3
* ---- RF path (each block returns through its own gnd_return from its local net g*: the input balun to VSS,
* the output balun to VSSO, the rest to the plane gpl)
xbi RFIN b1p b1n vb1 gbi balun_in lp=44.9p ls=64.9p k=0.850
xs1 b1p b1n c1p c1n vc1 gs1 lna_stage1
xt12 c1p c1n cc1 b2p b2n vb2 gt12 xfmr lp=68.6p ls=24.5p k=0.603
xs2 b2p b2n c2p c2n vc2 gs2 lna_stage
xt23 c2p c2n cc2 b3p b3n vb3 gt23 xfmr lp=48.5p ls=15.0p k=0.600
xs3 b3p b3n c3p c3n vc3 gs3 lna_stage
xbo c3p c3n cc3 RFOUT gbo balun_out lp=73.3p ls=46.9p k=0.629
* ---- collector, base and cascode-base feeds, one each per stage
xcf1 VCC cc1 gcf1 cc_feed
xcf2 VCC cc2 gcf2 cc_feed
xcf3 VCC cc3 gcf3 cc_feed
xbf1 vbr1 vb1 gbf1 bb_feed
xbf2 vbr2 vb2 gbf2 bb_feed
xbf3 vbr3 vb3 gbf3 bb_feed
xvb vcasl VCC EN gvb vcas_bias
xvf1 vcasl vc1 gvf1 vcas_feed
xvf2 vcasl vc2 gvf2 vcas_feed
xvf3 vcasl vc3 gvf3 vcas_feed
* ---- bias loops
xd1 idac1 IBIAS D14 D13 D12 D11 D10 H1 EN VDDL gd1 bias_dac1
xd2 idac2 IBIAS D24 D23 D22 D21 D20 H2 EN VDDL gd2 bias_dac
xd3 idac3 IBIAS D34 D33 D32 D31 D30 H3 EN VDDL gd3 bias_dac
xr1 idac1 vbr1 sense1 IREF1 VCC vddlr1 gr1 replica1
xr2 idac2 vbr2 sense2 IREF2 VCC vddlr2 gr2 replica
xr3 idac3 vbr3 sense3 IREF3 VCC vddlr3 gr3 replica
xvl1 VDDL vddlr1 vddl_feed
xvl2 VDDL vddlr2 vddl_feed
xvl3 VDDL vddlr3 vddl_feed
xc1 IREF1 sense1 CLKC CMP1 VDDL gc1 strongarm
xc2 IREF2 sense2 CLKC CMP2 VDDL gc2 strongarm
xc3 IREF3 sense3 CLKC CMP3 VDDL gc3 strongarm
* ---- ground returns, one a block (gnd_return: a few pH of strap and vias), and the die's plane
xdie VSS gpl VSSO die_return
xgbi gbi VSS gnd_return
xgs1 gs1 gpl gnd_return
xgt12 gt12 gpl gnd_return
xgs2 gs2 gpl gnd_return
xgt23 gt23 gpl gnd_return
xgs3 gs3 gpl gnd_return
xgbo gbo VSSO gnd_return
xgcf1 gcf1 gpl gnd_return
xgcf2 gcf2 gpl gnd_return
xgcf3 gcf3 gpl gnd_return
xgbf1 gbf1 gpl gnd_return
xgbf2 gbf2 gpl gnd_return
xgbf3 gbf3 gpl gnd_return
xgvb gvb gpl gnd_return
xgvf1 gvf1 gpl gnd_return
xgvf2 gvf2 gpl gnd_return
xgvf3 gvf3 gpl gnd_return
xgd1 gd1 gpl gnd_return
xgd2 gd2 gpl gnd_return
xgd3 gd3 gpl gnd_return
xgr1 gr1 gpl gnd_return
xgr2 gr2 gpl gnd_return
xgr3 gr3 gpl gnd_return
xgc1 gc1 gpl gnd_return
xgc2 gc2 gpl gnd_return
xgc3 gc3 gpl gnd_return
.ends ridgeband_lna
