# lna_stage1: the drawn core of stage 1, one differential npn13G2 cascode, 4 x Nx=1 per side per device (Magic
# Tcl, run by `make layout` from build/layout; writes build/layout/lna_stage1.gds). The drawing is the shared
# one of layout/lib/cascode_stage.tcl, with four column pairs: 16 npn13G2, 4 tail units, RCD, CCD0/1, RDD0/1.
set cell  lna_stage1
set npair 4
# slow_hot operating point of stage 1 (signoff sim signoff/lna_stage1.toml stage1 --corner slow_hot, and the
# same deck rerun by hand for the branch currents, on the stage as first drawn): 9.546 mA (8 mA x PTAT at 85 C),
# base 20.2 uA a side (5.05 uA a device), V(E) 0.3955 V over 4 units: 165.7 Ohm a unit
set i_stage 9.546
set i_base  0.00505
set r_unit  165.7
source [file join [file dirname [file normalize [info script]]] lib cascode_stage.tcl]
