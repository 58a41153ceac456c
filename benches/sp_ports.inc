* sp_ports.inc: the two 50 Ohm ports of the .sp benches (sp, sp_shared, the model bench, the wake bench's final .sp),
* each referenced to its own pad's ground: port 1 at RFIN against VSS (node 0, the RFIN pad's ground), port 2 at
* RFOUT against VSSO (the RFOUT pad's ground, which meets VSS only through the die's plane).
vp1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
vp2 RFOUT VSSO dc 0 ac 0 portnum 2 z0 50
