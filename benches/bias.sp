* tulip_bias start-up from the zero-current state

* supplies, and enable through the level shifter
vsupply vdd33 0 {vdd33}
vlogic vdd 0 {vdd}
venable en_src 0 pwl(0 0 20n 0 20.1n {vdd})
renable en_src en 1k
xshift vdd33 vdd 0 en en33 en33b tulip_level_shift

xbias vdd33 0 en33 en33b vclamp vsink iea tulip_bias

* error amplifier input diode
vmeter iea iea_diode 0
xdiode iea_diode iea_diode 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1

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

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd33) v(en33) v(vclamp) v(vsink) i(vsupply) i(vmeter) i(vsink1) i(vsink8)
tran 50p 800n
let isink = -i(vsink1)
let iea = i(vmeter)
let itotal = -i(vsupply)

* settled values from the last 100 ns, off values from before enable
meas tran isink_final avg isink from=700n to=800n
meas tran iea_final avg iea from=700n to=800n
meas tran itotal_final avg itotal from=700n to=800n
meas tran vclamp_final avg v(vclamp) from=700n to=800n
meas tran itotal_off avg itotal from=5n to=19n
meas tran vsink_off avg v(vsink) from=5n to=19n
meas tran vclamp_peak max v(vclamp) from=20n to=800n
meas tran vsink_peak max v(vsink) from=20n to=800n

let supply_half = v(vdd33)[0] / 2
let sink_90 = 0.9 * isink_final
let ea_90 = 0.9 * iea_final
let clamp_error = abs(v(vclamp) / vclamp_final - 1)

* a failed meas keeps its old value, so every time starts at -1
* the bias current is taken from the one-unit sink and from iea, whichever settles later
let t_enable = -1
let t_sink = -1
let t_ea = -1
let t_clamp = -1
meas tran t_enable when v(en33)=supply_half rise=1
meas tran t_sink when isink=sink_90 cross=last
meas tran t_ea when iea=ea_90 cross=last
meas tran t_clamp when clamp_error=0.01 cross=last

let t_bias = max(t_sink, t_ea)
if t_enable < 0 or t_sink < 0 or t_ea < 0 or t_clamp < 0 or itotal_final < 5e-6
  echo "error = start measurement failed"
  quit 1
end
let t_start_ns = (t_bias - t_enable) * 1e9
let t_vclamp_ns = (t_clamp - t_enable) * 1e9
let i_sink_ua = isink_final * 1e6
let i_ea_ua = iea_final * 1e6
let i_total_ua = itotal_final * 1e6
let i_off_ua = itotal_off * 1e6
echo "t_start_ns = $&t_start_ns"
echo "t_vclamp_ns = $&t_vclamp_ns"
echo "vclamp_v = $&vclamp_final"
echo "i_sink_ua = $&i_sink_ua"
echo "i_ea_ua = $&i_ea_ua"
echo "i_total_ua = $&i_total_ua"
echo "i_off_ua = $&i_off_ua"
echo "vsink_off_v = $&vsink_off"
echo "vclamp_peak_v = $&vclamp_peak"
echo "vsink_peak_v = $&vsink_peak"
.endc
.end
