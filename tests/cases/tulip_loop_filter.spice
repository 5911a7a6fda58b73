* made by xschem 3.4.7 (make netlists) from xschem/tulip_loop_filter.sch of commit 0bc61f2
.subckt tulip_loop_filter vctrl vss
*.PININFO vctrl:B vss:B
XR1 vctrl mid vss rppd w=2e-6 l=24e-6 m=1 b=0
XC1a mid vss cap_cmim w=73e-6 l=73e-6 m=1
XC1b mid vss cap_cmim w=73e-6 l=73e-6 m=1
XC1c mid vss cap_cmim w=73e-6 l=73e-6 m=1
XC1d mid vss cap_cmim w=73e-6 l=73e-6 m=1
XC1e mid vss cap_cmim w=73e-6 l=73e-6 m=1
XC1f mid vss cap_cmim w=73e-6 l=73e-6 m=1
XC2 vctrl vss cap_cmim w=50e-6 l=50e-6 m=1
.ends
