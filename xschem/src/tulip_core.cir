.subckt tulip_core vdd33 vss vg vsink vring vrep vp
* main follower and cascode
XM1 dmain vg vring vss sg13_hv_nmos w=48u l=0.45u ng=8 m=1 $ 8 fingers, Vgs near 1.3 V at 1.2 mA, ss_cold
XM2 vdd33 vcas dmain vss sg13_hv_nmos w=96u l=0.45u ng=8 m=1 $ twice the follower, keeps it saturated at 3.0 V
* replica follower and cascode
XM3 drep vg vrep vss sg13_hv_nmos w=6u l=0.45u ng=1 m=1 $ one finger of the main follower, N = 8
XM4 vdd33 vcas drep vss sg13_hv_nmos w=12u l=0.45u ng=1 m=1 $ one finger of the main cascode
* cascode gate filter
XR1 vdd33 vcas vss rhigh w=0.5e-6 l=36e-6 m=1 b=0 $ about 100 kOhm, gate only, no DC drop
XC1 vcas vss cap_cmim w=14e-6 l=14e-6 m=1 $ about 0.3 pF, corner near 5 MHz, 50 MHz down 20 dB
* sinks
XM5 vring vsink vss vss sg13_lv_nmos w=16u l=1u ng=8 m=1 $ 8 units of the bias diode, 80 uA
XM6 vrep vsink vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1 $ 1 unit, 10 uA
* ring amplifier
XM7 vod vp tail vss sg13_lv_nmos w=4u l=0.13u ng=8 m=1 $ non-inverting input, diode side
XM8 vo vm tail vss sg13_lv_nmos w=4u l=0.13u ng=8 m=1 $ inverting input
XM9 vod vod vring vring sg13_lv_pmos w=6u l=0.13u ng=8 m=1 $ mirror load, diode
XM10 vo vod vring vring sg13_lv_pmos w=6u l=0.13u ng=8 m=1 $ mirror load, output
XM11 tail vring vss vss sg13_lv_nmos w=6u l=0.13u ng=8 m=1 $ tail gate on vring, current scales with supply
* ring inverter 1
XM12 vp vo vss vss sg13_lv_nmos w=4u l=0.13u ng=8 m=1 $ drives V+, the shaper and the replica gates
XM13 vp vo vring vring sg13_lv_pmos w=8u l=0.13u ng=8 m=1 $ twice the NMOS for balanced edges
* ring inverter 2
XM14 vm vp vss vss sg13_lv_nmos w=4u l=0.13u ng=8 m=1 $ as inverter 1
XM15 vm vp vring vring sg13_lv_pmos w=8u l=0.13u ng=8 m=1 $ as inverter 1
* replica amplifier
XM16 rod vp rtail vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ one finger of XM7
XM17 ro vm rtail vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ one finger of XM8
XM18 rod rod vrep vrep sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1 $ one finger of XM9
XM19 ro rod vrep vrep sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1 $ one finger of XM10
XM20 rtail vrep vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1 $ one finger of XM11, gate on vrep
* replica inverters
XM21 rp vo vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ one finger of XM12
XM22 rp vo vrep vrep sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ one finger of XM13
XM23 rm vp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ one finger of XM14
XM24 rm vp vrep vrep sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ one finger of XM15
* replica loads
XM25 vss ro vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ gate load of one inverter-1 finger
XM26 vrep ro vrep vrep sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ gate load of one inverter-1 finger
XM27 vss rp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ one amplifier and one inverter-2 finger
XM28 vrep rp vrep vrep sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ one inverter-2 finger
XM29 vss rm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ one amplifier finger
.ends
