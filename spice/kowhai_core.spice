* kowhai-triad output core

.subckt kowhai_core g_m g_p1 g_p2 d_m d_p1 d_p2 vcas_m vcas_p ibias_m ibias_p1 ibias_p2
+ idac1 idac2 trim1_3 trim1_2 trim1_1 trim1_0 trim2_3 trim2_2 trim2_1 trim2_0 vdd vss

* cells, widths from design/procedure.tcl
* The main's lower device is 100 fingers of 3.2 um, so that two fingers are its replica at 1/50.
xmain d_m g_m vcas_m vss pa_cell wl=320 nfl=100 wu=600 nfu=64
xpeak1 d_p1 g_p1 vcas_p vss pa_cell wl=660 nfl=132 wu=990 nfu=99
xpeak2 d_p2 g_p2 cas_p2 vss pa_cell wl=3250 nfl=650 wu=1630 nfu=163

* peak-2's cascode gate stopper, 6 ohm in two met1 segments
* The drains couple to their middle nodes through 99 to 262 fF of wiring, and with a stiff
* cascode gate the output then shows negative resistance from 6 to 10 GHz. Peak-2's stopper
* alone holds K above 1 at every corner from 3 ohm, and 6 ohm leaves 4 ohm at -40 C with low
* resistors.
rstop_p2a vcas_p stop_p2 sky130_fd_pr__res_generic_m1 w=5 l=121
rstop_p2b stop_p2 cas_p2 sky130_fd_pr__res_generic_m1 w=5 l=121

* replicas
* Each is a cascode copy of its cell, upper at the cell's width ratio, so that its lower device
* sees the cell's drain voltage. The main is 1/50 of its cell, 40 uA for 2 mA.
xrep_m vrep_m ibias_m vcas_m vdd vss replica w=6.4 nf=2 wu=12 nfu=2 wf=4 nff=1 lr=0.15
* peaks near their cells' crest density at onset, in the cells' 5 um fingers
xrep_p1 vrep_p1 ibias_p1 vcas_p vdd vss replica w=5 nf=1 wu=7.5 nfu=1 wf=100 nff=10 lr=0.15
xrep_p2 vrep_p2 ibias_p2 cas_p2 vdd vss replica w=15 nf=3 wu=7.5 nfu=1 wf=100 nff=10 lr=0.15

* trim DACs, 11 pedestal units plus the code into 560 ohm
* peak-1: 35 uA units, a 0.35 V shift at code 8 puts the gate near 0.39 V
xdac1 vrep_p1 gbias_p1 idac1 trim1_3 trim1_2 trim1_1 trim1_0 vss trim_dac nr=4 wref=22.6 nfref=5
+ wunit=80 nfunit=16 wsw=6 ncap=1
* peak-2: 54 uA units, a 0.52 V shift at code 8 puts the gate near 0.16 V
xdac2 vrep_p2 gbias_p2 idac2 trim2_3 trim2_2 trim2_1 trim2_0 vss trim_dac nr=4 wref=18.6
+ wunit=100 nfunit=20 wsw=8 ncap=1

* main replica loop
* Hold 130 uA in the main's follower and put the loop's dominant pole on ibias_m (2.9 pF),
* because with only the replica's own 40 uA the 1 pF on vrep_m rings.
xpull_m vrep_m vss vss sky130_fd_pr__res_high_po_0p35 L=4.3 mult=1 m=1
xcomp_m ibias_m vss sky130_fd_pr__cap_mim_m3_1 W=38 L=38 MF=1 m=1
xcdec_m vrep_m vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* gate feeds, each below 2 ns with its gate
xfeed_m vrep_m g_m vss sky130_fd_pr__res_high_po W=1.41 L=3.5 mult=1 m=1
xfeed_p1 gbias_p1 g_p1 vss sky130_fd_pr__res_high_po W=1.41 L=3.5 mult=1 m=1
xfeed_p2 gbias_p2 g_p2 vss sky130_fd_pr__res_high_po W=5.73 L=4.3 mult=1 m=1

.ends kowhai_core
