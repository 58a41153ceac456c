* bb_feed: one stage's base-bias feed, from its replica's VB node (LINE) to the base centre tap of the stage's
* input winding (TAP) (outside the drawn core; R13: no ideal connection from the replica to a tap).
* Port order: LINE TAP VSS.
*   Lr, Rr: estimated wire load of the route, ~150 um of TopMetal2, 3 um wide, over the Metal1 ground
*     (about 10 um below it in the kit's stack):
*     L: microstrip with w < h, L' = (mu0 / 2 pi) ln(8 h / w + w / (4 h)) = 0.2 pH/um x ln(26.8) = 0.66 pH/um,
*        99 pH for 150 um; the via stack down to the replica and the stub at the tap add ~20 pH: 120 pH.
*     R: TopMetal2 11 mOhm/sq x 150 / 3 = 0.55 Ohm; via stack TopVia2 3 x 3 (0.12), TopVia1 4 x 4 (0.14),
*        Via4..Via1 10 x 10 each (0.36): 1.2 Ohm. The tap carries the stage's base current (0.2 to 0.4 mA):
*        at most 0.5 mV drop, under 0.2% of the stage current through R_T's ~0.3 V.
*   XCh: tap decoupling, cap_cmim 6 x 6 um (55 fF, 9.2 Ohm at 140 GHz with the damped branch beside it). It was
*     12 x 12 um (0.218 pF); with the networks fitted on both drawn stage cells that undamped cap and the tap's
*     route made stage 1's common mode ring near 200 GHz at fast_cold, code 31, and the sp bench read mu_min 0.58
*     at 199 GHz (hand runs, docs/design-notes.md, Die return and the band); at 4 x 4, 6 x 6 and 8 x 8 um the same
*     run reads 1.0719. Z0 = sqrt(Lr / C) = 46.7 Ohm.
*   XCd, XRd: damped branch, cap_cmim 40 x 40 um (2.41 pF, n = 11 times the tap cap) in series with an rppd
*     w 20 um, l 0.5 um (10 Ohm: 260 Ohm/sq x 0.025 plus the heads); it now holds the route's resonance to
*     Q = 0.22 (route R included). No DC path through the branch, so
*     the DC resistance from LINE to TAP is the route's alone.
* Known answer at typ (res_typ, cap_typ), LINE AC-grounded, TAP driven; Q = peak |Z_tap| / Z0; zpeak at fpeak;
* z140 = |Z_tap| at 140 GHz. tests/test_passives.py measures each figure and parses this line:
* known-answer: route_l=120p route_r=1.2 c_tap=55f z0=46.7 zpeak=10.2 fpeak=32.2g q=0.218 z140=9.18
.subckt bb_feed LINE TAP VSS
* route: estimated wire load of top metal (not a resistor device), see above
Lr LINE lr1 120p
Rr lr1 TAP 1.2
* damped branch: 2.41 pF holds it to Q < 1 with the 10 Ohm rppd (n = 11 x the tap cap)
XCd TAP cd1 cap_cmim w=40e-6 l=40e-6 m=1
XRd cd1 VSS VSS rppd w=20e-6 l=0.5e-6 m=1 b=0
* tap decoupling: 55 fF
XCh TAP VSS cap_cmim w=6e-6 l=6e-6 m=1
.ends bb_feed
