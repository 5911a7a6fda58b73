.subckt tulip_level_shift vdd33 vdd vss en en33 en33b
* input buffer on vdd
XM1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ small input load
XM2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ twice the NMOS
XM3 enl enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ drives the hv pull-down gate
XM4 enl enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ twice the NMOS
* pull-downs
XM5 en33b enl vss vss sg13_hv_nmos w=8u l=0.45u ng=4 m=1 $ flips the latch with 0.3 V overdrive at ss_cold
XM6 en33 enb vss vss sg13_hv_nmos w=10u l=0.45u ng=4 m=1 $ wider than XM5, more leakage toward en33 low
* cross-coupled load
XM7 en33b en33 vdd33 vdd33 sg13_hv_pmos w=0.6u l=1u ng=1 m=1 $ weak, set by the 0.3 V overdrive of XM5
XM8 en33 en33b vdd33 vdd33 sg13_hv_pmos w=0.4u l=1u ng=1 m=1 $ weaker than XM7, power-up bias toward en33 low
* power-up default
XM9 en33 en33b vss vss sg13_hv_nmos w=0.3u l=4u ng=1 m=1 $ long channel, holds en33 low while vdd is absent
XM10 vdd33 en33b vdd33 vdd33 sg13_hv_pmos w=2u l=2u ng=1 m=1 $ gate cap to the rail, en33b rises with vdd33
XM11 vss en33 vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1 $ gate cap to ground, en33 stays low on a fast ramp
.ends
