* vddl_feed: the VDDL route to one stage's replica, which feeds its R_sense and R_ref (outside the drawn core).
* Port order: LINE TAP.
*   Estimated wire load (not a resistor device): ~100 um of Metal3, 3 um wide, from the VDDL line to the replica's
*   resistor row: L ~0.8 pH/um, 80 pH; R: Metal3 ~0.1 Ohm/sq x 100 / 3, and its vias: 4 Ohm. The route carries the
*   replica's current and its reference's (5 mA at most): up to 20 mV, common to R_sense and R_ref (both hang from
*   the replica's VDDL pin), so it moves the sense drop's common mode, not the comparison. The benches read the
*   replica's supply current on its inductor's branch (replica bench).
.subckt vddl_feed LINE TAP
Lr LINE lr1 80p
Rr lr1 TAP 4
.ends vddl_feed
