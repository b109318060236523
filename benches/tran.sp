tran: whole amplifier at the rated drive, code 8
.include benches/amplifier.inc
.include benches/rated.inc
.param amplitude='sqrt(8*50*1e-3*pwr(10, prated_dbm/10))'

* source and load
vsource source 0 sin(0 {amplitude} 2.4e9)
rsource source rf_in 50
rload rf_out 0 50

.control
set num_threads=1
save v(rf_out) v(vdd_m) i(vmain) i(vpeak1) i(vpeak2)
* 84 steps a cycle, so that the ten-cycle window holds whole steps
tran 4.960317p 12.5n 0 4.960317p

* correlate the output over the last ten cycles
let phase = 2*pi*2.4e9*time
let in_phase = v(rf_out)*cos(phase)
let quadrature = v(rf_out)*sin(phase)
let supply = -(i(vmain)+i(vpeak1)+i(vpeak2))*v(vdd_m)
meas tran out_c avg in_phase from=8.333333333n to=12.5n
meas tran out_s avg quadrature from=8.333333333n to=12.5n
meas tran drain_w avg supply from=8.333333333n to=12.5n
let pout_w = (4*(out_c^2+out_s^2))/(2*50)
let pout_dbm = 10*log10(pout_w/1e-3)
let de_pct = 100*pout_w/drain_w
echo "pout_dbm = $&pout_dbm"
echo "de_pct = $&de_pct"
.endc
.end
