* Noise-figure cases at 290 K (16.85 C), each source resistor noiseless (noisy=0) so that
* inoise^2 holds only the added noise:
*  1) 50 Ohm into a 1 kOhm load: F = 1 + 50/1000 = 1.05 (0.212 dB)
*  2) a lossless path (series L) into a 1 MOhm load: F = 1 + 50/1e6 (0.0002 dB, about 0 dB)
*  3) a matched 50 Ohm pi attenuator, voltage ratio 2 (loss L = 4), into a noiseless 50 Ohm load:
*     shunts 50 (2+1)/(2-1) = 150 Ohm, series 50 (4-1)/(2*2) = 37.5 Ohm: F = L = 4 (6.0206 dB)
V1 in1 0 dc 0 ac 1
Rs1 in1 a1 50 noisy=0
RL1 a1 0 1k
V2 in2 0 dc 0 ac 1
Rs2 in2 a2 50 noisy=0
L2 a2 b2 1n
RL2 b2 0 1meg
V3 in3 0 dc 0 ac 1
Rs3 in3 a3 50 noisy=0
Rp1 a3 0 150
Rser a3 b3 37.5
Rp2 b3 0 150
RL3 b3 0 50 noisy=0
.control
set num_threads=1
option temp=16.85
noise v(a1) V1 lin 3 1e6 1e9
noise v(b2) V2 lin 3 1e6 1e9
noise v(b3) V3 lin 3 1e6 1e9
set filetype=ascii
write noise_nf.raw noise1.all noise3.all noise5.all
.endc
.end
