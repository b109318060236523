cap_mim_m3_1 area and edge capacitance
xsmall top_small 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xlarge top_large 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
vsmall top_small 0 dc 0 ac 1
vlarge top_large 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 2.4e9 2.4e9

* fit C = area A + edge P from a 10 um and a 30 um square
let small_ff = imag(-i(vsmall))/(2*pi*2.4e9)*1e15
let large_ff = imag(-i(vlarge))/(2*pi*2.4e9)*1e15
let area_ff_per_um2 = (large_ff - 3*small_ff)/600
let edge_ff_per_um = (small_ff - 100*area_ff_per_um2)/40
echo "mim_area_ff_per_um2 = $&area_ff_per_um2"
echo "mim_edge_ff_per_um = $&edge_ff_per_um"
.endc
.end
