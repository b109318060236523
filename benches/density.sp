cascode current density at the knee
.param vc=2.5 ratio=2 vg=1.0
xcell d g c 0 pa_cell wl=100 nfl=20 wu={100*ratio} nfu={10*ratio}
vd d 0 0.6
vg g 0 {vg}
vc c 0 {vc}

* thick cascode device for its drain capacitance, 100 um at a 3.3 V drain
xthick dthick cthick sthick 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
vdthick dthick 0 dc 3.3 ac 1
vcthick cthick 0 2.5
vsthick sthick 0 0.3
.control
set num_threads=1

* sweep the main's cascode (2.5 V, upper twice the lower), uA per um at gates of 0.7 V plus 0.1 V an index
alterparam vc=2.5
alterparam ratio=2
reset
dc vg 0.7 1.5 0.1
let density = -i(vd)*1e6/100
let value = density[0]
echo "main_density_0 = $&value"
let value = density[1]
echo "main_density_1 = $&value"
let value = density[2]
echo "main_density_2 = $&value"
let value = density[3]
echo "main_density_3 = $&value"
let value = density[4]
echo "main_density_4 = $&value"
let value = density[5]
echo "main_density_5 = $&value"
let value = density[6]
echo "main_density_6 = $&value"
let value = density[7]
echo "main_density_7 = $&value"
let value = density[8]
echo "main_density_8 = $&value"

* sweep the peaks' cascode (1.9 V, upper 1.5 times the lower)
alterparam vc=1.9
alterparam ratio=1.5
reset
dc vg 0.7 1.5 0.1
let density = -i(vd)*1e6/100
let value = density[0]
echo "peak_density_0 = $&value"
let value = density[1]
echo "peak_density_1 = $&value"
let value = density[2]
echo "peak_density_2 = $&value"
let value = density[3]
echo "peak_density_3 = $&value"
let value = density[4]
echo "peak_density_4 = $&value"
let value = density[5]
echo "peak_density_5 = $&value"
let value = density[6]
echo "peak_density_6 = $&value"
let value = density[7]
echo "peak_density_7 = $&value"
let value = density[8]
echo "peak_density_8 = $&value"

* drain capacitance per um of g5v0d10v5
ac lin 1 2.4e9 2.4e9
let drain_ff = imag(-i(vdthick))/(2*pi*2.4e9)/100*1e15
echo "drain_ff_per_um = $&drain_ff"
.endc
.end
