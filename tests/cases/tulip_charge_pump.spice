* made by xschem 3.4.7 (make netlists) from xschem/tulip_charge_pump.sch of commit df9a5b3
.subckt tulip_charge_pump vdd33 vdd vss up down en out
*.PININFO vdd33:B vdd:B vss:B up:B down:B en:B out:B
XMup1p upb up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMup1n upb up vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMup2p upi upb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMup2n upi upb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMdown1p dnb down vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdown1n dnb down vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdown2p dni dnb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMdown2n dni dnb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP0 pb pb vdd33 vdd33 sg13_hv_pmos w=4u l=2u ng=1 m=1
XR0 pb ren vss rppd w=0.5e-6 l=105e-6 m=1 b=0
XMen ren en vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XMP1 nb pb vdd33 vdd33 sg13_hv_pmos w=4u l=2u ng=1 m=1
XMC0 nb vcn n0 vss sg13_hv_nmos w=8u l=0.5u ng=1 m=1
XMN0 n0 nb s0 vss sg13_hv_nmos w=8u l=2u ng=1 m=1
XMS0 s0 vdd vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XMP2 vcn pb vdd33 vdd33 sg13_hv_pmos w=4u l=2u ng=1 m=1
XMCB vcn vcn vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XMoff1 nb enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMoff2 vcn enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPd pu pu vdd33 vdd33 sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMCu pu vcn nu vss sg13_hv_nmos w=8u l=0.5u ng=1 m=1
XMNu nu nb su vss sg13_hv_nmos w=8u l=2u ng=1 m=1
XMSu su upi vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XMPo out pu vdd33 vdd33 sg13_hv_pmos w=1.94u l=0.5u ng=1 m=1
XMCd out vcn nd vss sg13_hv_nmos w=8u l=0.5u ng=1 m=1
XMNd nd nb sd vss sg13_hv_nmos w=8u l=2u ng=1 m=1
XMSd sd dni vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
.ends
