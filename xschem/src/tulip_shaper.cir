.subckt tulip_shaper vdd vss in out
* coupling
XC1 in mid cap_cmim w=9e-6 l=9e-6 m=1 $ about 120 fF, ten times the inverter input
* self-biased inverter
XM1 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ crowbar current near 0.15 mA at trip
XM2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1 $ twice the NMOS, trip near vdd/2
XR1 out mid vss rhigh w=0.5e-6 l=30e-6 m=1 b=0 $ about 80 kOhm, R times Cc under 10 ns
* wire load
C1 mid vss 3f $ estimated wire load
.ends
