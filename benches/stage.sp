* stage: the cell of stages 2 and 3 (lna_stage) alone at its design bias, 10 mA x T / 300.15 K
* (benches/stage.inc).
xs bp bn cp cn vcasn 0 lna_stage
btg itg 0 V = 10e-3 * (temper + 273.15) / 300.15
.include benches/stage.inc
.end
