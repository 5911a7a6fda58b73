* made by xschem 3.4.7 (make netlists) from xschem/tulip_core.sch of commit acebb38, the cell before it was drawn
.subckt tulip_core vdd33 vss vg vsink vring vrep vp
*.PININFO vdd33:B vss:B vg:B vsink:B vring:B vrep:B vp:B
XM1 dmain vg vring vss sg13_hv_nmos w=48u l=0.45u ng=8 m=1
XM2 vdd33 vcas dmain vss sg13_hv_nmos w=96u l=0.45u ng=8 m=1
XM3 drep vg vrep vss sg13_hv_nmos w=6u l=0.45u ng=1 m=1
XM4 vdd33 vcas drep vss sg13_hv_nmos w=12u l=0.45u ng=1 m=1
XR1 vdd33 vcas vss rhigh w=0.5e-6 l=36e-6 m=1 b=0
XC1 vcas vss cap_cmim w=14e-6 l=14e-6 m=1
XM5 vring vsink vss vss sg13_lv_nmos w=16u l=1u ng=8 m=1
XM6 vrep vsink vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XM7 vod vp tail vss sg13_lv_nmos w=4u l=0.13u ng=8 m=1
XM8 vo vm tail vss sg13_lv_nmos w=4u l=0.13u ng=8 m=1
XM9 vod vod vring vring sg13_lv_pmos w=6u l=0.13u ng=8 m=1
XM10 vo vod vring vring sg13_lv_pmos w=6u l=0.13u ng=8 m=1
XM11 tail vring vss vss sg13_lv_nmos w=6u l=0.13u ng=8 m=1
XM12 vp vo vss vss sg13_lv_nmos w=4u l=0.13u ng=8 m=1
XM13 vp vo vring vring sg13_lv_pmos w=8u l=0.13u ng=8 m=1
XM14 vm vp vss vss sg13_lv_nmos w=4u l=0.13u ng=8 m=1
XM15 vm vp vring vring sg13_lv_pmos w=8u l=0.13u ng=8 m=1
XM16 rod vp rtail vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM17 ro vm rtail vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM18 rod rod vrep vrep sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XM19 ro rod vrep vrep sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XM20 rtail vrep vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
XM21 rp vo vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM22 rp vo vrep vrep sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM23 rm vp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM24 rm vp vrep vrep sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM25 vss ro vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM26 vrep ro vrep vrep sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM27 vss rp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM28 vrep rp vrep vrep sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM29 vss rm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
