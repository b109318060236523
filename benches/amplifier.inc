* kowhai_pa on its supplies, code 8 on both DACs
.include spice/kowhai_core.spice
.include spice/kowhai_pa.spice

xpa rf_in rf_out vdd_m vdd_p1 vdd_p2 vdd 0 b13 b12 b11 b10 b23 b22 b21 b20 kowhai_pa

* supplies
vmain vdd_m 0 {vdd}
vpeak1 vdd_p1 0 {vdd}
vpeak2 vdd_p2 0 {vdd}
vbias vdd 0 {vdd}

* code pins through 1 kohm
vcode_high code_high 0 {vdig}
rb13 code_high b13 1k
rb12 0 b12 1k
rb11 0 b11 1k
rb10 0 b10 1k
rb23 code_high b23 1k
rb22 0 b22 1k
rb21 0 b21 1k
rb20 0 b20 1k
