quiescent: idle currents of every rail, no RF
.include benches/amplifier.inc

* source at rest and load
rsource 0 rf_in 50
rload rf_out 0 50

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
