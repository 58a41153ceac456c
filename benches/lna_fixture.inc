* lna_fixture.inc: the DC surroundings of ridgeband_lna shared by the AC benches (sp, noise, cmstab), the replica bench
* and the wake bench's final .sp (which also copies the reference lines below into its own transient deck).
* Supplies {vdd} and {vddl} come from the corner. References through real source impedances, each a current
* source with 100 kOhm beside it, proportional to absolute temperature as the IP expects (a constant-gm reference):
* I(T) = I(27 C) (T + 273.15) / 300.15, +19.3% at 85 C, -9.0% at 0 C (B-sources on temper, which signoff's .temp sets).
* IBIAS 150 uA at 27 C (50 uA for each of the three DACs); I_REF 1 mA (stage 1) and 1.25 mA (stages 2, 3) at 27 C.
* Codes, half cells and enable from 100 Ohm sources at vddl levels; comparator clock held low.
* Grounds: node 0 is the IP's VSS, the RFIN pad's ground (port 1's reference and the supplies' return); VSSO,
* the RFOUT pad's ground, reaches it only through the die's plane (spice/die_return.spice): the output port or
* load of each bench references VSSO.
* Stage current targets: 8 I_REF (replica N = 2, R_ref = 4 R_sense): 8, 10, 10 mA at 27 C.
vcc VCC 0 {vdd}
vddl VDDL 0 {vddl}
bibias VDDL IBIAS I = 150u * (temper + 273.15) / 300.15
rbias VDDL IBIAS 100k
biref1 IREF1 0 I = 1m * (temper + 273.15) / 300.15
rref1 IREF1 0 100k
biref2 IREF2 0 I = 1.25m * (temper + 273.15) / 300.15
rref2 IREF2 0 100k
biref3 IREF3 0 I = 1.25m * (temper + 273.15) / 300.15
rref3 IREF3 0 100k
ven ens 0 {vddl}
ren ens EN 100
vclk clks 0 0
rclk clks CLKC 100
* codes: sources named vd<stage><bit>, driven by the .control trim search
vd14 d14s 0 0
vd13 d13s 0 0
vd12 d12s 0 0
vd11 d11s 0 0
vd10 d10s 0 0
vd24 d24s 0 0
vd23 d23s 0 0
vd22 d22s 0 0
vd21 d21s 0 0
vd20 d20s 0 0
vd34 d34s 0 0
vd33 d33s 0 0
vd32 d32s 0 0
vd31 d31s 0 0
vd30 d30s 0 0
vh1 h1s 0 0
vh2 h2s 0 0
vh3 h3s 0 0
rd14 d14s D14 100
rd13 d13s D13 100
rd12 d12s D12 100
rd11 d11s D11 100
rd10 d10s D10 100
rd24 d24s D24 100
rd23 d23s D23 100
rd22 d22s D22 100
rd21 d21s D21 100
rd20 d20s D20 100
rd34 d34s D34 100
rd33 d33s D33 100
rd32 d32s D32 100
rd31 d31s D31 100
rd30 d30s D30 100
rh1 h1s H1 100
rh2 h2s H2 100
rh3 h3s H3 100
* each comparator decision loaded by a kit gate, as the logic's input bridge would be
xl1 cl1 CMP1 VDDL 0 sg13g2_inv_1
xl2 cl2 CMP2 VDDL 0 sg13g2_inv_1
xl3 cl3 CMP3 VDDL 0 sg13g2_inv_1
xdut RFIN RFOUT VSSO VCC VDDL 0 EN IBIAS IREF1 IREF2 IREF3
+ D14 D13 D12 D11 D10 D24 D23 D22 D21 D20 D34 D33 D32 D31 D30 H1 H2 H3 CLKC CMP1 CMP2 CMP3 ridgeband_lna
