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
*   XCh: tap decoupling, cap_cmim 12 x 12 um (1.5 fF/um^2: 0.218 pF), 5.2 Ohm at 140 GHz, so the tap stays low
*     for the common mode at the band. With Lr it resonates near 31 GHz, Z0 = sqrt(Lr / C) = 23.5 Ohm.
*   XCd, XRd: damped branch, cap_cmim 40 x 40 um (2.41 pF, n = 11 times the tap cap) in series with an rppd
*     w 20 um, l 0.5 um (10 Ohm: 260 Ohm/sq x 0.025 plus the heads). For parallel R-C damping of an L-C the
*     peak impedance is least, sqrt(2 (2 + n)) / n x Z0 = 0.46 Z0, at R = 8.6 Ohm (n = 11); 10 Ohm, the next
*     round rppd size, holds the resonance to Q = 0.45 (route R included). No DC path through the branch, so
*     the DC resistance from LINE to TAP is the route's alone.
* Known answer at typ (res_typ, cap_typ), LINE AC-grounded, TAP driven; Q = peak |Z_tap| / Z0; zpeak at fpeak;
* z140 = |Z_tap| at 140 GHz. tests/test_passives.py measures each figure and parses this line:
* known-answer: route_l=120p route_r=1.2 c_tap=218f z0=23.5 zpeak=10.5 fpeak=20g q=0.45 z140=4.68
.subckt bb_feed LINE TAP VSS
* route: estimated wire load of top metal (not a resistor device), see above
Lr LINE lr1 120p
Rr lr1 TAP 1.2
* damped branch: 2.41 pF holds it to Q < 1 with the 10 Ohm rppd (n = 11 x the tap cap)
XCd TAP cd1 cap_cmim w=40e-6 l=40e-6 m=1
XRd cd1 VSS VSS rppd w=20e-6 l=0.5e-6 m=1 b=0
* tap decoupling: 0.218 pF, 5.2 Ohm at 140 GHz
XCh TAP VSS cap_cmim w=12e-6 l=12e-6 m=1
.ends bb_feed
