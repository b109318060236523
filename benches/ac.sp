ac: small-signal gain and stability at the quiescent point
.include spice/kowhai_core.spice
.include spice/kowhai_pa.spice

xpa rf_in rf_out vdd_m vdd_p1 vdd_p2 vdd 0 b13 b12 b11 b10 b23 b22 b21 b20 kowhai_pa

* 50-ohm ports
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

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

* gain at 2.4 GHz
sp lin 1 2.4e9 2.4e9
let gain_db = db(s_2_1)
let s11_db = db(s_1_1)
echo "gain_db = $&gain_db"
echo "s11_db = $&s11_db"

* least Rollett K from 0.1 to 10 GHz
sp dec 40 0.1e9 10e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
let k_min = vecmin(k)
echo "k_min = $&k_min"
.endc
.end
