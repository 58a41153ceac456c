* vcas_feed: the route from the shared VCAS line to one stage's VCAS pin (outside the drawn core).
*   Estimated route of ~300 um of thin metal: 250 pH and 6 Ohm. The stage's own damping rppd and its
*   cap_cmim decoupling sit inside lna_stage1 / lna_stage.
.subckt vcas_feed LINE TAP VSS
Lr LINE lr1 250p
Rr lr1 TAP 6
Cw TAP VSS 5f
.ends vcas_feed
