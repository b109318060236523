drain: drain capacitance of each cell at rest, codes 8
.include spice/kowhai_core.spice
xbias vdd 0 ibias_m ibias_p1 ibias_p2 idac1 idac2 idrv vcas_d vcas_m vcas_p bias_gen
xmirror idrv idrv 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1
xcore g_m g_p1 g_p2 d_m d_p1 d_p2 vcas_m vcas_p ibias_m ibias_p1 ibias_p2 idac1 idac2
+ hi 0 0 0 hi 0 0 0 vdd 0 kowhai_core
vhi hi 0 {vdig}
vbias vdd 0 {vdd}
vdm d_m 0 dc {vdd} ac 1
vd1 d_p1 0 dc {vdd} ac 0
vd2 d_p2 0 dc {vdd} ac 0
.control
set num_threads=1
ac lin 1 2.4e9 2.4e9
let cm = imag(-i(vdm))/(2*pi*2.4e9)*1e15
echo "cd_main_ff = $&cm"
alter vdm ac=0
alter vd1 ac=1
ac lin 1 2.4e9 2.4e9
let c1 = imag(-i(vd1))/(2*pi*2.4e9)*1e15
echo "cd_peak1_ff = $&c1"
alter vd1 ac=0
alter vd2 ac=1
ac lin 1 2.4e9 2.4e9
let c2 = imag(-i(vd2))/(2*pi*2.4e9)*1e15
echo "cd_peak2_ff = $&c2"
.endc
.end
