core: main idle current of the drawn core from a fixed replica current
xcore g_m g_p1 g_p2 d_m d_p1 d_p2 vcas_m vcas_p ibias_m ibias_p1 ibias_p2 idac1 idac2
+ t13 t12 t11 t10 t23 t22 t21 t20 vdd 0 kowhai_core

* supply, drains, cascode gates and codes
vsupply vdd 0 {vdd}
vmain d_m 0 {vdd}
vpeak1 d_p1 0 {vdd}
vpeak2 d_p2 0 {vdd}
vcasm vcas_m 0 2.5
vcasp vcas_p 0 1.9
vcode t13 0 {vdig}
rcode2 t12 0 1k
rcode1 t11 0 1k
rcode0 t10 0 1k
rcode23 t23 t13 1k
rcode22 t22 0 1k
rcode21 t21 0 1k
rcode20 t20 0 1k

* replica and DAC reference currents, 40 uA for a main idle of 2 mA
irepm 0 ibias_m 40u
irep1 0 ibias_p1 40u
irep2 0 ibias_p2 40u
idac1 0 idac1 10u
idac2 0 idac2 10u

.control
set num_threads=1
save vmain#branch
tran 1n 200n 0 5n
meas tran main_idle avg vmain#branch from=150n to=200n
let main_idle_ma = -1000 * main_idle
echo "main_idle_ma = $&main_idle_ma"
.endc
.end
