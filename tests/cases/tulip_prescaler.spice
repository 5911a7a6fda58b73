* made by xschem 3.4.7 (make netlists) from xschem/tulip_prescaler.sch of commit fdd2ea5, the cell before it was drawn
.subckt tulip_prescaler vdd vss in out
*.PININFO vdd:B vss:B in:B out:B
XM1 stack1 feedback vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1
XM2 first in stack1 vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1
XM3 first feedback vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM4 second in vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2 m=1
XM5 second first stack2 vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XM6 stack2 in vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XM7 feedback second vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1
XM8 feedback in stack3 vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XM9 stack3 second vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XM10 middle feedback vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM11 middle feedback vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM12 out middle vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XM13 out middle vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 m=1
C1 first vss 1f m=1
C2 second vss 1f m=1
C3 feedback vss 2f m=1
C4 middle vss 1f m=1
.ends
