ac: small-signal gain and stability at the quiescent point
.include benches/amplifier.inc

* 50-ohm ports
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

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
