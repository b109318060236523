* netlist that already defines the core, as an extracted one does
.subckt coil p m L=5n
L1 p m {L}
.ends
.SUBCKT kowhai_core g_m g_p1 g_p2 vss
R1 g_m vss 1k
.ENDS
