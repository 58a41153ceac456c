* die_return: the die's ground as the layout will be (R22). The input balun returns at the RFIN pad's ground (VSS:
* the IP's reference, port 1's and the supplies' return), the output balun at the RFOUT pad's ground (VSSO: the
* output port's reference, to which nothing else off the die connects), and every other block (stages, feeds,
* bias loops) on the ground plane between (PLANE). The two pads' grounds meet only through the plane.
* Port order: VSS PLANE VSSO. (No port is named GND: ngspice ties any node of that name to its ground.)
* Plane impedance, an estimate (not extracted; Magic extracts no inductance): the chain runs ~600 um from the RFIN
* pad to the RFOUT pad over a meshed ground plane of Metal1 to Metal5, ~300 um wide. Each half (a pad to the
* plane's middle) is a flat strap 300 um long and 300 um wide:
*   L: partial self inductance (Rosa, as in gnd_return), 0.2 l [ln(2 l / (w + t)) + 1/2 + (w + t) / (3 l)] nH, l in
*      mm, t 5 um: 0.06 x (0.677 + 0.5 + 0.339) = 91 pH. A partial inductance counts no nearby return, so it is an
*      upper figure for a plane under its windings: 90 pH a half, 180 pH pad to pad, nine times the 20 pH at which
*      the baluns kept apart were first seen stable.
*   R: one square of the mesh (five layers of ~0.1 Ohm/sq in parallel, half of each open): ~0.04 Ohm; it carries
*      the supply currents (~45 mA at slow_hot) from the plane to VSS: under 2 mV.
.subckt die_return VSS PLANE VSSO
Lin VSS lin1 90p
Rin lin1 PLANE 40m
Lout PLANE lout1 90p
Rout lout1 VSSO 40m
.ends die_return
