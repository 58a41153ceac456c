* stage1: stage 1 (lna_stage1) alone at its design bias, 8 mA x T / 300.15 K (benches/stage.inc).
xs bp bn cp cn vcasn 0 lna_stage1
btg itg 0 V = 8e-3 * (temper + 273.15) / 300.15
.include benches/stage.inc
.end
