v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tulip_charge_pump: NMOS-switched current sources, a PMOS mirror on vdd33 for the up current} 0 -1300 0 0 0.4 0.4 {}
T {Switches sit in the sources of cascoded hv sinks, away from out, so no switch edge couples into out directly.} 0 -1250 0 0 0.22 0.22 {}
T {Every device that can see more than 1.32 V is hv; the lv devices are the input inverters on vdd only.} 0 -1220 0 0 0.22 0.22 {}
T {Current about 30 uA at tt (22 uA ss_hot, 38 uA ff_hot): set by vdd33 less one PMOS Vgs across XR0, so it rises with vdd33 and falls with rppd sheet resistance.} 0 -1190 0 0 0.22 0.22 {}
T {30 uA: 150 ps pulses carry 4.5 fC, well above the switch charge, while the loop filter stays near 50 pF for a 3 to 5 MHz loop.} 0 -1160 0 0 0.22 0.22 {}
T {input buffers (vdd)} 0 -860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -700 0 0 {name=Mup1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 -700 40 -700 {}
C {lab_pin.sym} 40 -700 0 0 {name=l1 sig_type=std_logic lab=up}
N 120 -700 160 -700 {}
C {lab_pin.sym} 160 -700 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 120 -670 120 -650 {}
C {lab_pin.sym} 120 -650 1 0 {name=l3 sig_type=std_logic lab=upb}
N 120 -730 120 -750 {}
C {lab_pin.sym} 120 -750 3 0 {name=l4 sig_type=std_logic lab=vdd}
T {small first inverter: light load on the detector} 170 -740 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -540 0 0 {name=Mup1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 80 -540 40 -540 {}
C {lab_pin.sym} 40 -540 0 0 {name=l5 sig_type=std_logic lab=up}
N 120 -540 160 -540 {}
C {lab_pin.sym} 160 -540 0 1 {name=l6 sig_type=std_logic lab=vss}
N 120 -570 120 -590 {}
C {lab_pin.sym} 120 -590 3 0 {name=l7 sig_type=std_logic lab=upb}
N 120 -510 120 -490 {}
C {lab_pin.sym} 120 -490 1 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -380 0 0 {name=Mup2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 -380 40 -380 {}
C {lab_pin.sym} 40 -380 0 0 {name=l9 sig_type=std_logic lab=upb}
N 120 -380 160 -380 {}
C {lab_pin.sym} 160 -380 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 120 -350 120 -330 {}
C {lab_pin.sym} 120 -330 1 0 {name=l11 sig_type=std_logic lab=upi}
N 120 -410 120 -430 {}
C {lab_pin.sym} 120 -430 3 0 {name=l12 sig_type=std_logic lab=vdd}
T {second inverter drives the switch gate} 170 -420 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -220 0 0 {name=Mup2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 80 -220 40 -220 {}
C {lab_pin.sym} 40 -220 0 0 {name=l13 sig_type=std_logic lab=upb}
N 120 -220 160 -220 {}
C {lab_pin.sym} 160 -220 0 1 {name=l14 sig_type=std_logic lab=vss}
N 120 -250 120 -270 {}
C {lab_pin.sym} 120 -270 3 0 {name=l15 sig_type=std_logic lab=upi}
N 120 -190 120 -170 {}
C {lab_pin.sym} 120 -170 1 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -700 0 0 {name=Mdown1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 480 -700 440 -700 {}
C {lab_pin.sym} 440 -700 0 0 {name=l17 sig_type=std_logic lab=down}
N 520 -700 560 -700 {}
C {lab_pin.sym} 560 -700 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 520 -670 520 -650 {}
C {lab_pin.sym} 520 -650 1 0 {name=l19 sig_type=std_logic lab=dnb}
N 520 -730 520 -750 {}
C {lab_pin.sym} 520 -750 3 0 {name=l20 sig_type=std_logic lab=vdd}
T {same as the up buffer, so both paths see the same delay} 570 -740 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -540 0 0 {name=Mdown1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 -540 440 -540 {}
C {lab_pin.sym} 440 -540 0 0 {name=l21 sig_type=std_logic lab=down}
N 520 -540 560 -540 {}
C {lab_pin.sym} 560 -540 0 1 {name=l22 sig_type=std_logic lab=vss}
N 520 -570 520 -590 {}
C {lab_pin.sym} 520 -590 3 0 {name=l23 sig_type=std_logic lab=dnb}
N 520 -510 520 -490 {}
C {lab_pin.sym} 520 -490 1 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -380 0 0 {name=Mdown2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 480 -380 440 -380 {}
C {lab_pin.sym} 440 -380 0 0 {name=l25 sig_type=std_logic lab=dnb}
N 520 -380 560 -380 {}
C {lab_pin.sym} 560 -380 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 520 -350 520 -330 {}
C {lab_pin.sym} 520 -330 1 0 {name=l27 sig_type=std_logic lab=dni}
N 520 -410 520 -430 {}
C {lab_pin.sym} 520 -430 3 0 {name=l28 sig_type=std_logic lab=vdd}
T {second inverter drives the switch gate} 570 -420 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -220 0 0 {name=Mdown2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 -220 440 -220 {}
C {lab_pin.sym} 440 -220 0 0 {name=l29 sig_type=std_logic lab=dnb}
N 520 -220 560 -220 {}
C {lab_pin.sym} 560 -220 0 1 {name=l30 sig_type=std_logic lab=vss}
N 520 -250 520 -270 {}
C {lab_pin.sym} 520 -270 3 0 {name=l31 sig_type=std_logic lab=dni}
N 520 -190 520 -170 {}
C {lab_pin.sym} 520 -170 1 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -700 0 0 {name=Menp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 880 -700 840 -700 {}
C {lab_pin.sym} 840 -700 0 0 {name=l33 sig_type=std_logic lab=en}
N 920 -700 960 -700 {}
C {lab_pin.sym} 960 -700 0 1 {name=l34 sig_type=std_logic lab=vdd}
N 920 -670 920 -650 {}
C {lab_pin.sym} 920 -650 1 0 {name=l35 sig_type=std_logic lab=enb}
N 920 -730 920 -750 {}
C {lab_pin.sym} 920 -750 3 0 {name=l36 sig_type=std_logic lab=vdd}
T {enb pulls the bias gates down while disabled} 970 -740 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -540 0 0 {name=Menn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 -540 840 -540 {}
C {lab_pin.sym} 840 -540 0 0 {name=l37 sig_type=std_logic lab=en}
N 920 -540 960 -540 {}
C {lab_pin.sym} 960 -540 0 1 {name=l38 sig_type=std_logic lab=vss}
N 920 -570 920 -590 {}
C {lab_pin.sym} 920 -590 3 0 {name=l39 sig_type=std_logic lab=enb}
N 920 -510 920 -490 {}
C {lab_pin.sym} 920 -490 1 0 {name=l40 sig_type=std_logic lab=vss}
T {reference} 1300 -860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -1000 0 0 {name=MP0 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1380 -1000 1340 -1000 {}
C {lab_pin.sym} 1340 -1000 0 0 {name=l41 sig_type=std_logic lab=pb}
N 1420 -1000 1460 -1000 {}
C {lab_pin.sym} 1460 -1000 0 1 {name=l42 sig_type=std_logic lab=vdd33}
N 1420 -970 1420 -950 {}
C {lab_pin.sym} 1420 -950 1 0 {name=l43 sig_type=std_logic lab=pb}
N 1420 -1030 1420 -1050 {}
C {lab_pin.sym} 1420 -1050 3 0 {name=l44 sig_type=std_logic lab=vdd33}
T {PMOS reference diode, long for matching} 1470 -1040 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 1420 -800 0 0 {name=R0 w=0.5e-6 l=105e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1420 -830 1420 -850 {}
C {lab_pin.sym} 1420 -850 1 0 {name=l45 sig_type=std_logic lab=pb}
N 1420 -770 1420 -750 {}
C {lab_pin.sym} 1420 -750 3 0 {name=l46 sig_type=std_logic lab=ren}
T {about 56 kOhm: 30 uA at tt} 1450 -840 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -600 0 0 {name=Men l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1380 -600 1340 -600 {}
C {lab_pin.sym} 1340 -600 0 0 {name=l47 sig_type=std_logic lab=en}
N 1420 -600 1460 -600 {}
C {lab_pin.sym} 1460 -600 0 1 {name=l48 sig_type=std_logic lab=vss}
N 1420 -630 1420 -650 {}
C {lab_pin.sym} 1420 -650 3 0 {name=l49 sig_type=std_logic lab=ren}
N 1420 -570 1420 -550 {}
C {lab_pin.sym} 1420 -550 1 0 {name=l50 sig_type=std_logic lab=vss}
T {hv, en low leaves no current at all} 1470 -640 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -1000 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1780 -1000 1740 -1000 {}
C {lab_pin.sym} 1740 -1000 0 0 {name=l51 sig_type=std_logic lab=pb}
N 1820 -1000 1860 -1000 {}
C {lab_pin.sym} 1860 -1000 0 1 {name=l52 sig_type=std_logic lab=vdd33}
N 1820 -970 1820 -950 {}
C {lab_pin.sym} 1820 -950 1 0 {name=l53 sig_type=std_logic lab=nb}
N 1820 -1030 1820 -1050 {}
C {lab_pin.sym} 1820 -1050 3 0 {name=l54 sig_type=std_logic lab=vdd33}
T {copy of XMP0 into the NMOS reference} 1870 -1040 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -700 0 0 {name=MC0 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1780 -700 1740 -700 {}
C {lab_pin.sym} 1740 -700 0 0 {name=l55 sig_type=std_logic lab=vcn}
N 1820 -700 1860 -700 {}
C {lab_pin.sym} 1860 -700 0 1 {name=l56 sig_type=std_logic lab=vss}
N 1820 -730 1820 -750 {}
C {lab_pin.sym} 1820 -750 3 0 {name=l57 sig_type=std_logic lab=nb}
N 1820 -670 1820 -650 {}
C {lab_pin.sym} 1820 -650 1 0 {name=l58 sig_type=std_logic lab=n0}
T {cascode, as XMCd and XMCu} 1870 -740 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -500 0 0 {name=MN0 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1780 -500 1740 -500 {}
C {lab_pin.sym} 1740 -500 0 0 {name=l59 sig_type=std_logic lab=nb}
N 1820 -500 1860 -500 {}
C {lab_pin.sym} 1860 -500 0 1 {name=l60 sig_type=std_logic lab=vss}
N 1820 -530 1820 -550 {}
C {lab_pin.sym} 1820 -550 3 0 {name=l61 sig_type=std_logic lab=n0}
N 1820 -470 1820 -450 {}
C {lab_pin.sym} 1820 -450 1 0 {name=l62 sig_type=std_logic lab=s0}
T {NMOS reference, long for matching} 1870 -540 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -300 0 0 {name=MS0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1780 -300 1740 -300 {}
C {lab_pin.sym} 1740 -300 0 0 {name=l63 sig_type=std_logic lab=vdd}
N 1820 -300 1860 -300 {}
C {lab_pin.sym} 1860 -300 0 1 {name=l64 sig_type=std_logic lab=vss}
N 1820 -330 1820 -350 {}
C {lab_pin.sym} 1820 -350 3 0 {name=l65 sig_type=std_logic lab=s0}
N 1820 -270 1820 -250 {}
C {lab_pin.sym} 1820 -250 1 0 {name=l66 sig_type=std_logic lab=vss}
T {always on, matches the switches} 1870 -340 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -1000 0 0 {name=MP2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2180 -1000 2140 -1000 {}
C {lab_pin.sym} 2140 -1000 0 0 {name=l67 sig_type=std_logic lab=pb}
N 2220 -1000 2260 -1000 {}
C {lab_pin.sym} 2260 -1000 0 1 {name=l68 sig_type=std_logic lab=vdd33}
N 2220 -970 2220 -950 {}
C {lab_pin.sym} 2220 -950 1 0 {name=l69 sig_type=std_logic lab=vcn}
N 2220 -1030 2220 -1050 {}
C {lab_pin.sym} 2220 -1050 3 0 {name=l70 sig_type=std_logic lab=vdd33}
T {copy into the cascode bias} 2270 -1040 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -700 0 0 {name=MCB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2180 -700 2140 -700 {}
C {lab_pin.sym} 2140 -700 0 0 {name=l71 sig_type=std_logic lab=vcn}
N 2220 -700 2260 -700 {}
C {lab_pin.sym} 2260 -700 0 1 {name=l72 sig_type=std_logic lab=vss}
N 2220 -730 2220 -750 {}
C {lab_pin.sym} 2220 -750 3 0 {name=l73 sig_type=std_logic lab=vcn}
N 2220 -670 2220 -650 {}
C {lab_pin.sym} 2220 -650 1 0 {name=l74 sig_type=std_logic lab=vss}
T {a quarter the density of XMN0: holds the sinks' drains 0.4 to 0.55 V} 2270 -740 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -400 0 0 {name=Moff1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2180 -400 2140 -400 {}
C {lab_pin.sym} 2140 -400 0 0 {name=l75 sig_type=std_logic lab=enb}
N 2220 -400 2260 -400 {}
C {lab_pin.sym} 2260 -400 0 1 {name=l76 sig_type=std_logic lab=vss}
N 2220 -430 2220 -450 {}
C {lab_pin.sym} 2220 -450 3 0 {name=l77 sig_type=std_logic lab=nb}
N 2220 -370 2220 -350 {}
C {lab_pin.sym} 2220 -350 1 0 {name=l78 sig_type=std_logic lab=vss}
T {holds nb low while disabled} 2270 -440 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -200 0 0 {name=Moff2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2180 -200 2140 -200 {}
C {lab_pin.sym} 2140 -200 0 0 {name=l79 sig_type=std_logic lab=enb}
N 2220 -200 2260 -200 {}
C {lab_pin.sym} 2260 -200 0 1 {name=l80 sig_type=std_logic lab=vss}
N 2220 -230 2220 -250 {}
C {lab_pin.sym} 2220 -250 3 0 {name=l81 sig_type=std_logic lab=vcn}
N 2220 -170 2220 -150 {}
C {lab_pin.sym} 2220 -150 1 0 {name=l82 sig_type=std_logic lab=vss}
T {holds vcn low while disabled} 2270 -240 0 0 0.22 0.22 {}
T {up path} 2700 -860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -1000 0 0 {name=MPd l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2780 -1000 2740 -1000 {}
C {lab_pin.sym} 2740 -1000 0 0 {name=l83 sig_type=std_logic lab=pu}
N 2820 -1000 2860 -1000 {}
C {lab_pin.sym} 2860 -1000 0 1 {name=l84 sig_type=std_logic lab=vdd33}
N 2820 -970 2820 -950 {}
C {lab_pin.sym} 2820 -950 1 0 {name=l85 sig_type=std_logic lab=pu}
N 2820 -1030 2820 -1050 {}
C {lab_pin.sym} 2820 -1050 3 0 {name=l86 sig_type=std_logic lab=vdd33}
T {mirror diode, small and short: fast gate} 2870 -1040 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -700 0 0 {name=MCu l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2780 -700 2740 -700 {}
C {lab_pin.sym} 2740 -700 0 0 {name=l87 sig_type=std_logic lab=vcn}
N 2820 -700 2860 -700 {}
C {lab_pin.sym} 2860 -700 0 1 {name=l88 sig_type=std_logic lab=vss}
N 2820 -730 2820 -750 {}
C {lab_pin.sym} 2820 -750 3 0 {name=l89 sig_type=std_logic lab=pu}
N 2820 -670 2820 -650 {}
C {lab_pin.sym} 2820 -650 1 0 {name=l90 sig_type=std_logic lab=nu}
T {cascode, keeps XMNu at the drain voltage of XMN0} 2870 -740 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -500 0 0 {name=MNu l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2780 -500 2740 -500 {}
C {lab_pin.sym} 2740 -500 0 0 {name=l91 sig_type=std_logic lab=nb}
N 2820 -500 2860 -500 {}
C {lab_pin.sym} 2860 -500 0 1 {name=l92 sig_type=std_logic lab=vss}
N 2820 -530 2820 -550 {}
C {lab_pin.sym} 2820 -550 3 0 {name=l93 sig_type=std_logic lab=nu}
N 2820 -470 2820 -450 {}
C {lab_pin.sym} 2820 -450 1 0 {name=l94 sig_type=std_logic lab=su}
T {copy of XMN0} 2870 -540 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -300 0 0 {name=MSu l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2780 -300 2740 -300 {}
C {lab_pin.sym} 2740 -300 0 0 {name=l95 sig_type=std_logic lab=upi}
N 2820 -300 2860 -300 {}
C {lab_pin.sym} 2860 -300 0 1 {name=l96 sig_type=std_logic lab=vss}
N 2820 -330 2820 -350 {}
C {lab_pin.sym} 2820 -350 3 0 {name=l97 sig_type=std_logic lab=su}
N 2820 -270 2820 -250 {}
C {lab_pin.sym} 2820 -250 1 0 {name=l98 sig_type=std_logic lab=vss}
T {hv switch: leaks far less than lv at ff_hot} 2870 -340 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -1000 0 0 {name=MPo l=0.5u w=1.94u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3280 -1000 3240 -1000 {}
C {lab_pin.sym} 3240 -1000 0 0 {name=l99 sig_type=std_logic lab=pu}
N 3320 -1000 3360 -1000 {}
C {lab_pin.sym} 3360 -1000 0 1 {name=l100 sig_type=std_logic lab=vdd33}
N 3320 -970 3320 -950 {}
C {lab_pin.sym} 3320 -950 1 0 {name=l101 sig_type=std_logic lab=out}
N 3320 -1030 3320 -1050 {}
C {lab_pin.sym} 3320 -1050 3 0 {name=l102 sig_type=std_logic lab=vdd33}
T {3 % narrower than XMPd: takes out the
shift from its larger drain voltage} 3370 -1040 0 0 0.22 0.22 {}
T {down path} 3300 -860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -700 0 0 {name=MCd l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3280 -700 3240 -700 {}
C {lab_pin.sym} 3240 -700 0 0 {name=l103 sig_type=std_logic lab=vcn}
N 3320 -700 3360 -700 {}
C {lab_pin.sym} 3360 -700 0 1 {name=l104 sig_type=std_logic lab=vss}
N 3320 -730 3320 -750 {}
C {lab_pin.sym} 3320 -750 3 0 {name=l105 sig_type=std_logic lab=out}
N 3320 -670 3320 -650 {}
C {lab_pin.sym} 3320 -650 1 0 {name=l106 sig_type=std_logic lab=nd}
T {cascode, holds out's current to 1 % over 0.5 to 1.5 V} 3370 -740 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -500 0 0 {name=MNd l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3280 -500 3240 -500 {}
C {lab_pin.sym} 3240 -500 0 0 {name=l107 sig_type=std_logic lab=nb}
N 3320 -500 3360 -500 {}
C {lab_pin.sym} 3360 -500 0 1 {name=l108 sig_type=std_logic lab=vss}
N 3320 -530 3320 -550 {}
C {lab_pin.sym} 3320 -550 3 0 {name=l109 sig_type=std_logic lab=nd}
N 3320 -470 3320 -450 {}
C {lab_pin.sym} 3320 -450 1 0 {name=l110 sig_type=std_logic lab=sd}
T {copy of XMN0} 3370 -540 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -300 0 0 {name=MSd l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3280 -300 3240 -300 {}
C {lab_pin.sym} 3240 -300 0 0 {name=l111 sig_type=std_logic lab=dni}
N 3320 -300 3360 -300 {}
C {lab_pin.sym} 3360 -300 0 1 {name=l112 sig_type=std_logic lab=vss}
N 3320 -330 3320 -350 {}
C {lab_pin.sym} 3320 -350 3 0 {name=l113 sig_type=std_logic lab=sd}
N 3320 -270 3320 -250 {}
C {lab_pin.sym} 3320 -250 1 0 {name=l114 sig_type=std_logic lab=vss}
T {switch, as XMSu} 3370 -340 0 0 0.22 0.22 {}
C {iopin.sym} -300 -1100 0 0 {name=pvdd33 lab=vdd33}
N -300 -1100 -200 -1100 {}
C {lab_pin.sym} -200 -1100 0 1 {name=l115 sig_type=std_logic lab=vdd33}
C {iopin.sym} -300 -1040 0 0 {name=pvdd lab=vdd}
N -300 -1040 -200 -1040 {}
C {lab_pin.sym} -200 -1040 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {iopin.sym} -300 -980 0 0 {name=pvss lab=vss}
N -300 -980 -200 -980 {}
C {lab_pin.sym} -200 -980 0 1 {name=l117 sig_type=std_logic lab=vss}
C {iopin.sym} -300 -920 0 0 {name=pup lab=up}
N -300 -920 -200 -920 {}
C {lab_pin.sym} -200 -920 0 1 {name=l118 sig_type=std_logic lab=up}
C {iopin.sym} -300 -860 0 0 {name=pdown lab=down}
N -300 -860 -200 -860 {}
C {lab_pin.sym} -200 -860 0 1 {name=l119 sig_type=std_logic lab=down}
C {iopin.sym} -300 -800 0 0 {name=pen lab=en}
N -300 -800 -200 -800 {}
C {lab_pin.sym} -200 -800 0 1 {name=l120 sig_type=std_logic lab=en}
C {iopin.sym} -300 -740 0 0 {name=pout lab=out}
N -300 -740 -200 -740 {}
C {lab_pin.sym} -200 -740 0 1 {name=l121 sig_type=std_logic lab=out}
