ac_on: stability with both peaking cells held on
.include benches/amplifier.inc

* peaking gates held at 0.7 V through 10 uH, open at RF
.param gate_on=0.7
lhold1 xpa.g_p1 hold 10u
lhold2 xpa.g_p2 hold 10u
vhold hold 0 {gate_on}

* 50-ohm ports
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1

* operating point of the peaks
op
let peak1_on_ma = -1e3*i(vpeak1)
let peak2_on_ma = -1e3*i(vpeak2)
echo "peak1_on_ma = $&peak1_on_ma"
echo "peak2_on_ma = $&peak2_on_ma"

* gain at 2.4 GHz
sp lin 1 2.4e9 2.4e9
let gain_on_db = db(s_2_1)
echo "gain_on_db = $&gain_on_db"

* least Rollett K from 0.1 to 10 GHz
sp dec 40 0.1e9 10e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
let k_min_on = vecmin(k)
echo "k_min_on = $&k_min_on"
.endc
.end
