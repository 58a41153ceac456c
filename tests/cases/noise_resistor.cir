* Resistor noise: a 50 Ohm source into a 1 kOhm load. onoise at v(a) is the thermal noise of
* 50 || 1000 Ohm: 4 k T (50 || 1000) V^2/Hz. Run at 290 K (16.85 C) and at 27 C.
V1 in 0 dc 0 ac 1
Rs in a 50
RL a 0 1k
.control
set num_threads=1
option temp=16.85
noise v(a) V1 lin 3 1e6 1e9
option temp=27
noise v(a) V1 lin 3 1e6 1e9
set filetype=ascii
write noise_resistor.raw noise1.all noise3.all
.endc
.end
