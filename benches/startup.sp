startup: main idle after a supply ramp from zero, over its value with the reference forced on
.include spice/kowhai_core.spice
.include spice/kowhai_pa.spice

* ramped copy, every node from zero
xramp rf_in_r rf_out_r vdd_m_r vdd_p1_r vdd_p2_r vdd_r 0 r13 r12 r11 r10 r23 r22 r21 r20 kowhai_pa
rsource_r 0 rf_in_r 50
rload_r rf_out_r 0 50
vmain_r vdd_m_r 0 pwl(0 0 1u {vdd})
vpeak1_r vdd_p1_r 0 pwl(0 0 1u {vdd})
vpeak2_r vdd_p2_r 0 pwl(0 0 1u {vdd})
vbias_r vdd_r 0 pwl(0 0 1u {vdd})
vcode_r code_r 0 pwl(0 0 1u {vdig})

* forced copy, supplies on and the reference core held on at the start
xforced rf_in_f rf_out_f vdd_m_f vdd_p1_f vdd_p2_f vdd_f 0 f13 f12 f11 f10 f23 f22 f21 f20 kowhai_pa
rsource_f 0 rf_in_f 50
rload_f rf_out_f 0 50
vmain_f vdd_m_f 0 {vdd}
vpeak1_f vdd_p1_f 0 {vdd}
vpeak2_f vdd_p2_f 0 {vdd}
vbias_f vdd_f 0 {vdd}
vcode_f code_f 0 {vdig}
.ic v(xforced.xbias.ngate_ptat)=1.0 v(xforced.xbias.pgate_ptat)={vdd-1.2}
+ v(xforced.xbias.ngate_ctat)=1.0 v(xforced.xbias.pgate_ctat)={vdd-1.2}

* code 8 on both DACs of both copies
rr13 code_r r13 1k
rr12 0 r12 1k
rr11 0 r11 1k
rr10 0 r10 1k
rr23 code_r r23 1k
rr22 0 r22 1k
rr21 0 r21 1k
rr20 0 r20 1k
rf13 code_f f13 1k
rf12 0 f12 1k
rf11 0 f11 1k
rf10 0 f10 1k
rf23 code_f f23 1k
rf22 0 f22 1k
rf21 0 f21 1k
rf20 0 f20 1k

.control
set num_threads=1
save i(vmain_r) i(vmain_f)
tran 5n 10u 0 10n uic

* compare the main idle currents over the last microsecond
meas tran ramped avg i(vmain_r) from=9u to=10u
meas tran forced avg i(vmain_f) from=9u to=10u
let bias_ratio = ramped/forced
let main_idle_ramped_ma = -1e3*ramped
let main_idle_forced_ma = -1e3*forced
echo "bias_ratio = $&bias_ratio"
echo "main_idle_ramped_ma = $&main_idle_ramped_ma"
echo "main_idle_forced_ma = $&main_idle_forced_ma"
.endc
.end
