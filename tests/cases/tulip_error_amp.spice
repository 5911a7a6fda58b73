* made by xschem 3.4.7 (make netlists) from xschem/tulip_error_amp.sch of commit acebb38, the cell before it was drawn
.subckt tulip_error_amp vdd33 vss en33 en33b iref vctrl vrep vring vclamp vg
*.PININFO vdd33:B vss:B en33:B en33b:B iref:B vctrl:B vrep:B vring:B vclamp:B vg:B
XM1 iref iref vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XM2 pbias iref vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XM3 pbias pbias vdd33 vdd33 sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XM4 steer_tail pbias vdd33 vdd33 sg13_hv_pmos w=16u l=0.5u ng=4 m=1
XM43 vcasn pbias vdd33 vdd33 sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XM44 vcasn vcasn vss vss sg13_hv_nmos w=0.5u l=2u ng=1 m=1
XM5 amp_tail vring steer_tail vdd33 sg13_hv_pmos w=66u l=1u ng=11 m=1
XM6 vss vclamp steer_tail vdd33 sg13_hv_pmos w=64u l=1u ng=8 m=1
XR1 steer_tail trim vss rppd w=0.5e-6 l=120e-6 m=1 b=0
XM7 vss vss trim vdd33 sg13_hv_pmos w=2u l=1u ng=1 m=1
XM8 fast_tail pbias vdd33 vdd33 sg13_hv_pmos w=3u l=0.5u ng=1 m=1
XM9 vss vring fast_tail vdd33 sg13_hv_pmos w=48u l=1u ng=6 m=1
XM10 fast_out vclamp fast_tail vdd33 sg13_hv_pmos w=48u l=1u ng=6 m=1
XM11 int_tail pbias vdd33 vdd33 sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XM12 int_mirror vring int_tail int_tail sg13_hv_pmos w=16u l=1u ng=2 m=1
XM13 integrator vclamp int_tail int_tail sg13_hv_pmos w=16u l=1u ng=2 m=1
XM14 int_mirror int_mirror vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1
XM15 integrator int_mirror vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1
XM16 load_fb vrep amp_tail amp_tail sg13_hv_pmos w=16u l=0.5u ng=2 m=1
XM17 load_ctrl vctrl amp_tail amp_tail sg13_hv_pmos w=16u l=0.5u ng=2 m=1
XM18 load_fb load_fb vss vss sg13_hv_nmos w=4u l=0.5u ng=2 m=1
XM19 pullup_cas load_fb vss vss sg13_hv_nmos w=4u l=0.5u ng=2 m=1
XM41 pullup_gate vcasn pullup_cas vss sg13_hv_nmos w=8u l=0.5u ng=2 m=1
XM20 pullup_gate pullup_gate vdd33 vdd33 sg13_hv_pmos w=16u l=1u ng=4 m=1
XM21 vg pullup_gate vdd33 vdd33 sg13_hv_pmos w=32u l=1u ng=8 m=1
XM22 load_ctrl load_ctrl vss vss sg13_hv_nmos w=4u l=0.5u ng=2 m=1
XM23 pulldown_cas load_ctrl vss vss sg13_hv_nmos w=8u l=0.5u ng=4 m=1
XM42 vg vcasn pulldown_cas vss sg13_hv_nmos w=16u l=0.5u ng=4 m=1
XR2 vg comp vss rppd w=0.5e-6 l=20e-6 m=1 b=0
XC1 comp vss cap_cmim w=24.5e-6 l=24.5e-6 m=1
XM45 preset_top en33b vdd33 vdd33 sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XR3 preset_top preset vss rppd w=0.5e-6 l=150e-6 m=1 b=0
XM46 preset preset preset_mid vss sg13_hv_nmos w=12u l=0.45u ng=2 m=1
XM47 preset_mid preset_mid vss vss sg13_hv_nmos w=12u l=0.45u ng=2 m=1
XM48 vdd33 preset vg vss sg13_hv_nmos w=16u l=0.45u ng=2 m=1
XM49 vdd33 preset comp vss sg13_hv_nmos w=16u l=0.45u ng=2 m=1
XC2 integrator vss cap_cmim w=15.5e-6 l=15.5e-6 m=1
XM24 vg integrator vss vss sg13_hv_nmos w=8u l=1u ng=4 m=1
XM25 catch_bias pbias vdd33 vdd33 sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XM26 catch_bias catch_bias catch_stack vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XM27 catch_stack catch_stack vss vss sg13_hv_nmos w=16u l=1u ng=8 m=1
XM28 vdd33 catch_bias integrator vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XM29 fast_out iref vss vss sg13_hv_nmos w=1.5u l=3.7u ng=1 m=1
XM30 fast_out fast_out vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XM31 vg fast_out vss vss sg13_hv_nmos w=8u l=1u ng=4 m=1
XM32 vdd33 catch_bias fast_out vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XM33 iref en33b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM34 pbias en33 vdd33 vdd33 sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XM35 pullup_gate en33 vdd33 vdd33 sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XM36 vg en33b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM37 vring en33b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XM38 vrep en33b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM39 integrator en33b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM40 catch_bias en33b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM50 preset en33b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM51 vcasn en33b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends
