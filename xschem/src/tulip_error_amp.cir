.subckt tulip_error_amp vdd33 vss en33 en33b iref vctrl vrep vring vclamp vg
* bias mirrors
XM1 iref iref vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1 $ 10 uA iref diode, long for matching
XM2 pbias iref vss vss sg13_hv_nmos w=1u l=4u ng=1 m=1 $ 2.5 uA leg, quarter of iref
XM3 pbias pbias vdd33 vdd33 sg13_hv_pmos w=2u l=1u ng=1 m=1 $ 2.5 uA pmos reference diode
XM4 steer_tail pbias vdd33 vdd33 sg13_hv_pmos w=16u l=1u ng=4 m=1 $ 20 uA shared tail, 8x reference
* clamp steering pair
XM5 amp_tail vring steer_tail vdd33 sg13_hv_pmos w=66u l=1u ng=11 m=1 $ wide, weak inversion for a sharp handover
XM6 vss vclamp steer_tail vdd33 sg13_hv_pmos w=64u l=1u ng=8 m=1 $ matches vring side, dumps tail above vclamp
XR1 steer_tail trim vss rppd w=0.5e-6 l=120e-6 m=1 b=0 $ 61 kOhm sets how fast the trim grows
XM7 vss vss trim vdd33 sg13_hv_pmos w=2u l=1u ng=1 m=1 $ small, resistor sets its current
* fast clamp comparator
XM8 fast_tail pbias vdd33 vdd33 sg13_hv_pmos w=6u l=1u ng=2 m=1 $ 7.5 uA tail
XM9 vss vring fast_tail fast_tail sg13_hv_pmos w=48u l=1u ng=6 m=1 $ wide for a steep onset
XM10 fast_out vclamp fast_tail fast_tail sg13_hv_pmos w=48u l=1u ng=6 m=1 $ matches vring side
* integrating clamp comparator
XM11 int_tail pbias vdd33 vdd33 sg13_hv_pmos w=2u l=1u ng=1 m=1 $ 2.5 uA tail
XM12 int_mirror vring int_tail int_tail sg13_hv_pmos w=16u l=1u ng=2 m=1 $ 16 um2 per side for low offset
XM13 integrator vclamp int_tail int_tail sg13_hv_pmos w=16u l=1u ng=2 m=1 $ matches vring side
XM14 int_mirror int_mirror vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1 $ long load for low offset
XM15 integrator int_mirror vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1 $ matches load diode
* input pair
XM16 load_fb vrep amp_tail amp_tail sg13_hv_pmos w=64u l=0.5u ng=8 m=1 $ wide for weak-inversion gm
XM17 load_ctrl vctrl amp_tail amp_tail sg13_hv_pmos w=64u l=0.5u ng=8 m=1 $ matches vrep side, rated length or more
* output mirrors
XM18 load_fb load_fb vss vss sg13_hv_nmos w=2u l=0.5u ng=1 m=1 $ short for a fast mirror pole
XM19 pullup_gate load_fb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1 $ half current to save power
XM20 pullup_gate pullup_gate vdd33 vdd33 sg13_hv_pmos w=2u l=0.5u ng=1 m=1 $ same density as the pull-up
XM21 vg pullup_gate vdd33 vdd33 sg13_hv_pmos w=8u l=0.5u ng=4 m=1 $ 4x diode, vg to 0.2 V below vdd33
XM22 load_ctrl load_ctrl vss vss sg13_hv_nmos w=2u l=0.5u ng=1 m=1 $ short for a fast mirror pole
XM23 vg load_ctrl vss vss sg13_hv_nmos w=4u l=0.5u ng=2 m=1 $ 2x diode, matches pull-up current
* compensation network
XR2 vg comp vss rppd w=0.5e-6 l=26e-6 m=1 b=0 $ 13 kOhm sets the mid-band loop gain
XC1 comp vss cap_cmim w=40e-6 l=40e-6 m=1 $ 2.4 pF puts the zero near 5 MHz
* clamp integrator
XC2 integrator vss cap_cmim w=22e-6 l=22e-6 m=1 $ 0.73 pF sets the integral rate
XM24 vg integrator vss vss sg13_hv_nmos w=8u l=1u ng=4 m=1 $ sinks the saturated amplifier current
XM25 catch_bias pbias vdd33 vdd33 sg13_hv_pmos w=1u l=2u ng=1 m=1 $ 0.6 uA keeps idle pull-down small
XM26 catch_bias catch_bias catch_stack vss sg13_hv_nmos w=1u l=1u ng=1 m=1 $ replica of the catchers
XM27 catch_stack catch_stack vss vss sg13_hv_nmos w=16u l=1u ng=8 m=1 $ 2x pull-down, sets idle level
XM28 vdd33 catch_bias integrator vss sg13_hv_nmos w=1u l=1u ng=1 m=1 $ small, only sources the comparator tail
* fast pull-down
XM29 fast_out iref vss vss sg13_hv_nmos w=1.5u l=3.7u ng=1 m=1 $ 4 uA offset sets the fast onset near vclamp
XM30 fast_out fast_out vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1 $ diode for a proportional path
XM31 vg fast_out vss vss sg13_hv_nmos w=24u l=1u ng=12 m=1 $ 12x diode
XM32 vdd33 catch_bias fast_out vss sg13_hv_nmos w=1u l=1u ng=1 m=1 $ keeps the fast node near onset
* disable pull-downs
XM33 iref en33b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 $ rated length, only holds a gate node
XM34 pbias en33 vdd33 vdd33 sg13_hv_pmos w=1u l=0.4u ng=1 m=1 $ rated length, turns the pmos mirrors off
XM35 pullup_gate en33 vdd33 vdd33 sg13_hv_pmos w=1u l=0.4u ng=1 m=1 $ rated length, turns the pull-up off
XM36 vg en33b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 $ rated length, discharges 2.4 pF in tens of ns
XM37 vring en33b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1 $ empties 20 pF from 1.3 V in about 30 ns
XM38 vrep en33b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 $ empties 2.5 pF in under 20 ns
XM39 integrator en33b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 $ resets the integrator
XM40 catch_bias en33b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 $ turns both catchers off
.ends
