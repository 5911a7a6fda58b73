.subckt tulip_bias vdd33 vss en33 en33b vclamp vsink iea
* core mirror
XM1 pa vp vdd33 vdd33 sg13_hv_pmos w=2u l=1u ng=1 m=1 $ self-cascode bottom, 4 uA unit, 2 um2 keeps the ratio error that vclamp sees small
XM2 vcas vp pa vdd33 sg13_hv_pmos w=4u l=0.4u ng=1 m=1 $ 5x the bottom W/L, holds its drain near 0.2 V
XM3 pb vp vdd33 vdd33 sg13_hv_pmos w=2u l=1u ng=1 m=1 $ matches XM1
XM4 vp vp pb vdd33 sg13_hv_pmos w=4u l=0.4u ng=1 m=1 $ matches XM2, mirror diode
* cascoded core pair
XR1 vcas cas1 vss rppd w=0.5e-6 l=27.9e-6 m=1 b=0 $ with XR2, XR3 sets vcas 0.17 V above vn
XR2 cas1 cas2 vss rppd w=0.5e-6 l=27.9e-6 m=1 b=0 $ cascode offset, unit of XR4
XR3 cas2 vn vss rppd w=0.5e-6 l=27.9e-6 m=1 b=0 $ cascode offset, unit of XR4
XM5 vn vcas na vss sg13_hv_nmos w=4u l=0.5u ng=1 m=1 $ cascode, gives XM6 the drain voltage of XM8
XM6 na vn ea vss sg13_hv_nmos w=8u l=2u ng=1 m=1 $ offset to XM8 adds to delta-VBE, 16 um2 halves it, larger slows start-up at ss_cold
XM7 vp vcas nb vss sg13_hv_nmos w=4u l=0.5u ng=1 m=1 $ matches XM5, shields XM8 from vdd33
XM8 nb vn eb vss sg13_hv_nmos w=8u l=2u ng=1 m=1 $ matches XM6
* delta-VBE emitters
XR4 eb rb vss rppd w=0.5e-6 l=27.9e-6 m=1 b=0 $ 55 mV delta-VBE over 4 uA
XQ1 vss vss ea pnpMPA a=2p p=6u m=1 $ unit emitter
XQ2 vss vss rb pnpMPA a=2p p=6u m=1 $ one of eight, ratio 8
XQ3 vss vss rb pnpMPA a=2p p=6u m=1 $ one of eight, ratio 8
XQ4 vss vss rb pnpMPA a=2p p=6u m=1 $ one of eight, ratio 8
XQ5 vss vss rb pnpMPA a=2p p=6u m=1 $ one of eight, ratio 8
XQ6 vss vss rb pnpMPA a=2p p=6u m=1 $ one of eight, ratio 8
XQ7 vss vss rb pnpMPA a=2p p=6u m=1 $ one of eight, ratio 8
XQ8 vss vss rb pnpMPA a=2p p=6u m=1 $ one of eight, ratio 8
XQ9 vss vss rb pnpMPA a=2p p=6u m=1 $ one of eight, ratio 8
* clamp reference
XM9 pc vp vdd33 vdd33 sg13_hv_pmos w=2u l=1u ng=1 m=1 $ matches XM1, 4 uA
XM10 vref vp pc vdd33 sg13_hv_pmos w=4u l=0.4u ng=1 m=1 $ matches XM2
XM14 vref vref clamp0 vss sg13_hv_nmos w=4u l=1u ng=2 m=1 $ cancels the Vgs of XM15 at the same density, 4 um2 for a 3.5 mV sigma
XR5 clamp0 clamp1 vss rppd w=0.5e-6 l=29.0e-6 m=1 b=0 $ PTAT leg, eight units total 8.3x XR4, keeps vclamp above 1.20 V at ss_cold
XR6 clamp1 clamp2 vss rppd w=0.5e-6 l=29.0e-6 m=1 b=0 $ PTAT leg, trimmed for 1.22 V at tt
XR7 clamp2 clamp3 vss rppd w=0.5e-6 l=29.0e-6 m=1 b=0 $ PTAT leg, trimmed for 1.22 V at tt
XR8 clamp3 clamp4 vss rppd w=0.5e-6 l=29.0e-6 m=1 b=0 $ PTAT leg, trimmed for 1.22 V at tt
XR9 clamp4 clamp5 vss rppd w=0.5e-6 l=29.0e-6 m=1 b=0 $ PTAT leg, trimmed for 1.22 V at tt
XR10 clamp5 clamp6 vss rppd w=0.5e-6 l=29.0e-6 m=1 b=0 $ PTAT leg, trimmed for 1.22 V at tt
XR11 clamp6 clamp7 vss rppd w=0.5e-6 l=29.0e-6 m=1 b=0 $ PTAT leg, trimmed for 1.22 V at tt
XR12 clamp7 ec vss rppd w=0.5e-6 l=29.0e-6 m=1 b=0 $ PTAT leg, trimmed for 1.22 V at tt
XQ10 vss vss ec pnpMPA a=2p p=6u m=1 $ two units set 1.22 V near zero TC
XQ11 vss vss ec pnpMPA a=2p p=6u m=1 $ two units set 1.22 V near zero TC
* vclamp buffer
XM15 vdd33 vref vclamp vss sg13_hv_nmos w=22u l=1u ng=10 m=1 $ low-impedance drive, absorbs the charge the comparators couple in
XM16 vclamp vsink vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1 $ sink unit, two pull back the charge coupled in at enable
XM17 vclamp vsink vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1 $ sink unit, with XM16 5.5x the leg current as XM15 is to XM14
* sink and amplifier outputs
XM11 vsink vp vdd33 vdd33 sg13_hv_pmos w=2.35u l=0.6u ng=1 m=1 $ 10 uA at tt into XM12
XM12 vsink vsink vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1 $ same unit as the core sinks
XM13 iea vp vdd33 vdd33 sg13_hv_pmos w=2.2u l=0.6u ng=1 m=1 $ 9.4 uA at tt, centred in the corner spread
* start-up sense
XM18 psense1 vp vdd33 vdd33 sg13_hv_pmos w=2u l=1u ng=1 m=1 $ copy of XM1
XM19 sense vp psense1 vdd33 sg13_hv_pmos w=4u l=0.4u ng=1 m=1 $ copy of XM2
XM20 psense2 vp vdd33 vdd33 sg13_hv_pmos w=2u l=1u ng=1 m=1 $ second copy, 8 uA keeps sense fast
XM21 sense vp psense2 vdd33 sg13_hv_pmos w=4u l=0.4u ng=1 m=1 $ second copy of XM2
XM22 sense vdd33 sload vss sg13_hv_nmos w=0.3u l=10u ng=1 m=1 $ long load, weak enough that the kick lets go with vdd33 at 3.6 V and cold
XQ12 vss vss sload pnpMPA a=2p p=6u m=1 $ VBE in the source gives the load more drive when hot, evens the trip over corners
* start-up kick
XM23 kickp en33b vdd33 vdd33 sg13_hv_pmos w=1u l=0.5u ng=1 m=1 $ nor, kick only while enabled
XM24 kick sense kickp vdd33 sg13_hv_pmos w=1u l=0.5u ng=1 m=1 $ nor, kick while sense is low
XM25 kick sense vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 $ nor, no current once sense is high
XM26 kick en33b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 $ nor, holds the kick off while disabled
XM27 vdd33 kick lift vss sg13_hv_nmos w=0.3u l=10u ng=1 m=1 $ weak lift of vn, its drive grows with vdd33
XM37 lift kick vn vss sg13_hv_nmos w=0.3u l=10u ng=1 m=1 $ second half of the lift, hv devices stop at 10 um
XM28 vp kick vn vss sg13_hv_nmos w=0.4u l=3u ng=1 m=1 $ pulls vp into vn, sized against overshoot at ff_hot
* disable switches
XM29 vp en33 vdd33 vdd33 sg13_hv_pmos w=1u l=0.5u ng=1 m=1 $ turns every mirror output off
XM30 vn en33b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 $ turns the core pair off
XM31 vsink en33b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 $ pulls the sink gates to vss
XM32 ea en33b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 $ empties the emitters for a clean restart
XM33 eb en33b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 $ empties the emitters for a clean restart
XM34 ec en33b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 $ empties the emitters for a clean restart
XM35 vref en33b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 $ turns the follower off
XM36 vclamp en33b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 $ pulls vclamp down, the sink units are off while disabled
.ends
