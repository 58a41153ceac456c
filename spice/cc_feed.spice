* cc_feed: one stage's collector supply feed, from the VCC line to its transformer's primary centre tap
* (outside the drawn core; no ideal VCC net at any tap).
*   Lr, Rr: estimated route of ~150 um of top metal (about 0.8 pH/um, 8 mOhm/um): 120 pH, 1.2 Ohm.
*   Decoupling at the tap: cap_cmim 12 x 12 um (~0.2 pF) keeps the tap low at 140 GHz (~6 Ohm). With the
*   route L it resonates near 32 GHz (Z0 ~ 24 Ohm); a damped branch, cap_cmim 40 x 40 um (~2.4 pF) in series
*   with an rppd of ~20 Ohm (w 10 um, l 0.5 um), holds that resonance to a Q under 1.
.subckt cc_feed LINE TAP VSS
Lr LINE lr1 120p
Rr lr1 TAP 1.2
XCd TAP cd1 cap_cmim w=40e-6 l=40e-6 m=1
XRd cd1 VSS VSS rppd w=10e-6 l=0.5e-6 m=1 b=0
XCh TAP VSS cap_cmim w=12e-6 l=12e-6 m=1
.ends cc_feed
