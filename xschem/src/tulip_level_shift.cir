.subckt tulip_level_shift vdd33 vdd vss en en33 en33b
* input buffer on vdd
XM1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ small input load
XM2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ twice the NMOS
XM3 enl enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ drives the hv pull-down gate
XM4 enl enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ twice the NMOS
* pull-downs
XM5 en33b enl vss vss sg13_hv_nmos w=8u l=0.45u ng=4 m=1 $ flips the latch with 0.3 V overdrive at ss_cold
XM6 en33 enb vss vss sg13_hv_nmos w=10u l=0.45u ng=4 m=1 $ wider than XM5, more leakage toward en33 low
* cross-coupled load
XM7 en33b en33 vdd33 vdd33 sg13_hv_pmos w=0.6u l=1u ng=1 m=1 $ weak, set by the 0.3 V overdrive of XM5
XM8 en33 en33b vdd33 vdd33 sg13_hv_pmos w=0.4u l=1u ng=1 m=1 $ weaker than XM7, power-up bias toward en33 low
* power-up default
XM9 en33 en33b vss vss sg13_hv_nmos w=0.3u l=4u ng=1 m=1 $ long channel, holds en33 low while vdd is absent
XM10 vdd33 en33b vdd33 vdd33 sg13_hv_pmos w=2u l=2u ng=1 m=1 $ gate cap to the rail, en33b rises with vdd33
XM11 vss en33 vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1 $ gate cap to ground, en33 stays low on a fast ramp
* vdd-absent detector
XM12 absent1 vdd vdd33 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1 $ pull-up stack, 24 x 10 um keeps it under 100 nA with vdd up even at ff and -20 C
XM13 absent2 vdd absent1 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1 $ stack unit, at the kit's longest hv channel
XM14 absent3 vdd absent2 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1 $ stack unit, at the kit's longest hv channel
XM15 absent4 vdd absent3 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1 $ stack unit, at the kit's longest hv channel
XM16 absent5 vdd absent4 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1 $ stack unit, at the kit's longest hv channel
XM17 absent6 vdd absent5 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1 $ stack unit, at the kit's longest hv channel
XM18 absent7 vdd absent6 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1 $ stack unit, at the kit's longest hv channel
XM19 absent8 vdd absent7 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1 $ stack unit, at the kit's longest hv channel
XM20 absent9 vdd absent8 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1 $ stack unit, at the kit's longest hv channel
XM21 absent10 vdd absent9 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1 $ stack unit, at the kit's longest hv channel
XM22 absent11 vdd absent10 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1 $ stack unit, at the kit's longest hv channel
XM23 absent12 vdd absent11 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1 $ stack unit, at the kit's longest hv channel
XM24 absent13 vdd absent12 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1 $ stack unit, at the kit's longest hv channel
XM25 absent14 vdd absent13 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1 $ stack unit, at the kit's longest hv channel
XM26 absent15 vdd absent14 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1 $ stack unit, at the kit's longest hv channel
XM27 absent16 vdd absent15 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1 $ stack unit, at the kit's longest hv channel
XM28 absent17 vdd absent16 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1 $ stack unit, at the kit's longest hv channel
XM29 absent18 vdd absent17 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1 $ stack unit, at the kit's longest hv channel
XM30 absent19 vdd absent18 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1 $ stack unit, at the kit's longest hv channel
XM31 absent20 vdd absent19 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1 $ stack unit, at the kit's longest hv channel
XM32 absent21 vdd absent20 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1 $ stack unit, at the kit's longest hv channel
XM33 absent22 vdd absent21 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1 $ stack unit, at the kit's longest hv channel
XM34 absent23 vdd absent22 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1 $ stack unit, at the kit's longest hv channel
XM35 absent vdd absent23 vdd33 sg13_hv_pmos w=0.3u l=10u ng=1 m=1 $ stack unit, at the kit's longest hv channel
XM36 absent vdd vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 $ holds absent low once vdd is up, 6 uA at ss_hot against the stack
XM37 en33 absent vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 $ holds en33 low while vdd is absent, small drain load keeps enable fast
XC1 vdd33 absent cap_cmim w=10e-6 l=10e-6 m=1 $ 150 fF, lifts absent with vdd33 on a fast ramp before the stack conducts
.ends
