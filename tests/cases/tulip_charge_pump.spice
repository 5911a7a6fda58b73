* made by xschem 3.4.7 (make netlists) from xschem/tulip_charge_pump.sch, with the reference and output mirrors at four times their first area
.subckt tulip_charge_pump vdd33 vdd vss up down en out
*.PININFO vdd33:B vdd:B vss:B up:B down:B en:B out:B
XMup1p up1 up vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMup1n up1 up vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMup2p utrue up1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMup2n utrue up1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMup3p up2 up1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMup3n up2 up1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMup4p ucomp up2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMup4n ucomp up2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMdn1p dn1 down vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMdn1n dn1 down vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMdn2p dtrue dn1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMdn2n dtrue dn1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMdn3p dn2 dn1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMdn3n dn2 dn1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMdn4p dcomp dn2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMdn4n dcomp dn2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMref pbias pbias vdd33 vdd33 sg13_hv_pmos w=16u l=4u ng=2 m=1
XRref pbias rbot vss rppd w=0.5e-6 l=405e-6 m=1 b=0
XMen rbot en vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMfeed nbias pbias vdd33 vdd33 sg13_hv_pmos w=16u l=4u ng=2 m=1
XMrep nbias ncas nrep vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XMnref nrep nbias vss vss sg13_hv_nmos w=16u l=2u ng=2 m=1
XMoff nbias enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMptop pstack pstack vdd33 vdd33 sg13_hv_pmos w=1u l=2u ng=1 m=1
XMpcas pcas pcas pstack pstack sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMpbleed pcas nbias vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XMnfeed ncas pbias vdd33 vdd33 sg13_hv_pmos w=1u l=2u ng=1 m=1
XMncas ncas ncas nfoot vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XRnfoot nfoot vss vss rhigh w=0.5e-6 l=53e-6 m=1 b=0
XMlfeed lcas pbias vdd33 vdd33 sg13_hv_pmos w=1u l=2u ng=1 m=1
XMlcas1 lcas lcas lmid vss sg13_hv_nmos w=8u l=1u ng=1 m=1
XMlcas2 lmid lmid vss vss sg13_hv_nmos w=8u l=1u ng=1 m=1
XCpcas vdd33 pcas cap_cmim w=8e-6 l=8e-6 m=1
XCncas ncas vss cap_cmim w=8e-6 l=8e-6 m=1
XClcas lcas vss cap_cmim w=10e-6 l=10e-6 m=1
XMupa ulatch ulatchb vdd33 vdd33 sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
XMucasa ulatch lcas ufoota vss sg13_hv_nmos w=8u l=0.45u ng=1 m=1
XMula ufoota utrue vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMupb ulatchb ulatch vdd33 vdd33 sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
XMucasb ulatchb lcas ufootb vss sg13_hv_nmos w=8u l=0.45u ng=1 m=1
XMulb ufootb ucomp vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMuonp uon ulatch vdd33 vdd33 sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMuonn uon ulatch vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMuoffp uoff ulatchb vdd33 vdd33 sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMuoffn uoff ulatchb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMdpa dlatch dlatchb vdd33 vdd33 sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
XMdcasa dlatch lcas dfoota vss sg13_hv_nmos w=8u l=0.45u ng=1 m=1
XMdla dfoota dtrue vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMdpb dlatchb dlatch vdd33 vdd33 sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
XMdcasb dlatchb lcas dfootb vss sg13_hv_nmos w=8u l=0.45u ng=1 m=1
XMdlb dfootb dcomp vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMdonp don dlatch vdd33 vdd33 sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMdonn don dlatch vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMdoffp doff dlatchb vdd33 vdd33 sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMdoffn doff dlatchb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMsource ptop pbias vdd33 vdd33 sg13_hv_pmos w=32u l=4u ng=4 m=1
XMpc psw pcas ptop vdd33 sg13_hv_pmos w=8u l=0.5u ng=1 m=1
XMuo psw uon out vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMud psw uoff dump vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMdo out don nsw vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMnc nsw ncas nbot vss sg13_hv_nmos w=8u l=0.45u ng=1 m=1
XMsink nbot nbias vss vss sg13_hv_nmos w=32u l=2u ng=4 m=1
XMdd dump doff nsw vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMtail tail pbias vdd33 vdd33 sg13_hv_pmos w=16u l=2u ng=2 m=1
XMinp fold out tail tail sg13_hv_pmos w=8u l=1u ng=1 m=1
XMload fold fold vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XMinm dump dump tail tail sg13_hv_pmos w=8u l=1u ng=1 m=1
XMmirror dump fold vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XCdump dump vss cap_cmim w=25e-6 l=25e-6 m=1
.ends
