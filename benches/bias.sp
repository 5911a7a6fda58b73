* tulip_bias start-up from the zero-current state and from a forced dead state

* supplies, and enable through the level shifter
vsupply vdd33 0 {vdd33}
vlogic vdd 0 {vdd}
venable en_src 0 pwl(0 0 20n 0 20.1n {vdd})
renable en_src en 1k
xshift vdd33 vdd 0 en en33 en33b tulip_level_shift

* the block on its own meter
vmeter33 vdd33 bias33 0
xbias bias33 0 en33 en33b vclamp vsink iea tulip_bias

* error amplifier as the load of iea and vclamp
* vring above vclamp keeps the comparators' vclamp side conducting, where its gate load is largest
vmeter iea iref 0
vlevel level 0 1.3
rcontrol level vctrl 10k
rreplica level vrep 10k
rring level vring 10k
xamp vdd33 0 en33 en33b iref vctrl vrep vring vclamp vg tulip_error_amp

* core sinks, one unit on its own meter
vsink1 drain1 0 0.8
vsink8 drain8 0 0.8
xsink1 drain1 vsink 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xsink2 drain8 vsink 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xsink3 drain8 vsink 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xsink4 drain8 vsink 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xsink5 drain8 vsink 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xsink6 drain8 vsink 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xsink7 drain8 vsink 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xsink8 drain8 vsink 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xsink9 drain8 vsink 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* second copy, enabled from the start and forced dead
* The operating point is solved with the core off and the kick off, where a latched start-up would stay
* dead. Without uic the rest of the copy settles around it before the transient releases the nodes.
xshiftd vdd33 vdd 0 vdd en33d en33bd tulip_level_shift
xdead vdd33 0 en33d en33bd vclampd vsinkd iead tulip_bias
vmeterd iead iead_diode 0
xdiode iead_diode iead_diode 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
vsinkd draind 0 0.8
xsinkd draind vsinkd 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
.ic v(xdead.vp)={vdd33} v(xdead.vn)=0 v(xdead.sense)={vdd33} v(xdead.kick)=0

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd33) v(en33) v(vclamp) v(vsink) i(vmeter33) i(vmeter) i(vsink1) v(xbias.kick)
save i(vmeterd) i(vsinkd) v(xdead.kick)
tran 50p 800n
let isink = -i(vsink1)
let iea = i(vmeter)
let itotal = i(vmeter33)
let isink_dead = -i(vsinkd)
let iea_dead = i(vmeterd)

* settled values from the last 100 ns, off values from before enable
meas tran isink_final avg isink from=700n to=800n
meas tran iea_final avg iea from=700n to=800n
meas tran itotal_final avg itotal from=700n to=800n
meas tran vclamp_final avg v(vclamp) from=700n to=800n
meas tran itotal_off avg itotal from=5n to=19n
meas tran vsink_off avg v(vsink) from=5n to=19n
meas tran vclamp_peak max v(vclamp) from=20n to=800n
meas tran vsink_peak max v(vsink) from=20n to=800n
meas tran kick_final max v(xbias.kick) from=700n to=800n
meas tran isink_dead_final avg isink_dead from=700n to=800n
meas tran iea_dead_final avg iea_dead from=700n to=800n
meas tran isink_dead_start find isink_dead at=0
meas tran kick_dead_final max v(xdead.kick) from=700n to=800n

let supply_half = v(vdd33)[0] / 2
let sink_90 = 0.9 * isink_final
let ea_90 = 0.9 * iea_final
let dead_sink_90 = 0.9 * isink_dead_final
let dead_ea_90 = 0.9 * iea_dead_final
let clamp_error = abs(v(vclamp) / vclamp_final - 1)
let clamp_offset = abs(v(vclamp) - vclamp_final)

* a failed meas keeps its old value, so every time starts at -1
* the bias current is taken from the one-unit sink and from iea, whichever settles later
let t_enable = -1
let t_sink = -1
let t_ea = -1
let t_clamp = -1
let t_clamp_10mv = -1
let t_dead_sink = -1
let t_dead_ea = -1
meas tran t_enable when v(en33)=supply_half rise=1
meas tran t_sink when isink=sink_90 cross=last
meas tran t_ea when iea=ea_90 cross=last
meas tran t_clamp when clamp_error=0.01 cross=last
meas tran t_clamp_10mv when clamp_offset=0.01 cross=last
meas tran t_dead_sink when isink_dead=dead_sink_90 cross=last
meas tran t_dead_ea when iea_dead=dead_ea_90 cross=last

let t_bias = max(t_sink, t_ea)
if t_enable < 0 or t_sink < 0 or t_ea < 0 or t_clamp < 0 or t_clamp_10mv < 0 or itotal_final < 5e-6
  echo "error = start measurement failed"
  quit 1
end
if t_dead_sink < 0 or t_dead_ea < 0 or iea_dead_final < 5e-6
  echo "error = kick or dead-state measurement failed"
  quit 1
end

* the dead copy must really start dead, and neither kick may stay on
if isink_dead_start > 0.01 * isink_dead_final
  echo "error = the forced dead state carries current at the start"
  quit 1
end
if kick_final > 0.1 or kick_dead_final > 0.1
  echo "error = the kick is still on after start-up"
  quit 1
end

let t_start_ns = (t_bias - t_enable) * 1e9
let t_vclamp_ns = (t_clamp - t_enable) * 1e9
let t_vclamp_10mv_ns = (t_clamp_10mv - t_enable) * 1e9
let vclamp_overshoot_mv = (vclamp_peak - vclamp_final) * 1e3
let t_dead_ns = max(t_dead_sink, t_dead_ea) * 1e9
let i_sink_ua = isink_final * 1e6
let i_ea_ua = iea_final * 1e6
let i_total_ua = itotal_final * 1e6
let i_off_ua = itotal_off * 1e6
echo "t_start_ns = $&t_start_ns"
echo "t_vclamp_ns = $&t_vclamp_ns"
echo "t_vclamp_10mv_ns = $&t_vclamp_10mv_ns"
echo "vclamp_v = $&vclamp_final"
echo "i_sink_ua = $&i_sink_ua"
echo "i_ea_ua = $&i_ea_ua"
echo "i_total_ua = $&i_total_ua"
echo "i_off_ua = $&i_off_ua"
echo "vsink_off_v = $&vsink_off"
echo "vclamp_peak_v = $&vclamp_peak"
echo "vclamp_overshoot_mv = $&vclamp_overshoot_mv"
echo "vsink_peak_v = $&vsink_peak"
echo "t_dead_ns = $&t_dead_ns"
.endc
.end
