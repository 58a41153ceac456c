# lna_stage: the drawn core of stages 2 and 3, one differential npn13G2 cascode, 5 x Nx=1 per side per device
# (Magic Tcl, run by `make layout` from build/layout; writes build/layout/lna_stage.gds). The drawing is the
# shared one of layout/lib/cascode_stage.tcl, with five column pairs: 20 npn13G2, 5 tail units, RCD, CCD0/1,
# RDD0/1.
set cell  lna_stage
set npair 5
# slow_hot operating point: the stage bench (signoff run signoff/lna_stage.toml, slow_hot) sets 11.93 mA (10 mA x
# PTAT at 85 C; istage 11.925 mA); the base current a device and the tail unit's R are stage 1's hand-run figures
# (layout/lna_stage1.tcl: the same devices at the same density, the same unit), not rerun for this cell
set i_stage 11.93
set i_base  0.00505
set r_unit  165.7
source [file join [file dirname [file normalize [info script]]] lib cascode_stage.tcl]
