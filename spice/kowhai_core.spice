* kowhai-triad output core

.subckt kowhai_core g_m g_p1 g_p2 d_m d_p1 d_p2 vcas_m vcas_p ibias_m ibias_p1 ibias_p2
+ idac1 idac2 trim1_3 trim1_2 trim1_1 trim1_0 trim2_3 trim2_2 trim2_1 trim2_0 vss

* cells, widths from design/procedure.tcl
xmain d_m g_m vcas_m vss pa_cell wl=320 nfl=64 wu=640 nfu=64
xpeak1 d_p1 g_p1 vcas_p vss pa_cell wl=660 nfl=132 wu=990 nfu=99
xpeak2 d_p2 g_p2 vcas_p vss pa_cell wl=3250 nfl=650 wu=1630 nfu=163

* main replica at the main's idle density, 40 uA for 2 mA with the cell's higher drain
xrep_m ibias_m vss replica w=9.6 nf=2
* peak replicas at each cell's crest density at onset (about 8.6 and 2.5 uA/um)
xrep_p1 ibias_p1 vss replica w=4.6 nf=2
xrep_p2 ibias_p2 vss replica w=16 nf=4

* trim DACs, code-8 shifts of 0.43 V (peak-1) and 0.52 V (peak-2) put the gates near 0.33 and 0.16 V
* The level shifts are drawn as nine units whose heads add resistance, so their lengths are
* 10.3 um shorter than a single resistor's for the same shift.
xdac1 ibias_p1 gbias_p1 idac1 trim1_3 trim1_2 trim1_1 trim1_0 vss trim_dac rl=151.7
xdac2 ibias_p2 gbias_p2 idac2 trim2_3 trim2_2 trim2_1 trim2_0 vss trim_dac rl=186.7

* main bias node decoupling, 2 pF
xcdec_m ibias_m vss sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1

* gate feeds, each below 2 ns with its gate
xfeed_m ibias_m g_m vss sky130_fd_pr__res_high_po W=1.41 L=3.5 mult=1 m=1
xfeed_p1 gbias_p1 g_p1 vss sky130_fd_pr__res_high_po W=1.41 L=3.5 mult=1 m=1
xfeed_p2 gbias_p2 g_p2 vss sky130_fd_pr__res_high_po W=5.73 L=4.3 mult=1 m=1

.ends kowhai_core
