* made by xschem 3.4.7 (make netlists) from xschem/tulip_bias.sch of commit acebb38, the cell before it was drawn
.subckt tulip_bias vdd33 vss en33 en33b vclamp vsink iea
*.PININFO vdd33:B vss:B en33:B en33b:B vclamp:B vsink:B iea:B
XM1 pa vp vdd33 vdd33 sg13_hv_pmos w=2u l=1u ng=1 m=1
XM2 vcas vp pa vdd33 sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XM3 pb vp vdd33 vdd33 sg13_hv_pmos w=2u l=1u ng=1 m=1
XM4 vp vp pb vdd33 sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XR1 vcas cas1 vss rppd w=0.5e-6 l=27.9e-6 m=1 b=0
XR2 cas1 cas2 vss rppd w=0.5e-6 l=27.9e-6 m=1 b=0
XR3 cas2 vn vss rppd w=0.5e-6 l=27.9e-6 m=1 b=0
XM5 vn vcas na vss sg13_hv_nmos w=4u l=0.5u ng=1 m=1
XM6 na vn ea vss sg13_hv_nmos w=8u l=2u ng=1 m=1
XM7 vp vcas nb vss sg13_hv_nmos w=4u l=0.5u ng=1 m=1
XM8 nb vn eb vss sg13_hv_nmos w=8u l=2u ng=1 m=1
XR4 eb rb vss rppd w=0.5e-6 l=27.9e-6 m=1 b=0
XQ1 vss vss ea pnpMPA a=2e-12 p=6e-06 m=1
XQ2 vss vss rb pnpMPA a=2e-12 p=6e-06 m=1
XQ3 vss vss rb pnpMPA a=2e-12 p=6e-06 m=1
XQ4 vss vss rb pnpMPA a=2e-12 p=6e-06 m=1
XQ5 vss vss rb pnpMPA a=2e-12 p=6e-06 m=1
XQ6 vss vss rb pnpMPA a=2e-12 p=6e-06 m=1
XQ7 vss vss rb pnpMPA a=2e-12 p=6e-06 m=1
XQ8 vss vss rb pnpMPA a=2e-12 p=6e-06 m=1
XQ9 vss vss rb pnpMPA a=2e-12 p=6e-06 m=1
XM9 pc vp vdd33 vdd33 sg13_hv_pmos w=2u l=1u ng=1 m=1
XM10 vref vp pc vdd33 sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XM14 vref vref clamp0 vss sg13_hv_nmos w=4u l=1u ng=2 m=1
XR5 clamp0 clamp1 vss rppd w=0.5e-6 l=29.0e-6 m=1 b=0
XR6 clamp1 clamp2 vss rppd w=0.5e-6 l=29.0e-6 m=1 b=0
XR7 clamp2 clamp3 vss rppd w=0.5e-6 l=29.0e-6 m=1 b=0
XR8 clamp3 clamp4 vss rppd w=0.5e-6 l=29.0e-6 m=1 b=0
XR9 clamp4 clamp5 vss rppd w=0.5e-6 l=29.0e-6 m=1 b=0
XR10 clamp5 clamp6 vss rppd w=0.5e-6 l=29.0e-6 m=1 b=0
XR11 clamp6 clamp7 vss rppd w=0.5e-6 l=29.0e-6 m=1 b=0
XR12 clamp7 ec vss rppd w=0.5e-6 l=29.0e-6 m=1 b=0
XQ10 vss vss ec pnpMPA a=2e-12 p=6e-06 m=1
XQ11 vss vss ec pnpMPA a=2e-12 p=6e-06 m=1
XM15 vdd33 vref vclamp vss sg13_hv_nmos w=22u l=1u ng=10 m=1
XM16 vclamp vsink vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XM17 vclamp vsink vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XM11 vsink vp vdd33 vdd33 sg13_hv_pmos w=2.35u l=0.6u ng=1 m=1
XM12 vsink vsink vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XM13 iea vp vdd33 vdd33 sg13_hv_pmos w=2.2u l=0.6u ng=1 m=1
XM18 psense1 vp vdd33 vdd33 sg13_hv_pmos w=2u l=1u ng=1 m=1
XM19 sense vp psense1 vdd33 sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XM20 psense2 vp vdd33 vdd33 sg13_hv_pmos w=2u l=1u ng=1 m=1
XM21 sense vp psense2 vdd33 sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XM22 sense vdd33 sload vss sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XQ12 vss vss sload pnpMPA a=2e-12 p=6e-06 m=1
XM23 kickp en33b vdd33 vdd33 sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XM24 kick sense kickp vdd33 sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XM25 kick sense vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XM26 kick en33b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XM27 vdd33 kick lift vss sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XM37 lift kick vn vss sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XM28 vp kick vn vss sg13_hv_nmos w=0.4u l=3u ng=1 m=1
XM29 vp en33 vdd33 vdd33 sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XM30 vn en33b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XM31 vsink en33b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XM32 ea en33b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XM33 eb en33b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XM34 ec en33b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XM35 vref en33b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XM36 vclamp en33b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
.ends
