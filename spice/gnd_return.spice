* gnd_return: the return from one block's local ground (LOCAL) to the IP's ground node (VSS), so no block
* returns through the ideal node (R13). Port order: LOCAL VSS. (No port is named GND: ngspice ties any node of
* that name to its ground, a subcircuit port included, which would short the return.)
*   Estimated wire load (not a resistor device) of a strap 20 um wide and 15 um long on TopMetal1, joined to the
*   ground grid at both ends by TopVia arrays:
*   L: partial self inductance of a flat strap (Rosa), 0.2 l [ln(2 l / (w + t)) + 1/2 + (w + t) / (3 l)] nH,
*      l in mm: 3.9 pH for l 15 um, w 20 um, t 2 um; the via arrays add ~1 pH: 5 pH.
*   R: TopMetal1 18 mOhm/sq x 15 / 20 = 13.5 mOhm, the via arrays ~5 mOhm: 20 mOhm.
.subckt gnd_return LOCAL VSS
Lg LOCAL lg1 5p
Rg lg1 VSS 20m
.ends gnd_return
