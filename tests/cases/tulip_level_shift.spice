* made by xschem 3.4.7 (make netlists) from xschem/tulip_level_shift.sch of commit acebb38, the cell before it was drawn
.subckt tulip_level_shift vdd33 vdd vss en en33 en33b
*.PININFO vdd33:B vdd:B vss:B en:B en33:B en33b:B
XM1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM3 enl enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM4 enl enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM5 en33b enl vss vss sg13_hv_nmos w=8u l=0.45u ng=4 m=1
XM6 en33 enb vss vss sg13_hv_nmos w=10u l=0.45u ng=4 m=1
XM7 en33b en33 vdd33 vdd33 sg13_hv_pmos w=0.6u l=1u ng=1 m=1
XM8 en33 en33b vdd33 vdd33 sg13_hv_pmos w=0.4u l=1u ng=1 m=1
XM9 en33 en33b vss vss sg13_hv_nmos w=0.3u l=4u ng=1 m=1
XM10 vdd33 en33b vdd33 vdd33 sg13_hv_pmos w=2u l=2u ng=1 m=1
XM11 vss en33 vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XM12 absent1 vdd vdd33 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XM13 absent2 vdd absent1 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XM14 absent3 vdd absent2 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XM15 absent4 vdd absent3 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XM16 absent5 vdd absent4 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XM17 absent6 vdd absent5 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XM18 absent7 vdd absent6 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XM19 absent8 vdd absent7 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XM20 absent9 vdd absent8 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XM21 absent10 vdd absent9 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XM22 absent11 vdd absent10 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XM23 absent12 vdd absent11 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XM24 absent13 vdd absent12 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XM25 absent14 vdd absent13 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XM26 absent15 vdd absent14 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XM27 absent16 vdd absent15 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XM28 absent17 vdd absent16 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XM29 absent18 vdd absent17 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XM30 absent19 vdd absent18 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XM31 absent20 vdd absent19 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XM32 absent21 vdd absent20 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XM33 absent22 vdd absent21 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XM34 absent23 vdd absent22 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XM35 absent vdd absent23 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XM36 absent vdd vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XM37 en33 absent vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XC1 vdd33 absent cap_cmim w=10e-6 l=10e-6 m=1
.ends
