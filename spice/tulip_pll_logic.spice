* PLL logic in d_cosim between bridges, for a deck that defines the model tulip_pll_cosim on the compiled RTL
.subckt tulip_pll_logic vdd vss reference prescaled reset_n ratio0 ratio1 ratio2 ratio3 up down divided

* Bridges switch at half the rail with 1 ps delay, because XSPICE bridges default to 1 ns. They take
* their levels from the parameter vdd, so the vdd pin carries only a light load.
ain [%v(reference) %v(prescaled) %v(reset_n) %v(ratio0) %v(ratio1) %v(ratio2) %v(ratio3)]
+ [d_reference d_prescaled d_reset_n d_ratio0 d_ratio1 d_ratio2 d_ratio3] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* d_cosim takes the first node of a vector as its top bit
alogic [d_ratio3 d_ratio2 d_ratio1 d_ratio0 d_reset_n d_prescaled d_reference] [d_divided d_down d_up]
+ tulip_pll_cosim

aout [d_up d_down d_divided] [out_up out_down out_divided] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p

* output resistance and load of about a standard cell's
rup out_up up 1k
rdown out_down down 1k
rdivided out_divided divided 1k
cup up vss 5f
cdown down vss 5f
cdivided divided vss 5f
rload vdd vss 1meg
.ends
