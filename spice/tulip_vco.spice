* Tulip-ring regulated ring VCO, top level
.subckt tulip_vco vdd33 vdd vss vctrl en clk
xshift vdd33 vdd vss en en33 en33b tulip_level_shift
xbias vdd33 vss en33 en33b vclamp vsink iea tulip_bias
xamp vdd33 vss en33 en33b iea vctrl vrep vring vclamp vg tulip_error_amp
xcore vdd33 vss vg vsink vring vrep vp tulip_core
xshaper vdd vss vp shaped tulip_shaper
xbuffer vdd vss shaped clk tulip_buffer

* ring supply decap, 17 pF
xdecap1 vring vss cap_cmim w=75e-6 l=75e-6 m=1
xdecap2 vring vss cap_cmim w=75e-6 l=75e-6 m=1

* replica filter, 1/8 of the decap
xrepcap vrep vss cap_cmim w=37.5e-6 l=37.5e-6 m=1
.ends tulip_vco
