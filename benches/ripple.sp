ripple: cascode gate ripple at P_rated + 3 dB, code 8
.include benches/amplifier.inc
.include benches/rated.inc
.param amplitude='sqrt(8*50*1e-3*pwr(10, (prated_dbm + 3)/10))'

* source and load
vsource source 0 sin(0 {amplitude} 2.4e9)
rsource source rf_in 50
rload rf_out 0 50

.control
set num_threads=1
save v(xpa.vcas_m) v(xpa.vcas_p) v(xpa.xcore.cas_p2)
* 84 steps a cycle, and 60 cycles, so that both lines have settled before the last ten
tran 4.960317p 25n 0 4.960317p

* peak to peak over the last ten cycles
meas tran m_high max v(xpa.vcas_m) from=20.833333n to=25n
meas tran m_low min v(xpa.vcas_m) from=20.833333n to=25n
meas tran p_high max v(xpa.vcas_p) from=20.833333n to=25n
meas tran p_low min v(xpa.vcas_p) from=20.833333n to=25n
meas tran p2_high max v(xpa.xcore.cas_p2) from=20.833333n to=25n
meas tran p2_low min v(xpa.xcore.cas_p2) from=20.833333n to=25n
let vcas_m_ripple_v = m_high - m_low
let vcas_p_ripple_v = p_high - p_low
let cas_p2_ripple_v = p2_high - p2_low

* worst line, with peak-2's own gate behind its stopper
let cascode_ripple_v = vcas_m_ripple_v
if vcas_p_ripple_v > cascode_ripple_v
  let cascode_ripple_v = vcas_p_ripple_v
end
if cas_p2_ripple_v > cascode_ripple_v
  let cascode_ripple_v = cas_p2_ripple_v
end
echo "vcas_m_ripple_v = $&vcas_m_ripple_v"
echo "vcas_p_ripple_v = $&vcas_p_ripple_v"
echo "cas_p2_ripple_v = $&cas_p2_ripple_v"
echo "cascode_ripple_v = $&cascode_ripple_v"
.endc
.end
