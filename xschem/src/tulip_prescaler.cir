.subckt tulip_prescaler vdd vss in out
* input stage, transparent while in is low
XM1 stack1 feedback vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1 $ two PMOS in series, so twice the NMOS width
XM2 first in stack1 vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1 $ same as its series partner
XM3 first feedback vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ pulls first low in the 250 ps low phase at 2 GHz with margin at ss
* precharged stage, evaluates while in is high
XM4 second in vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2 m=1 $ precharges second within the low phase, small to keep the load on in low
XM5 second first stack2 vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1 $ two NMOS in series, so twice the width of a single one
XM6 stack2 in vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1 $ same as its series partner
* output stage, evaluates while in is high
XM7 feedback second vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1 $ drives feedback high against its three gates and the buffer
XM8 feedback in stack3 vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1 $ two NMOS in series, as XM5 and XM6
XM9 stack3 second vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1 $ same as its series partner
* output buffer
XM10 middle feedback vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ light load on the dynamic feedback node
XM11 middle feedback vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ twice the NMOS for equal edges
XM12 out middle vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1 $ a fanout of four into the logic's clock buffer and its wire, about 20 fF
XM13 out middle vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 m=1 $ twice the NMOS for equal edges
* wire loads
C1 first vss 1f $ estimated wire load
C2 second vss 1f $ estimated wire load
C3 feedback vss 2f $ estimated wire load, three gates and the buffer
C4 middle vss 1f $ estimated wire load
.ends
