.subckt tulip_error_amp vdd33 vss en33 en33b iref vctrl vrep vring vclamp vg
* bias mirrors
XM1 iref iref vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1 $ 10 uA iref diode, long for matching
XM2 pbias iref vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1 $ full iref, settles pbias about 10 ns after the bias
XM3 pbias pbias vdd33 vdd33 sg13_hv_pmos w=4u l=0.5u ng=1 m=1 $ 10 uA pmos reference diode, short for little gate load
XM4 steer_tail pbias vdd33 vdd33 sg13_hv_pmos w=16u l=0.5u ng=4 m=1 $ 40 uA shared tail, 4x reference
XM43 vcasn pbias vdd33 vdd33 sg13_hv_pmos w=1u l=0.5u ng=1 m=1 $ 2.5 uA into the cascode bias diode
XM44 vcasn vcasn vss vss sg13_hv_nmos w=0.5u l=2u ng=1 m=1 $ wide-swing bias at 4x the mirror density, leaves the mirrors about one Vov
* clamp steering pair
XM5 amp_tail vring steer_tail vdd33 sg13_hv_pmos w=66u l=1u ng=11 m=1 $ wide, weak inversion for a sharp handover
XM6 vss vclamp steer_tail vdd33 sg13_hv_pmos w=64u l=1u ng=8 m=1 $ matches vring side, dumps tail above vclamp
XR1 steer_tail trim vss rppd w=0.5e-6 l=120e-6 m=1 b=0 $ 61 kOhm sets how fast the trim grows
XM7 vss vss trim vdd33 sg13_hv_pmos w=2u l=1u ng=1 m=1 $ small, resistor sets its current
* fast clamp comparator
XM8 fast_tail pbias vdd33 vdd33 sg13_hv_pmos w=3u l=0.5u ng=1 m=1 $ 7.5 uA tail
XM9 vss vring fast_tail vdd33 sg13_hv_pmos w=48u l=1u ng=6 m=1 $ wide for a steep onset, well on vdd33 as XM10
XM10 fast_out vclamp fast_tail vdd33 sg13_hv_pmos w=48u l=1u ng=6 m=1 $ well on vdd33, so the tail rising at enable does not couple into vclamp
* integrating clamp comparator
XM11 int_tail pbias vdd33 vdd33 sg13_hv_pmos w=1u l=0.5u ng=1 m=1 $ 2.5 uA tail
XM12 int_mirror vring int_tail int_tail sg13_hv_pmos w=16u l=1u ng=2 m=1 $ 16 um2 per side for low offset
XM13 integrator vclamp int_tail int_tail sg13_hv_pmos w=16u l=1u ng=2 m=1 $ matches vring side, well on its tail because on vdd33 the operating point at ss_cold fails
XM14 int_mirror int_mirror vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1 $ long load for low offset
XM15 integrator int_mirror vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1 $ matches load diode
* input pair
XM16 load_fb vrep amp_tail amp_tail sg13_hv_pmos w=16u l=0.5u ng=2 m=1 $ small, so the tail current over gm sets a faster slew
XM17 load_ctrl vctrl amp_tail amp_tail sg13_hv_pmos w=16u l=0.5u ng=2 m=1 $ matches vrep side, rated length or more
* pull-up mirror
XM18 load_fb load_fb vss vss sg13_hv_nmos w=4u l=0.5u ng=2 m=1 $ 20 uA diode, short for a fast mirror pole
XM19 pullup_cas load_fb vss vss sg13_hv_nmos w=4u l=0.5u ng=2 m=1 $ 1:1, cascoded because its drain follows vdd33
XM41 pullup_gate vcasn pullup_cas vss sg13_hv_nmos w=8u l=0.5u ng=2 m=1 $ cascode
XM20 pullup_gate pullup_gate vdd33 vdd33 sg13_hv_pmos w=16u l=1u ng=4 m=1 $ long for output resistance, no cascode to keep vg's swing
XM21 vg pullup_gate vdd33 vdd33 sg13_hv_pmos w=32u l=1u ng=8 m=1 $ 2x diode, vg to 0.3 V below vdd33
* pull-down mirror
XM22 load_ctrl load_ctrl vss vss sg13_hv_nmos w=4u l=0.5u ng=2 m=1 $ 20 uA diode, short for a fast mirror pole
XM23 pulldown_cas load_ctrl vss vss sg13_hv_nmos w=8u l=0.5u ng=4 m=1 $ 2x diode, matches pull-up current
XM42 vg vcasn pulldown_cas vss sg13_hv_nmos w=16u l=0.5u ng=4 m=1 $ cascode, twice the mirror width for headroom
* compensation network
XR2 vg comp vss rppd w=0.5e-6 l=20e-6 m=1 b=0 $ 10 kOhm sets the mid-band loop gain
XC1 comp vss cap_cmim w=24.5e-6 l=24.5e-6 m=1 $ 0.9 pF, zero near 18 MHz, so the settling tail after a step is about 15 ns
* vg preset
XM45 preset_top en33b vdd33 vdd33 sg13_hv_pmos w=2u l=0.4u ng=1 m=1 $ rated length, feeds the stack only while enabled
XR3 preset_top preset vss rppd w=0.5e-6 l=150e-6 m=1 b=0 $ about 20 uA, independent of the bias start
XM46 preset preset preset_mid vss sg13_hv_nmos w=12u l=0.45u ng=2 m=1 $ two follower fingers, below the replica density
XM47 preset_mid preset_mid vss vss sg13_hv_nmos w=12u l=0.45u ng=2 m=1 $ as XM46
XM48 vdd33 preset vg vss sg13_hv_nmos w=16u l=0.45u ng=2 m=1 $ lifts vg to a follower threshold, off above it
XM49 vdd33 preset comp vss sg13_hv_nmos w=16u l=0.45u ng=2 m=1 $ same for the compensation capacitor
* clamp integrator
XC2 integrator vss cap_cmim w=15.5e-6 l=15.5e-6 m=1 $ 0.36 pF, fast enough to take over from the 4x fast path at enable
XM24 vg integrator vss vss sg13_hv_nmos w=8u l=1u ng=4 m=1 $ sinks the saturated amplifier current
XM25 catch_bias pbias vdd33 vdd33 sg13_hv_pmos w=1u l=0.5u ng=1 m=1 $ 2.5 uA brings the catchers up within about 40 ns of enable
XM26 catch_bias catch_bias catch_stack vss sg13_hv_nmos w=1u l=1u ng=1 m=1 $ replica of the catchers
XM27 catch_stack catch_stack vss vss sg13_hv_nmos w=16u l=1u ng=8 m=1 $ 2x pull-down, sets idle level
XM28 vdd33 catch_bias integrator vss sg13_hv_nmos w=1u l=1u ng=1 m=1 $ small, only sources the comparator tail
* fast pull-down
XM29 fast_out iref vss vss sg13_hv_nmos w=1.5u l=3.7u ng=1 m=1 $ 4 uA offset sets the fast onset near vclamp
XM30 fast_out fast_out vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1 $ diode for a proportional path
XM31 vg fast_out vss vss sg13_hv_nmos w=8u l=1u ng=4 m=1 $ 4x diode, more costs clamp margin now that vclamp is stiff
XM32 vdd33 catch_bias fast_out vss sg13_hv_nmos w=1u l=1u ng=1 m=1 $ keeps the fast node near onset
* disable pull-downs
XM33 iref en33b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 $ rated length, only holds a gate node
XM34 pbias en33 vdd33 vdd33 sg13_hv_pmos w=1u l=0.4u ng=1 m=1 $ rated length, turns the pmos mirrors off
XM35 pullup_gate en33 vdd33 vdd33 sg13_hv_pmos w=1u l=0.4u ng=1 m=1 $ rated length, turns the pull-up off
XM36 vg en33b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 $ rated length, discharges 0.9 pF in tens of ns
XM37 vring en33b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1 $ empties 20 pF from 1.3 V in about 30 ns
XM38 vrep en33b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 $ empties 2.5 pF in under 20 ns
XM39 integrator en33b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 $ resets the integrator
XM40 catch_bias en33b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 $ turns both catchers off
XM50 preset en33b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 $ keeps both preset followers off
XM51 vcasn en33b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 $ turns both cascodes off
.ends
