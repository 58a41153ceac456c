* cosim_smoke: ridgeband_cal co-simulated through ngspice d_cosim and Verilator (test input, not product).
* Needs the library from `make -f cosim/cosim.mk cosim`; run from the repository root (the library path
* below is relative to the working directory): ngspice -b tests/cases/cosim_smoke.sp
*
* Four enables at 40 MHz, the comparator outputs tied to constant patterns:
*   1: cmp = 000 (every stage below target: every trial bit kept)   -> codes 11111
*   2: cmp = 111 (every stage above target: every trial bit cleared) -> codes 00000
*   3: cmp = 101 (stages 1 and 3 above, stage 2 below)             -> code1 00000, code2 11111, code3 00000
*   4: an enable cut short mid-search, while clkc is high          -> everything off at once, done never rises
* Expected from the RTL's sequence (rtl/ridgeband_cal.sv) with W = 8, S = 3, F = 3: done on the 39th clk edge
* counting the first edge after en as edge 1; en rises 15 ns before an edge here, so en -> done = 38 periods
* + 15 ns = 965 ns; first clkc at edge 14 (340 ns after en); 5 clkc pulses in a full search.
* Figures printed as "name = value" lines.

.options noinit
.param vdd = 1.2
vdd vdd 0 {vdd}

* Bench clock, 40 MHz, 100 ps edges; rising edges at 0, 25 ns, 50 ns, ...
vclk clk_s 0 PULSE(0 {vdd} 0 100p 100p 12.4n 25n)
rclk clk_s clk_a 50
* Reset released between edges.
vrst rst_s 0 PWL(0 0 110n 0 110.1n {vdd})
rrst rst_s rstn_a 50
* en: four enables, each rising 15 ns before a clock edge.
ven en_s 0 PWL(0 0
+ 210n 0   210.1n {vdd}  1510n {vdd}  1510.1n 0
+ 1710n 0  1710.1n {vdd} 3010n {vdd}  3010.1n 0
+ 3110n 0  3110.1n {vdd} 4410n {vdd}  4410.1n 0
+ 4510n 0  4510.1n {vdd} 4985n {vdd}  4985.1n 0)
ren en_s en_a 50
* cmp patterns: 000 until 1600 ns, 111 until 3060 ns, then 101.
vc2 c2_s 0 PWL(0 0 1600n 0 1600.1n {vdd} 3060n {vdd} 3060.1n {vdd})
vc1 c1_s 0 PWL(0 0 1600n 0 1600.1n {vdd} 3060n {vdd} 3060.1n 0)
vc0 c0_s 0 PWL(0 0 1600n 0 1600.1n {vdd} 3060n {vdd} 3060.1n {vdd})
rc2 c2_s c2_a 50
rc1 c1_s c1_a 50
rc0 c0_s c0_a 50

* Analog to digital at vdd/2, 10 ps delays (XSPICE would take 1 ns by default).
abin [clk_a rstn_a en_a c2_a c1_a c0_a] [clk rstn en c2 c1 c0] bin
.model bin adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* The logic. din = {cmp[2:0], en, rst_n, clk}, dout = {done, clkc, bias_en, half[2:0], code3, code2, code1};
* d_cosim takes each vector most significant bit first.
a_cal [c2 c1 c0 en rstn clk]
+ [done clkc bias_en h2 h1 h0 d3_4 d3_3 d3_2 d3_1 d3_0 d2_4 d2_3 d2_2 d2_1 d2_0 d1_4 d1_3 d1_2 d1_1 d1_0] cal_model
.model cal_model d_cosim simulation="build/cosim/ridgeband_cal_cosim.so" delay=100p

* Digital to analog at vdd, 100 ps edges, each output loaded with 5 fF.
about [done clkc bias_en h2 h1 h0 d3_4 d3_3 d3_2 d3_1 d3_0 d2_4 d2_3 d2_2 d2_1 d2_0 d1_4 d1_3 d1_2 d1_1 d1_0]
+ [a_done a_clkc a_bias_en a_h2 a_h1 a_h0 a_d3_4 a_d3_3 a_d3_2 a_d3_1 a_d3_0 a_d2_4 a_d2_3 a_d2_2 a_d2_1 a_d2_0
+ a_d1_4 a_d1_3 a_d1_2 a_d1_1 a_d1_0] bout
.model bout dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p
cl1 a_done 0 5f
cl2 a_clkc 0 5f
cl3 a_bias_en 0 5f
cl4 a_h2 0 5f
cl5 a_h1 0 5f
cl6 a_h0 0 5f
cl7 a_d3_4 0 5f
cl8 a_d3_3 0 5f
cl9 a_d3_2 0 5f
cl10 a_d3_1 0 5f
cl11 a_d3_0 0 5f
cl12 a_d2_4 0 5f
cl13 a_d2_3 0 5f
cl14 a_d2_2 0 5f
cl15 a_d2_1 0 5f
cl16 a_d2_0 0 5f
cl17 a_d1_4 0 5f
cl18 a_d1_3 0 5f
cl19 a_d1_2 0 5f
cl20 a_d1_1 0 5f
cl21 a_d1_0 0 5f

.control
set num_threads=1
tran 50p 5100n 0 1n
* codes and half as numbers (each bit counted high above vdd/2)
let code1 = 16*(v(a_d1_4) gt 0.6) + 8*(v(a_d1_3) gt 0.6) + 4*(v(a_d1_2) gt 0.6) + 2*(v(a_d1_1) gt 0.6) + (v(a_d1_0) gt 0.6)
let code2 = 16*(v(a_d2_4) gt 0.6) + 8*(v(a_d2_3) gt 0.6) + 4*(v(a_d2_2) gt 0.6) + 2*(v(a_d2_1) gt 0.6) + (v(a_d2_0) gt 0.6)
let code3 = 16*(v(a_d3_4) gt 0.6) + 8*(v(a_d3_3) gt 0.6) + 4*(v(a_d3_2) gt 0.6) + 2*(v(a_d3_1) gt 0.6) + (v(a_d3_0) gt 0.6)
let halfv = 4*(v(a_h2) gt 0.6) + 2*(v(a_h1) gt 0.6) + (v(a_h0) gt 0.6)
let outsum = code1 + code2 + code3 + halfv + (v(a_bias_en) gt 0.6) + (v(a_clkc) gt 0.6) + (v(a_done) gt 0.6)
* clkc rising edges, counted per enable window
let ck = v(a_clkc) gt 0.6
let np = length(ck)
let ck1 = ck[1,np-1]
let ck0 = ck[0,np-2]
let tt = time[1,np-1]
let rise = ck1 gt ck0
let w1 = rise * (tt gt 200n) * (tt lt 1600n)
let w2 = rise * (tt gt 1700n) * (tt lt 3100n)
let w3 = rise * (tt gt 3100n) * (tt lt 4500n)
let w4 = rise * (tt gt 4500n)
let clkc_n1 = mean(w1)*length(w1)
let clkc_n2 = mean(w2)*length(w2)
let clkc_n3 = mean(w3)*length(w3)
let clkc_n4 = mean(w4)*length(w4)
let dn = v(a_done) gt 0.6
let dr4 = (dn[1,np-1] gt dn[0,np-2]) * (tt gt 4500n)
let done_n4 = mean(dr4)*length(dr4)
print clkc_n1 clkc_n2 clkc_n3 clkc_n4 done_n4
* before reset and enable: everything low
meas tran out_idle find outsum at=190n
* enable 1 (en at 210 ns)
meas tran t_done1 when v(a_done)=0.6 rise=1
let en_done1_ns = (t_done1 - 210n)*1e9
print en_done1_ns
meas tran t_clkc1 when v(a_clkc)=0.6 rise=1
let en_clkc1_ns = (t_clkc1 - 210n)*1e9
print en_clkc1_ns
meas tran t_bias1 when v(a_bias_en)=0.6 rise=1
let en_bias1_ns = (t_bias1 - 210n)*1e9
print en_bias1_ns
meas tran t_half1 when v(a_h0)=0.6 rise=1
let half_done1_ns = (t_done1 - t_half1)*1e9
print half_done1_ns
meas tran code1_e1 find code1 at=1450n
meas tran code2_e1 find code2 at=1450n
meas tran code3_e1 find code3 at=1450n
meas tran half_e1 find halfv at=1450n
meas tran bias_e1 find v(a_bias_en) at=1450n
* en low at 1510 ns: off within 5 ns (no clock edge in between)
meas tran out_off1 find outsum at=1515n
* enable 2 (en at 1710 ns)
meas tran t_done2 when v(a_done)=0.6 rise=2
let en_done2_ns = (t_done2 - 1710n)*1e9
print en_done2_ns
meas tran code1_e2 find code1 at=2950n
meas tran code2_e2 find code2 at=2950n
meas tran code3_e2 find code3 at=2950n
meas tran half_e2 find halfv at=2950n
meas tran out_off2 find outsum at=3015n
* enable 3 (en at 3110 ns)
meas tran t_done3 when v(a_done)=0.6 rise=3
let en_done3_ns = (t_done3 - 3110n)*1e9
print en_done3_ns
meas tran code1_e3 find code1 at=4350n
meas tran code2_e3 find code2 at=4350n
meas tran code3_e3 find code3 at=4350n
meas tran half_e3 find halfv at=4350n
meas tran out_off3 find outsum at=4415n
* enable 4 (en at 4510 ns) cut short at 4985 ns, while the second clkc pulse is high (bit 4 decided
* at 4900 ns, bit 3 on trial): mid-search state, then everything off at once
meas tran code1_mid4 find code1 at=4980n
meas tran code2_mid4 find code2 at=4980n
meas tran code3_mid4 find code3 at=4980n
meas tran clkc_mid4 find v(a_clkc) at=4980n
meas tran bias_mid4 find v(a_bias_en) at=4980n
meas tran out_off4 find outsum at=4990n
meas tran out_end find outsum at=5090n
echo "cosim_smoke = finished"
.endc
.end
