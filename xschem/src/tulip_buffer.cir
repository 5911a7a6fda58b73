.subckt tulip_buffer vdd vss in out
* first inverter
XM1 mid in vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1 $ fanout of three from the shaper
XM2 mid in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 m=1 $ twice the NMOS for equal edges
* output inverter
XM3 out mid vss vss sg13_lv_nmos w=6u l=0.13u ng=6 m=1 $ 100 fF with 30 ps edges
XM4 out mid vdd vdd sg13_lv_pmos w=12u l=0.13u ng=12 m=1 $ twice the NMOS for equal edges
* wire load
C1 mid vss 5f $ estimated wire load
.ends
