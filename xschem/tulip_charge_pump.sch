v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input buffers (vdd)} -40 -530 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=Mup1p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=Mup1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4u/2u: drives both chains} 100 -260 0 0 0.22 0.22 {}
N 20 -210 20 -420 {}
N -20 -180 -40 -180 {}
C {lab_pin.sym} -40 -180 0 0 {name=l1 sig_type=std_logic lab=up}
N 20 -180 40 -180 {}
N 40 -180 40 -210 {}
N 40 -210 20 -210 {}
N 20 -150 20 150 {}
C {lab_wire.sym} 20 0 0 0 {name=l1001 sig_type=std_logic lab=up1}
N 20 210 20 420 {}
N -20 180 -40 180 {}
C {lab_pin.sym} -40 180 0 0 {name=l3 sig_type=std_logic lab=up}
N 20 180 40 180 {}
N 40 180 40 210 {}
N 40 210 20 210 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -180 0 0 {name=Mup2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 180 0 0 {name=Mup2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {utrue: drives the lv pull-down of
the up level shifter} 620 -260 0 0 0.22 0.22 {}
N 540 -210 540 -420 {}
N 500 -180 480 -180 {}
C {lab_pin.sym} 480 -180 0 0 {name=l4 sig_type=std_logic lab=up1}
N 540 -180 560 -180 {}
N 560 -180 560 -210 {}
N 560 -210 540 -210 {}
N 540 -150 540 150 {}
C {lab_wire.sym} 540 0 0 0 {name=l1004 sig_type=std_logic lab=utrue}
N 540 210 540 420 {}
N 500 180 480 180 {}
C {lab_pin.sym} 480 180 0 0 {name=l6 sig_type=std_logic lab=up1}
N 540 180 560 180 {}
N 560 180 560 210 {}
N 560 210 540 210 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -180 0 0 {name=Mup3p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 180 0 0 {name=Mup3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one stage more: ucomp lags utrue
by one gate, in both paths alike} 1140 -260 0 0 0.22 0.22 {}
N 1060 -210 1060 -420 {}
N 1020 -180 1000 -180 {}
C {lab_pin.sym} 1000 -180 0 0 {name=l7 sig_type=std_logic lab=up1}
N 1060 -180 1080 -180 {}
N 1080 -180 1080 -210 {}
N 1080 -210 1060 -210 {}
N 1060 -150 1060 150 {}
C {lab_wire.sym} 1060 0 0 0 {name=l1007 sig_type=std_logic lab=up2}
N 1060 210 1060 420 {}
N 1020 180 1000 180 {}
C {lab_pin.sym} 1000 180 0 0 {name=l9 sig_type=std_logic lab=up1}
N 1060 180 1080 180 {}
N 1080 180 1080 210 {}
N 1080 210 1060 210 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -180 0 0 {name=Mup4p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 180 0 0 {name=Mup4n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ucomp, as XMup2p} 1660 -260 0 0 0.22 0.22 {}
N 1580 -210 1580 -420 {}
N 1540 -180 1520 -180 {}
C {lab_pin.sym} 1520 -180 0 0 {name=l10 sig_type=std_logic lab=up2}
N 1580 -180 1600 -180 {}
N 1600 -180 1600 -210 {}
N 1600 -210 1580 -210 {}
N 1580 -150 1580 150 {}
C {lab_wire.sym} 1580 0 0 0 {name=l1010 sig_type=std_logic lab=ucomp}
N 1580 210 1580 420 {}
N 1540 180 1520 180 {}
C {lab_pin.sym} 1520 180 0 0 {name=l12 sig_type=std_logic lab=up2}
N 1580 180 1600 180 {}
N 1600 180 1600 210 {}
N 1600 210 1580 210 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -180 0 0 {name=Mdn1p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 180 0 0 {name=Mdn1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {down buffers copy the up buffers,
so both paths see the same delay} 2180 -260 0 0 0.22 0.22 {}
N 2100 -210 2100 -420 {}
N 2060 -180 2040 -180 {}
C {lab_pin.sym} 2040 -180 0 0 {name=l13 sig_type=std_logic lab=down}
N 2100 -180 2120 -180 {}
N 2120 -180 2120 -210 {}
N 2120 -210 2100 -210 {}
N 2100 -150 2100 150 {}
C {lab_wire.sym} 2100 0 0 0 {name=l1013 sig_type=std_logic lab=dn1}
N 2100 210 2100 420 {}
N 2060 180 2040 180 {}
C {lab_pin.sym} 2040 180 0 0 {name=l15 sig_type=std_logic lab=down}
N 2100 180 2120 180 {}
N 2120 180 2120 210 {}
N 2120 210 2100 210 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -180 0 0 {name=Mdn2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 180 0 0 {name=Mdn2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2620 -210 2620 -420 {}
N 2580 -180 2560 -180 {}
C {lab_pin.sym} 2560 -180 0 0 {name=l16 sig_type=std_logic lab=dn1}
N 2620 -180 2640 -180 {}
N 2640 -180 2640 -210 {}
N 2640 -210 2620 -210 {}
N 2620 -150 2620 150 {}
C {lab_wire.sym} 2620 0 0 0 {name=l1016 sig_type=std_logic lab=dtrue}
N 2620 210 2620 420 {}
N 2580 180 2560 180 {}
C {lab_pin.sym} 2560 180 0 0 {name=l18 sig_type=std_logic lab=dn1}
N 2620 180 2640 180 {}
N 2640 180 2640 210 {}
N 2640 210 2620 210 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -180 0 0 {name=Mdn3p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 180 0 0 {name=Mdn3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3140 -210 3140 -420 {}
N 3100 -180 3080 -180 {}
C {lab_pin.sym} 3080 -180 0 0 {name=l19 sig_type=std_logic lab=dn1}
N 3140 -180 3160 -180 {}
N 3160 -180 3160 -210 {}
N 3160 -210 3140 -210 {}
N 3140 -150 3140 150 {}
C {lab_wire.sym} 3140 0 0 0 {name=l1019 sig_type=std_logic lab=dn2}
N 3140 210 3140 420 {}
N 3100 180 3080 180 {}
C {lab_pin.sym} 3080 180 0 0 {name=l21 sig_type=std_logic lab=dn1}
N 3140 180 3160 180 {}
N 3160 180 3160 210 {}
N 3160 210 3140 210 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 -180 0 0 {name=Mdn4p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 180 0 0 {name=Mdn4n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3660 -210 3660 -420 {}
N 3620 -180 3600 -180 {}
C {lab_pin.sym} 3600 -180 0 0 {name=l22 sig_type=std_logic lab=dn2}
N 3660 -180 3680 -180 {}
N 3680 -180 3680 -210 {}
N 3680 -210 3660 -210 {}
N 3660 -150 3660 150 {}
C {lab_wire.sym} 3660 0 0 0 {name=l1022 sig_type=std_logic lab=dcomp}
N 3660 210 3660 420 {}
N 3620 180 3600 180 {}
C {lab_pin.sym} 3600 180 0 0 {name=l24 sig_type=std_logic lab=dn2}
N 3660 180 3680 180 {}
N 3680 180 3680 210 {}
N 3680 210 3660 210 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 -180 0 0 {name=Menp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 180 0 0 {name=Menn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enb turns the bias off} 4260 -260 0 0 0.22 0.22 {}
N 4180 -210 4180 -420 {}
N 4140 -180 4120 -180 {}
C {lab_pin.sym} 4120 -180 0 0 {name=l25 sig_type=std_logic lab=en}
N 4180 -180 4200 -180 {}
N 4200 -180 4200 -210 {}
N 4200 -210 4180 -210 {}
N 4180 -150 4180 150 {}
C {lab_wire.sym} 4180 0 0 0 {name=l1025 sig_type=std_logic lab=enb}
N 4180 210 4180 420 {}
N 4140 180 4120 180 {}
C {lab_pin.sym} 4120 180 0 0 {name=l27 sig_type=std_logic lab=en}
N 4180 180 4200 180 {}
N 4200 180 4200 210 {}
N 4200 210 4180 210 {}
N -60 -420 4220 -420 {}
C {lab_pin.sym} -60 -420 0 0 {name=l28 sig_type=std_logic lab=vdd}
N -60 420 4220 420 {}
C {lab_pin.sym} -60 420 0 0 {name=l29 sig_type=std_logic lab=vss}
T {reference and cascode biases} 4800 -530 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4840 -260 0 0 {name=Mref l=4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4860 0 0 0 {name=Rref w=0.5e-6 l=405e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4840 260 0 0 {name=Men l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {16u/4u diode: sets pbias, large for matching} 4940 -340 0 0 0.22 0.22 {}
T {rppd 0.5u x 405u: 10 uA at tt,
rises with vdd33} 4940 -80 0 0 0.22 0.22 {}
T {en low opens the reference} 4940 180 0 0 0.22 0.22 {}
N 4860 -290 4860 -420 {}
N 4820 -260 4800 -260 {}
N 4800 -260 4800 -230 {}
N 4800 -230 4860 -230 {}
N 4860 -260 4880 -260 {}
N 4880 -260 4880 -290 {}
N 4880 -290 4860 -290 {}
N 4860 -230 4860 -30 {}
C {lab_wire.sym} 4860 -130 0 0 {name=l1029 sig_type=std_logic lab=pbias}
N 4860 30 4860 230 {}
C {lab_wire.sym} 4860 130 0 0 {name=l1030 sig_type=std_logic lab=rbot}
N 4860 290 4860 420 {}
N 4820 260 4800 260 {}
C {lab_pin.sym} 4800 260 0 0 {name=l32 sig_type=std_logic lab=en}
N 4860 260 4880 260 {}
N 4880 260 4880 290 {}
N 4880 290 4860 290 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5360 -260 0 0 {name=Mfeed l=4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5360 0 0 0 {name=Mrep l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5360 260 0 0 {name=Mnref l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy of XMref into the NMOS reference, 16u/4u} 5460 -340 0 0 0.22 0.22 {}
T {replica of a steering cascode (same
density as XMnc), gate at ncas} 5460 -80 0 0 0.22 0.22 {}
T {16u/2u: NMOS reference, drain held at
the sink's own drain voltage} 5460 180 0 0 0.22 0.22 {}
N 5380 -290 5380 -420 {}
N 5340 -260 5320 -260 {}
C {lab_pin.sym} 5320 -260 0 0 {name=l33 sig_type=std_logic lab=pbias}
N 5380 -260 5400 -260 {}
N 5400 -260 5400 -290 {}
N 5400 -290 5380 -290 {}
N 5380 -230 5380 -30 {}
C {lab_wire.sym} 5380 -130 0 0 {name=l1033 sig_type=std_logic lab=nbias}
N 5340 0 5320 0 {}
C {lab_pin.sym} 5320 0 0 0 {name=l35 sig_type=std_logic lab=ncas}
N 5380 0 5400 0 {}
C {lab_pin.sym} 5400 0 0 1 {name=l36 sig_type=std_logic lab=vss}
N 5380 30 5380 230 {}
C {lab_wire.sym} 5380 130 0 0 {name=l1036 sig_type=std_logic lab=nrep}
N 5380 290 5380 420 {}
N 5340 260 5320 260 {}
C {lab_pin.sym} 5320 260 0 0 {name=l38 sig_type=std_logic lab=nbias}
N 5380 260 5400 260 {}
N 5400 260 5400 290 {}
N 5400 290 5380 290 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5880 0 0 0 {name=Moff l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds nbias low while disabled} 5980 -80 0 0 0.22 0.22 {}
N 5900 -30 5900 -60 {}
C {lab_pin.sym} 5900 -60 3 0 {name=l39 sig_type=std_logic lab=nbias}
N 5900 30 5900 420 {}
N 5860 0 5840 0 {}
C {lab_pin.sym} 5840 0 0 0 {name=l40 sig_type=std_logic lab=enb}
N 5900 0 5920 0 {}
N 5920 0 5920 30 {}
N 5920 30 5900 30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6400 -260 0 0 {name=Mptop l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 6400 0 0 0 {name=Mpcas l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6400 260 0 0 {name=Mpbleed l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1u/2u: same density as XMref,
so XMsource sees XMref's drain voltage} 6500 -340 0 0 0.22 0.22 {}
T {same density as the cascode XMpc} 6500 -80 0 0 0.22 0.22 {}
T {2 uA for the PMOS cascode bias} 6500 180 0 0 0.22 0.22 {}
N 6420 -290 6420 -420 {}
N 6380 -260 6360 -260 {}
N 6360 -260 6360 -230 {}
N 6360 -230 6420 -230 {}
N 6420 -260 6440 -260 {}
N 6440 -260 6440 -290 {}
N 6440 -290 6420 -290 {}
N 6420 -230 6420 -30 {}
C {lab_wire.sym} 6420 -130 0 0 {name=l1040 sig_type=std_logic lab=pstack}
N 6380 0 6360 0 {}
N 6360 0 6360 30 {}
N 6360 30 6420 30 {}
N 6420 0 6440 0 {}
N 6440 0 6440 -30 {}
N 6440 -30 6420 -30 {}
N 6420 30 6420 230 {}
C {lab_wire.sym} 6420 130 0 0 {name=l1041 sig_type=std_logic lab=pcas}
N 6420 290 6420 420 {}
N 6380 260 6360 260 {}
C {lab_pin.sym} 6360 260 0 0 {name=l43 sig_type=std_logic lab=nbias}
N 6420 260 6440 260 {}
N 6440 260 6440 290 {}
N 6440 290 6420 290 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6920 -260 0 0 {name=Mnfeed l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6920 0 0 0 {name=Mncas l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 6940 260 0 0 {name=Rnfoot w=0.5e-6 l=53e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {2 uA for the NMOS cascode bias} 7020 -340 0 0 0.22 0.22 {}
T {same density as the cascode XMnc} 7020 -80 0 0 0.22 0.22 {}
T {rhigh 0.5u x 53u: holds the sink's
drain near 0.37 V} 7020 180 0 0 0.22 0.22 {}
N 6940 -290 6940 -420 {}
N 6900 -260 6880 -260 {}
C {lab_pin.sym} 6880 -260 0 0 {name=l44 sig_type=std_logic lab=pbias}
N 6940 -260 6960 -260 {}
N 6960 -260 6960 -290 {}
N 6960 -290 6940 -290 {}
N 6940 -230 6940 -30 {}
C {lab_wire.sym} 6940 -130 0 0 {name=l1044 sig_type=std_logic lab=ncas}
N 6900 0 6880 0 {}
N 6880 0 6880 -30 {}
N 6880 -30 6940 -30 {}
N 6940 0 6960 0 {}
C {lab_pin.sym} 6960 0 0 1 {name=l46 sig_type=std_logic lab=vss}
N 6940 30 6940 230 {}
C {lab_wire.sym} 6940 130 0 0 {name=l1046 sig_type=std_logic lab=nfoot}
N 6940 290 6940 420 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7440 -260 0 0 {name=Mlfeed l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 7440 0 0 0 {name=Mlcas1 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 7440 260 0 0 {name=Mlcas2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2 uA for the level shifter cascodes} 7540 -340 0 0 0.22 0.22 {}
T {8u/1u, two NMOS drops: the lv
pull-downs stay below 1.3 V} 7540 -80 0 0 0.22 0.22 {}
N 7460 -290 7460 -420 {}
N 7420 -260 7400 -260 {}
C {lab_pin.sym} 7400 -260 0 0 {name=l48 sig_type=std_logic lab=pbias}
N 7460 -260 7480 -260 {}
N 7480 -260 7480 -290 {}
N 7480 -290 7460 -290 {}
N 7460 -230 7460 -30 {}
C {lab_wire.sym} 7460 -130 0 0 {name=l1048 sig_type=std_logic lab=lcas}
N 7420 0 7400 0 {}
N 7400 0 7400 -30 {}
N 7400 -30 7460 -30 {}
N 7460 0 7480 0 {}
C {lab_pin.sym} 7480 0 0 1 {name=l50 sig_type=std_logic lab=vss}
N 7460 30 7460 230 {}
C {lab_wire.sym} 7460 130 0 0 {name=l1050 sig_type=std_logic lab=lmid}
N 7460 290 7460 420 {}
N 7420 260 7400 260 {}
N 7400 260 7400 230 {}
N 7400 230 7460 230 {}
N 7460 260 7480 260 {}
N 7480 260 7480 290 {}
N 7480 290 7460 290 {}
C {sg13g2_pr/cap_cmim.sym} 7980 -260 0 0 {name=Cpcas model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 7980 0 0 0 {name=Cncas model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 7980 260 0 0 {name=Clcas model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {decoupling of the cascode biases} 8060 -340 0 0 0.22 0.22 {}
N 7980 -290 7980 -420 {}
N 7980 -230 7980 -200 {}
C {lab_pin.sym} 7980 -200 1 0 {name=l52 sig_type=std_logic lab=pcas}
N 7980 -30 7980 -60 {}
C {lab_pin.sym} 7980 -60 3 0 {name=l53 sig_type=std_logic lab=ncas}
N 7980 30 7980 60 {}
C {lab_pin.sym} 7980 60 1 0 {name=l54 sig_type=std_logic lab=vss}
N 7980 230 7980 200 {}
C {lab_pin.sym} 7980 200 3 0 {name=l55 sig_type=std_logic lab=lcas}
N 7980 290 7980 420 {}
N 4780 -420 8020 -420 {}
C {lab_pin.sym} 4780 -420 0 0 {name=l56 sig_type=std_logic lab=vdd33}
N 4780 420 8020 420 {}
C {lab_pin.sym} 4780 420 0 0 {name=l57 sig_type=std_logic lab=vss}
T {up level shifter} 8600 -530 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8640 -260 0 0 {name=Mupa l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 8640 0 0 0 {name=Mucasa l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8640 260 0 0 {name=Mula l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.6u/0.4u: weak, so the cascoded
pull-downs win} 8740 -340 0 0 0.22 0.22 {}
T {8u hv cascode: fast fall, and keeps
the lv pull-down's drain under 1.3 V} 8740 -80 0 0 0.22 0.22 {}
T {lv pull-down: full drive from 1.08 V} 8740 180 0 0 0.22 0.22 {}
N 8660 -290 8660 -420 {}
N 8620 -260 8600 -260 {}
C {lab_pin.sym} 8600 -260 0 0 {name=l58 sig_type=std_logic lab=ulatchb}
N 8660 -260 8680 -260 {}
N 8680 -260 8680 -290 {}
N 8680 -290 8660 -290 {}
N 8660 -230 8660 -30 {}
C {lab_wire.sym} 8660 -130 0 0 {name=l1058 sig_type=std_logic lab=ulatch}
N 8620 0 8600 0 {}
C {lab_pin.sym} 8600 0 0 0 {name=l60 sig_type=std_logic lab=lcas}
N 8660 0 8680 0 {}
C {lab_pin.sym} 8680 0 0 1 {name=l61 sig_type=std_logic lab=vss}
N 8660 30 8660 230 {}
C {lab_wire.sym} 8660 130 0 0 {name=l1061 sig_type=std_logic lab=ufoota}
N 8660 290 8660 420 {}
N 8620 260 8600 260 {}
C {lab_pin.sym} 8600 260 0 0 {name=l63 sig_type=std_logic lab=utrue}
N 8660 260 8680 260 {}
N 8680 260 8680 290 {}
N 8680 290 8660 290 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9160 -260 0 0 {name=Mupb l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 9160 0 0 0 {name=Mucasb l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 9160 260 0 0 {name=Mulb l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 9180 -290 9180 -420 {}
N 9140 -260 9120 -260 {}
C {lab_pin.sym} 9120 -260 0 0 {name=l64 sig_type=std_logic lab=ulatch}
N 9180 -260 9200 -260 {}
N 9200 -260 9200 -290 {}
N 9200 -290 9180 -290 {}
N 9180 -230 9180 -30 {}
C {lab_wire.sym} 9180 -130 0 0 {name=l1064 sig_type=std_logic lab=ulatchb}
N 9140 0 9120 0 {}
C {lab_pin.sym} 9120 0 0 0 {name=l66 sig_type=std_logic lab=lcas}
N 9180 0 9200 0 {}
C {lab_pin.sym} 9200 0 0 1 {name=l67 sig_type=std_logic lab=vss}
N 9180 30 9180 230 {}
C {lab_wire.sym} 9180 130 0 0 {name=l1067 sig_type=std_logic lab=ufootb}
N 9180 290 9180 420 {}
N 9140 260 9120 260 {}
C {lab_pin.sym} 9120 260 0 0 {name=l69 sig_type=std_logic lab=ucomp}
N 9180 260 9200 260 {}
N 9200 260 9200 290 {}
N 9200 290 9180 290 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9680 -180 0 0 {name=Muonp l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 9680 180 0 0 {name=Muonn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {uon high closes the up switch to out} 9780 -260 0 0 0.22 0.22 {}
N 9700 -210 9700 -420 {}
N 9660 -180 9640 -180 {}
C {lab_pin.sym} 9640 -180 0 0 {name=l70 sig_type=std_logic lab=ulatch}
N 9700 -180 9720 -180 {}
N 9720 -180 9720 -210 {}
N 9720 -210 9700 -210 {}
N 9700 -150 9700 150 {}
C {lab_wire.sym} 9700 0 0 0 {name=l1070 sig_type=std_logic lab=uon}
N 9700 210 9700 420 {}
N 9660 180 9640 180 {}
C {lab_pin.sym} 9640 180 0 0 {name=l72 sig_type=std_logic lab=ulatch}
N 9700 180 9720 180 {}
N 9720 180 9720 210 {}
N 9720 210 9700 210 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 10200 -180 0 0 {name=Muoffp l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 10200 180 0 0 {name=Muoffn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {uoff high closes the up switch to dump} 10300 -260 0 0 0.22 0.22 {}
N 10220 -210 10220 -420 {}
N 10180 -180 10160 -180 {}
C {lab_pin.sym} 10160 -180 0 0 {name=l73 sig_type=std_logic lab=ulatchb}
N 10220 -180 10240 -180 {}
N 10240 -180 10240 -210 {}
N 10240 -210 10220 -210 {}
N 10220 -150 10220 150 {}
C {lab_wire.sym} 10220 0 0 0 {name=l1073 sig_type=std_logic lab=uoff}
N 10220 210 10220 420 {}
N 10180 180 10160 180 {}
C {lab_pin.sym} 10160 180 0 0 {name=l75 sig_type=std_logic lab=ulatchb}
N 10220 180 10240 180 {}
N 10240 180 10240 210 {}
N 10240 210 10220 210 {}
N 8580 -420 10260 -420 {}
C {lab_pin.sym} 8580 -420 0 0 {name=l76 sig_type=std_logic lab=vdd33}
N 8580 420 10260 420 {}
C {lab_pin.sym} 8580 420 0 0 {name=l77 sig_type=std_logic lab=vss}
T {down level shifter} 10840 -530 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 10880 -260 0 0 {name=Mdpa l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 10880 0 0 0 {name=Mdcasa l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 10880 260 0 0 {name=Mdla l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of the up level shifter} 10980 -340 0 0 0.22 0.22 {}
N 10900 -290 10900 -420 {}
N 10860 -260 10840 -260 {}
C {lab_pin.sym} 10840 -260 0 0 {name=l78 sig_type=std_logic lab=dlatchb}
N 10900 -260 10920 -260 {}
N 10920 -260 10920 -290 {}
N 10920 -290 10900 -290 {}
N 10900 -230 10900 -30 {}
C {lab_wire.sym} 10900 -130 0 0 {name=l1078 sig_type=std_logic lab=dlatch}
N 10860 0 10840 0 {}
C {lab_pin.sym} 10840 0 0 0 {name=l80 sig_type=std_logic lab=lcas}
N 10900 0 10920 0 {}
C {lab_pin.sym} 10920 0 0 1 {name=l81 sig_type=std_logic lab=vss}
N 10900 30 10900 230 {}
C {lab_wire.sym} 10900 130 0 0 {name=l1081 sig_type=std_logic lab=dfoota}
N 10900 290 10900 420 {}
N 10860 260 10840 260 {}
C {lab_pin.sym} 10840 260 0 0 {name=l83 sig_type=std_logic lab=dtrue}
N 10900 260 10920 260 {}
N 10920 260 10920 290 {}
N 10920 290 10900 290 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 11400 -260 0 0 {name=Mdpb l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 11400 0 0 0 {name=Mdcasb l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 11400 260 0 0 {name=Mdlb l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 11420 -290 11420 -420 {}
N 11380 -260 11360 -260 {}
C {lab_pin.sym} 11360 -260 0 0 {name=l84 sig_type=std_logic lab=dlatch}
N 11420 -260 11440 -260 {}
N 11440 -260 11440 -290 {}
N 11440 -290 11420 -290 {}
N 11420 -230 11420 -30 {}
C {lab_wire.sym} 11420 -130 0 0 {name=l1084 sig_type=std_logic lab=dlatchb}
N 11380 0 11360 0 {}
C {lab_pin.sym} 11360 0 0 0 {name=l86 sig_type=std_logic lab=lcas}
N 11420 0 11440 0 {}
C {lab_pin.sym} 11440 0 0 1 {name=l87 sig_type=std_logic lab=vss}
N 11420 30 11420 230 {}
C {lab_wire.sym} 11420 130 0 0 {name=l1087 sig_type=std_logic lab=dfootb}
N 11420 290 11420 420 {}
N 11380 260 11360 260 {}
C {lab_pin.sym} 11360 260 0 0 {name=l89 sig_type=std_logic lab=dcomp}
N 11420 260 11440 260 {}
N 11440 260 11440 290 {}
N 11440 290 11420 290 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 11920 -180 0 0 {name=Mdonp l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 11920 180 0 0 {name=Mdonn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 11940 -210 11940 -420 {}
N 11900 -180 11880 -180 {}
C {lab_pin.sym} 11880 -180 0 0 {name=l90 sig_type=std_logic lab=dlatch}
N 11940 -180 11960 -180 {}
N 11960 -180 11960 -210 {}
N 11960 -210 11940 -210 {}
N 11940 -150 11940 150 {}
C {lab_wire.sym} 11940 0 0 0 {name=l1090 sig_type=std_logic lab=don}
N 11940 210 11940 420 {}
N 11900 180 11880 180 {}
C {lab_pin.sym} 11880 180 0 0 {name=l92 sig_type=std_logic lab=dlatch}
N 11940 180 11960 180 {}
N 11960 180 11960 210 {}
N 11960 210 11940 210 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 12440 -180 0 0 {name=Mdoffp l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 12440 180 0 0 {name=Mdoffn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 12460 -210 12460 -420 {}
N 12420 -180 12400 -180 {}
C {lab_pin.sym} 12400 -180 0 0 {name=l93 sig_type=std_logic lab=dlatchb}
N 12460 -180 12480 -180 {}
N 12480 -180 12480 -210 {}
N 12480 -210 12460 -210 {}
N 12460 -150 12460 150 {}
C {lab_wire.sym} 12460 0 0 0 {name=l1093 sig_type=std_logic lab=doff}
N 12460 210 12460 420 {}
N 12420 180 12400 180 {}
C {lab_pin.sym} 12400 180 0 0 {name=l95 sig_type=std_logic lab=dlatchb}
N 12460 180 12480 180 {}
N 12480 180 12480 210 {}
N 12480 210 12460 210 {}
N 10820 -420 12500 -420 {}
C {lab_pin.sym} 10820 -420 0 0 {name=l96 sig_type=std_logic lab=vdd33}
N 10820 420 12500 420 {}
C {lab_pin.sym} 10820 420 0 0 {name=l97 sig_type=std_logic lab=vss}
T {up source and down sink, steered to out or dump} 13080 -530 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 13120 -260 0 0 {name=Msource l=4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 13120 0 0 0 {name=Mpc l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 13120 260 0 0 {name=Muo l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {32u/4u: twice XMref, 20 uA at tt} 13220 -340 0 0 0.22 0.22 {}
T {cascode: the current holds over out
0.3 to 1.5 V} 13220 -80 0 0 0.22 0.22 {}
T {hv NMOS switch in triode, gate 0 to
vdd33: psw stays within 0.1 V of out} 13220 180 0 0 0.22 0.22 {}
N 13140 -290 13140 -420 {}
N 13100 -260 13080 -260 {}
C {lab_pin.sym} 13080 -260 0 0 {name=l98 sig_type=std_logic lab=pbias}
N 13140 -260 13160 -260 {}
N 13160 -260 13160 -290 {}
N 13160 -290 13140 -290 {}
N 13140 -230 13140 -30 {}
C {lab_wire.sym} 13140 -130 0 0 {name=l1098 sig_type=std_logic lab=ptop}
N 13100 0 13080 0 {}
C {lab_pin.sym} 13080 0 0 0 {name=l100 sig_type=std_logic lab=pcas}
N 13140 0 13160 0 {}
C {lab_pin.sym} 13160 0 0 1 {name=l101 sig_type=std_logic lab=vdd33}
N 13140 30 13140 230 {}
C {lab_wire.sym} 13140 130 0 0 {name=l1101 sig_type=std_logic lab=psw}
N 13140 290 13140 320 {}
C {lab_pin.sym} 13140 320 1 0 {name=l103 sig_type=std_logic lab=out}
N 13100 260 13080 260 {}
C {lab_pin.sym} 13080 260 0 0 {name=l104 sig_type=std_logic lab=uon}
N 13140 260 13160 260 {}
C {lab_pin.sym} 13160 260 0 1 {name=l105 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 13640 0 0 0 {name=Mud l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as XMuo, to dump} 13740 -80 0 0 0.22 0.22 {}
N 13660 -30 13660 -60 {}
C {lab_pin.sym} 13660 -60 3 0 {name=l106 sig_type=std_logic lab=psw}
N 13660 30 13660 60 {}
C {lab_pin.sym} 13660 60 1 0 {name=l107 sig_type=std_logic lab=dump}
N 13620 0 13600 0 {}
C {lab_pin.sym} 13600 0 0 0 {name=l108 sig_type=std_logic lab=uoff}
N 13660 0 13680 0 {}
C {lab_pin.sym} 13680 0 0 1 {name=l109 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 14160 -260 0 0 {name=Mdo l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 14160 0 0 0 {name=Mnc l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 14160 260 0 0 {name=Msink l=2u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2u against 1u for XMdd: a short pulse
leaves XMdd on, and the wider switch
takes the up path's share of current} 14260 -340 0 0 0.22 0.22 {}
T {cascode, as XMpc} 14260 -80 0 0 0.22 0.22 {}
T {32u/2u: twice XMnref} 14260 180 0 0 0.22 0.22 {}
N 14180 -290 14180 -320 {}
C {lab_pin.sym} 14180 -320 3 0 {name=l110 sig_type=std_logic lab=out}
N 14140 -260 14120 -260 {}
C {lab_pin.sym} 14120 -260 0 0 {name=l111 sig_type=std_logic lab=don}
N 14180 -260 14200 -260 {}
C {lab_pin.sym} 14200 -260 0 1 {name=l112 sig_type=std_logic lab=vss}
N 14180 -230 14180 -30 {}
C {lab_wire.sym} 14180 -130 0 0 {name=l1112 sig_type=std_logic lab=nsw}
N 14140 0 14120 0 {}
C {lab_pin.sym} 14120 0 0 0 {name=l114 sig_type=std_logic lab=ncas}
N 14180 0 14200 0 {}
C {lab_pin.sym} 14200 0 0 1 {name=l115 sig_type=std_logic lab=vss}
N 14180 30 14180 230 {}
C {lab_wire.sym} 14180 130 0 0 {name=l1115 sig_type=std_logic lab=nbot}
N 14180 290 14180 420 {}
N 14140 260 14120 260 {}
C {lab_pin.sym} 14120 260 0 0 {name=l117 sig_type=std_logic lab=nbias}
N 14180 260 14200 260 {}
N 14200 260 14200 290 {}
N 14200 290 14180 290 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 14680 0 0 0 {name=Mdd l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as XMuo, from dump} 14780 -80 0 0 0.22 0.22 {}
N 14700 -30 14700 -60 {}
C {lab_pin.sym} 14700 -60 3 0 {name=l118 sig_type=std_logic lab=dump}
N 14700 30 14700 60 {}
C {lab_pin.sym} 14700 60 1 0 {name=l119 sig_type=std_logic lab=nsw}
N 14660 0 14640 0 {}
C {lab_pin.sym} 14640 0 0 0 {name=l120 sig_type=std_logic lab=doff}
N 14700 0 14720 0 {}
C {lab_pin.sym} 14720 0 0 1 {name=l121 sig_type=std_logic lab=vss}
N 13060 -420 14740 -420 {}
C {lab_pin.sym} 13060 -420 0 0 {name=l122 sig_type=std_logic lab=vdd33}
N 13060 420 14740 420 {}
C {lab_pin.sym} 13060 420 0 0 {name=l123 sig_type=std_logic lab=vss}
T {dump follower} 15320 -530 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 15360 -260 0 0 {name=Mtail l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 15360 0 0 0 {name=Minp l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 15360 260 0 0 {name=Mload l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {20 uA: the follower sources a whole
down current while up is high} 15460 -340 0 0 0.22 0.22 {}
T {PMOS pair: input range down to 0.3 V} 15460 -80 0 0 0.22 0.22 {}
T {2u/2u mirror} 15460 180 0 0 0.22 0.22 {}
N 15380 -290 15380 -420 {}
N 15340 -260 15320 -260 {}
C {lab_pin.sym} 15320 -260 0 0 {name=l124 sig_type=std_logic lab=pbias}
N 15380 -260 15400 -260 {}
N 15400 -260 15400 -290 {}
N 15400 -290 15380 -290 {}
N 15380 -230 15380 -30 {}
C {lab_wire.sym} 15380 -130 0 0 {name=l1124 sig_type=std_logic lab=tail}
N 15340 0 15320 0 {}
C {lab_pin.sym} 15320 0 0 0 {name=l126 sig_type=std_logic lab=out}
N 15380 0 15400 0 {}
N 15400 0 15400 -30 {}
N 15400 -30 15380 -30 {}
N 15380 30 15380 230 {}
C {lab_wire.sym} 15380 130 0 0 {name=l1126 sig_type=std_logic lab=fold}
N 15380 290 15380 420 {}
N 15340 260 15320 260 {}
N 15320 260 15320 230 {}
N 15320 230 15380 230 {}
N 15380 260 15400 260 {}
N 15400 260 15400 290 {}
N 15400 290 15380 290 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 15880 -180 0 0 {name=Minm l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 15880 180 0 0 {name=Mmirror l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gate and drain on dump: unity gain} 15980 -260 0 0 0.22 0.22 {}
N 15900 -210 15900 -240 {}
C {lab_pin.sym} 15900 -240 3 0 {name=l128 sig_type=std_logic lab=tail}
N 15860 -180 15840 -180 {}
N 15840 -180 15840 -150 {}
N 15840 -150 15900 -150 {}
N 15900 -180 15920 -180 {}
N 15920 -180 15920 -210 {}
N 15920 -210 15900 -210 {}
N 15900 -150 15900 150 {}
C {lab_wire.sym} 15900 0 0 0 {name=l1128 sig_type=std_logic lab=dump}
N 15900 210 15900 420 {}
N 15860 180 15840 180 {}
C {lab_pin.sym} 15840 180 0 0 {name=l130 sig_type=std_logic lab=fold}
N 15900 180 15920 180 {}
N 15920 180 15920 210 {}
N 15920 210 15900 210 {}
C {sg13g2_pr/cap_cmim.sym} 16420 0 0 0 {name=Cdump model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
T {about 0.9 pF: dump moves a few mV
per pulse} 16500 -80 0 0 0.22 0.22 {}
N 16420 -30 16420 -60 {}
C {lab_pin.sym} 16420 -60 3 0 {name=l131 sig_type=std_logic lab=dump}
N 16420 30 16420 420 {}
N 15300 -420 16460 -420 {}
C {lab_pin.sym} 15300 -420 0 0 {name=l132 sig_type=std_logic lab=vdd33}
N 15300 420 16460 420 {}
C {lab_pin.sym} 15300 420 0 0 {name=l133 sig_type=std_logic lab=vss}
C {iopin.sym} -500 -420 0 0 {name=pvdd33 lab=vdd33}
N -500 -420 -400 -420 {}
C {lab_pin.sym} -400 -420 0 1 {name=l134 sig_type=std_logic lab=vdd33}
C {iopin.sym} -500 -360 0 0 {name=pvdd lab=vdd}
N -500 -360 -400 -360 {}
C {lab_pin.sym} -400 -360 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {iopin.sym} -500 -300 0 0 {name=pvss lab=vss}
N -500 -300 -400 -300 {}
C {lab_pin.sym} -400 -300 0 1 {name=l136 sig_type=std_logic lab=vss}
C {iopin.sym} -500 -240 0 0 {name=pup lab=up}
N -500 -240 -400 -240 {}
C {lab_pin.sym} -400 -240 0 1 {name=l137 sig_type=std_logic lab=up}
C {iopin.sym} -500 -180 0 0 {name=pdown lab=down}
N -500 -180 -400 -180 {}
C {lab_pin.sym} -400 -180 0 1 {name=l138 sig_type=std_logic lab=down}
C {iopin.sym} -500 -120 0 0 {name=pen lab=en}
N -500 -120 -400 -120 {}
C {lab_pin.sym} -400 -120 0 1 {name=l139 sig_type=std_logic lab=en}
C {iopin.sym} -500 -60 0 0 {name=pout lab=out}
N -500 -60 -400 -60 {}
C {lab_pin.sym} -400 -60 0 1 {name=l140 sig_type=std_logic lab=out}
T {tulip_charge_pump: current steering, sources always on} -500 -900 0 0 0.4 0.4 {}
T {Each source is steered to out or to dump, which a follower holds at out, so its own node stays put when it switches.} -500 -850 0 0 0.22 0.22 {}
T {Both paths use the same switch (hv NMOS in triode, gate 0 to vdd33) behind the same level shifter, so their delays and edges match.} -500 -820 0 0 0.22 0.22 {}
T {About 20 uA at tt. lv devices are the input buffers on vdd and the cascoded pull-downs, whose drains stay under 1.3 V.} -500 -790 0 0 0.22 0.22 {}
