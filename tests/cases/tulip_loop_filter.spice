* made by xschem 3.4.7 (make netlists) from xschem/tulip_loop_filter.sch, with the pump's current and the filter sized for the loop's margin
.subckt tulip_loop_filter vctrl vss
*.PININFO vctrl:B vss:B
XR1 vctrl mid vss rppd w=2e-6 l=15e-6 m=1 b=0
XC1a mid vss cap_cmim w=70.7e-6 l=70.7e-6 m=1
XC1b mid vss cap_cmim w=70.7e-6 l=70.7e-6 m=1
XC1c mid vss cap_cmim w=70.7e-6 l=70.7e-6 m=1
XC1d mid vss cap_cmim w=70.7e-6 l=70.7e-6 m=1
XC1e mid vss cap_cmim w=70.7e-6 l=70.7e-6 m=1
XC1f mid vss cap_cmim w=70.7e-6 l=70.7e-6 m=1
XC1g mid vss cap_cmim w=70.7e-6 l=70.7e-6 m=1
XC1h mid vss cap_cmim w=70.7e-6 l=70.7e-6 m=1
XC1i mid vss cap_cmim w=70.7e-6 l=70.7e-6 m=1
XC1j mid vss cap_cmim w=70.7e-6 l=70.7e-6 m=1
XC1k mid vss cap_cmim w=70.7e-6 l=70.7e-6 m=1
XC1l mid vss cap_cmim w=70.7e-6 l=70.7e-6 m=1
XC2 vctrl vss cap_cmim w=44.7e-6 l=44.7e-6 m=1
.ends
