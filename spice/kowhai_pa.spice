* kowhai-triad power amplifier

.subckt kowhai_pa rf_in rf_out vdd_m vdd_p1 vdd_p2 vdd vss
+ trim1_3 trim1_2 trim1_1 trim1_0 trim2_3 trim2_2 trim2_1 trim2_0

* input path
xdriver rf_in drv_out idrv vcas_d vdd vss driver
xsplitter drv_out g_m g_p1 g_p2 vss splitter

* bias
xbias vdd vss ibias_m ibias_p1 ibias_p2 idac1 idac2 idrv vcas_d vcas_m vcas_p bias_gen

* drawn core
xcore g_m g_p1 g_p2 d_m d_p1 d_p2 vcas_m vcas_p ibias_m ibias_p1 ibias_p2 idac1 idac2
+ trim1_3 trim1_2 trim1_1 trim1_0 trim2_3 trim2_2 trim2_1 trim2_0 vdd vss kowhai_core

* output network
xcombiner d_m d_p1 d_p2 vdd_m vdd_p1 vdd_p2 rf_out vss combiner

* estimated wire loads between blocks
cw_in rf_in vss 30f
cw_drv drv_out vss 30f
cw_gm g_m vss 20f
cw_gp1 g_p1 vss 20f
cw_gp2 g_p2 vss 30f
cw_dm d_m vss 30f
cw_dp1 d_p1 vss 30f
cw_dp2 d_p2 vss 30f
cw_out rf_out vss 40f
.ends kowhai_pa
