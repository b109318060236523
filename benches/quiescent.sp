quiescent: idle currents of every rail, no RF
.include spice/kowhai_core.spice
.include spice/kowhai_pa.spice

xpa rf_in rf_out vdd_m vdd_p1 vdd_p2 vdd 0 b13 b12 b11 b10 b23 b22 b21 b20 kowhai_pa

* source at rest and load
rsource 0 rf_in 50
rload rf_out 0 50

* supplies
vmain vdd_m 0 {vdd}
vpeak1 vdd_p1 0 {vdd}
vpeak2 vdd_p2 0 {vdd}
vbias vdd 0 {vdd}

* code 8 on both DACs
vcode_high code_high 0 {vdig}
rb13 code_high b13 1k
rb12 0 b12 1k
rb11 0 b11 1k
rb10 0 b10 1k
rb23 code_high b23 1k
rb22 0 b22 1k
rb21 0 b21 1k
rb20 0 b20 1k

.control
set num_threads=1
save i(vmain) i(vpeak1) i(vpeak2) i(vbias) i(vcode_high)
tran 50p 200n 0 1n

* average the last 100 ns, since an operating point that failed would look settled
meas tran main_a avg i(vmain) from=100n to=200n
meas tran peak1_a avg i(vpeak1) from=100n to=200n
meas tran peak2_a avg i(vpeak2) from=100n to=200n
meas tran bias_a avg i(vbias) from=100n to=200n
meas tran code_a avg i(vcode_high) from=100n to=200n
let main_idle_ma = -1e3*main_a
let peak1_idle_ma = -1e3*peak1_a
let peak2_idle_ma = -1e3*peak2_a
let bias_driver_ma = -1e3*bias_a
let iq_ma = -1e3*(main_a+peak1_a+peak2_a+bias_a+code_a)
echo "iq_ma = $&iq_ma"
echo "main_idle_ma = $&main_idle_ma"
echo "peak1_idle_ma = $&peak1_idle_ma"
echo "peak2_idle_ma = $&peak2_idle_ma"
echo "bias_driver_ma = $&bias_driver_ma"
.endc
.end
