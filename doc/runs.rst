Runs kept outside CI
====================

These runs are make targets. They take longer than CI allows or are needed only when a cell changes, so
their results are recorded here with the commit they were run on.

Crossings
---------
``make crossings`` runs the shortest bench of each block at the crossings of the specification's ranges,
through ``benches/extra/crossings.toml``, whose rows repeat the specification's limits: core (tulip_core,
extracted), loop (tulip_error_amp), bias (tulip_bias, with en through tulip_level_shift) and tune
(tulip_shaper and tulip_buffer, through the duty cycle, with the whole VCO). The crossings are slow and
cold with vdd33 at 3.6 V (ss_cold_hv), fast and hot with both rails low (ff_hot_low), fast and cold with
both rails high (ff_cold), and passives against transistors at 27 C (ss_mos_bcs, ff_mos_wcs).

The first run (commit 1371ed0) met every row except bias_start: at ss_cold_hv, ff_cold and ff_mos_wcs the
bias deck stopped with "the kick is still on after start-up", because the start-up's long load, whose gate
sits on vdd33, held the sense node near the kick's threshold and left the kick at 0.35 to 0.48 V. The
load went from 7 to 10 um (commit 501804c), and the bias bench then passed at the five crossings and the
four corners.

The run was repeated on commit eb59161, with the clamp integrator of commit 5598f1e, the larger bias core
and the level shifter's vdd-absent detector. Every row was met at every crossing (SIGNOFF PASS, 589 s of
the spec check). The table is from that run. The slowest bias start is now 63.3 ns (ss_mos_bcs), where it
was 44.3 ns before the bias core grew.

.. list-table::
   :header-rows: 1

   * - crossing
     - core f_high (GHz)
     - loop pm (deg)
     - clamp pm (deg)
     - bias start (ns)
     - dead-state restart (ns)
     - vclamp (V)
     - f_low (GHz)
     - f_high (GHz)
     - gain ratio
     - duty (%)
   * - ss_cold_hv
     - 3.339
     - 62.5
     - 62.0
     - 6.2
     - 8.2
     - 1.217
     - 0.554
     - 3.475
     - 1.185
     - 48.3 to 50.1
   * - ff_hot_low
     - 5.132
     - 60.7
     - 64.7
     - 51.4
     - 75.4
     - 1.216
     - 0.766
     - 5.208
     - 1.231
     - 49.3 to 50.1
   * - ff_cold
     - 5.285
     - 58.7
     - 61.2
     - 4.7
     - 6.5
     - 1.220
     - 0.879
     - 5.463
     - 1.370
     - 48.9 to 49.3
   * - ss_mos_bcs
     - 3.355
     - 59.0
     - 57.3
     - 63.3
     - 77.4
     - 1.211
     - 0.667
     - 3.426
     - 1.176
     - 48.1 to 50.1
   * - ff_mos_wcs
     - 5.170
     - 57.4
     - 63.4
     - 5.4
     - 7.3
     - 1.220
     - 0.512
     - 5.386
     - 1.292
     - 48.8 to 49.3

vdd33 dip with en held high
---------------------------
``make dip`` runs the whole VCO at vctrl = 1.0 V, dips vdd33 to 1.5 V for 1 us with en held high, and
passes when the ring and clk come back to their frequency from before the dip within 2 %. It takes 10 to
25 minutes a corner, and ``make -j4 dip`` runs the four corners side by side. On commit eb59161, with the
drawn core extracted, it passed at every corner. The frequency after the dip matched the one before to
0.01 %, and the clock was steady again 56.5 ns (tt), 144.8 ns (ss_cold), 59.7 ns (ss_hot) and 17.7 ns
(ff_hot) after vdd33 returned. vctrl = 1.0 V puts the ring at 2.60, 1.84, 2.04 and 3.57 GHz there. A 1.5 V
dip leaves vsink at 0.28 to 0.33 V, so the bias does not die, and its restart from a dead core is shown
by the bias bench instead. The first run, on the schematic core with the first error amplifier (commit
320c493), recovered in 83 to 232 ns.

Ring alone over its supply
--------------------------
``make ring-sweep`` runs ``tulip_core`` with vring and vrep from ideal sources at each corner of the limits,
and reads the delay of each stage at vring/2 (commit 0df87f4). The amplifier takes about a third of the
period across the range at every corner, because its tail current follows vring like the inverters' drive.
The band of 1.0 to 2.0 GHz lies between about 0.67 V (ff_hot) and 1.07 V (ss_cold) of vring.

.. list-table::
   :header-rows: 1

   * - corner
     - vring (V)
     - f (GHz)
     - current (mA)
     - amplifier (ps)
     - inverter 1 (ps)
     - inverter 2 (ps)
   * - tt
     - 0.60
     - 0.237
     - 0.027
     - 668.1
     - 957.9
     - 487.9
   * - tt
     - 0.70
     - 0.556
     - 0.079
     - 292.2
     - 407.9
     - 199.8
   * - tt
     - 0.80
     - 1.006
     - 0.164
     - 165.8
     - 224.4
     - 106.6
   * - tt
     - 0.90
     - 1.557
     - 0.284
     - 109.9
     - 144.4
     - 66.9
   * - tt
     - 1.00
     - 2.173
     - 0.439
     - 80.5
     - 103.0
     - 46.6
   * - tt
     - 1.10
     - 2.827
     - 0.631
     - 63.2
     - 78.8
     - 34.8
   * - tt
     - 1.20
     - 3.494
     - 0.855
     - 52.1
     - 63.6
     - 27.4
   * - tt
     - 1.30
     - 4.163
     - 1.111
     - 44.5
     - 53.2
     - 22.4
   * - ss_cold
     - 0.60
     - stopped
     - 0.008
     - 
     - 
     - 
   * - ss_cold
     - 0.70
     - 0.230
     - 0.031
     - 632.5
     - 974.4
     - 568.3
   * - ss_cold
     - 0.80
     - 0.557
     - 0.090
     - 274.7
     - 406.8
     - 216.8
   * - ss_cold
     - 0.90
     - 1.016
     - 0.186
     - 156.5
     - 222.9
     - 112.8
   * - ss_cold
     - 1.00
     - 1.571
     - 0.316
     - 104.4
     - 143.6
     - 70.2
   * - ss_cold
     - 1.10
     - 2.186
     - 0.489
     - 77.1
     - 102.8
     - 48.8
   * - ss_cold
     - 1.20
     - 2.830
     - 0.689
     - 61.0
     - 79.2
     - 36.5
   * - ss_cold
     - 1.30
     - 3.483
     - 0.928
     - 50.7
     - 64.2
     - 28.7
   * - ss_hot
     - 0.60
     - stopped
     - 0.020
     - 
     - 
     - 
   * - ss_hot
     - 0.70
     - 0.423
     - 0.059
     - 384.0
     - 535.2
     - 263.5
   * - ss_hot
     - 0.80
     - 0.778
     - 0.123
     - 213.8
     - 290.0
     - 138.6
   * - ss_hot
     - 0.90
     - 1.217
     - 0.219
     - 140.1
     - 184.9
     - 86.0
   * - ss_hot
     - 1.00
     - 1.709
     - 0.339
     - 101.9
     - 131.1
     - 59.5
   * - ss_hot
     - 1.10
     - 2.230
     - 0.488
     - 79.7
     - 100.2
     - 44.3
   * - ss_hot
     - 1.20
     - 2.762
     - 0.662
     - 65.5
     - 80.6
     - 34.8
   * - ss_hot
     - 1.30
     - 3.291
     - 0.859
     - 55.9
     - 67.5
     - 28.5
   * - ff_hot
     - 0.60
     - 0.675
     - 0.081
     - 262.5
     - 334.2
     - 144.3
   * - ff_hot
     - 0.70
     - 1.141
     - 0.161
     - 157.2
     - 196.7
     - 84.2
   * - ff_hot
     - 0.80
     - 1.696
     - 0.273
     - 107.4
     - 131.7
     - 55.7
   * - ff_hot
     - 0.90
     - 2.308
     - 0.419
     - 80.1
     - 96.3
     - 40.2
   * - ff_hot
     - 1.00
     - 2.954
     - 0.599
     - 63.5
     - 75.0
     - 30.8
   * - ff_hot
     - 1.10
     - 3.613
     - 0.808
     - 52.6
     - 61.1
     - 24.8
   * - ff_hot
     - 1.20
     - 4.274
     - 1.049
     - 44.9
     - 51.5
     - 20.6
   * - ff_hot
     - 1.30
     - 4.927
     - 1.317
     - 39.3
     - 44.6
     - 17.6

Power-up with vdd absent
------------------------
``make powerup`` holds vdd and en at 0 V and ramps vdd33 from 0 to 3.6 V in 1 us and in 100 us, first with
the level shifter alone (30 fF on each output) and then with the whole VCO, its drawn core and vctrl at
1.3 V. en33 must stay under 0.3 V, and the current from vdd33 in the second half of the hold after the
ramp (200 ns after 1 us, 10 us after 100 us) must stay under 1 uA. It also prints the level shifter's
current from vdd33 with vdd up (under 100 nA), and the enable and disable delays inside the whole VCO at
ss_cold and ff_hot. Commit eb59161 passes at every corner. The 1 us figures of current are the tail of the
ramp's displacement current, and they fall to a few nanoamps with the 100 us ramp.

.. list-table::
   :header-rows: 1

   * - corner
     - ramp
     - en33 peak, shifter alone (mV)
     - en33 peak, whole VCO (mV)
     - vdd33 current after the ramp (nA)
   * - tt
     - 1 us
     - 18.5
     - 135.1
     - 528.9
   * - tt
     - 100 us
     - 12.5
     - 87.6
     - 2.1
   * - ss_cold
     - 1 us
     - 22.7
     - 168.5
     - 692.7
   * - ss_cold
     - 100 us
     - 17.7
     - 129.6
     - 1.9
   * - ss_hot
     - 1 us
     - 18.2
     - 126.9
     - 540.2
   * - ss_hot
     - 100 us
     - 12.0
     - 68.1
     - 3.2
   * - ff_hot
     - 1 us
     - 13.0
     - 87.5
     - 421.8
   * - ff_hot
     - 100 us
     - 6.0
     - 23.4
     - 8.2

With vdd up, the level shifter draws 42.2 nA (tt), 33.5 nA (ss_cold), 24.5 nA (ss_hot) and 47.9 nA
(ff_hot) from vdd33, the same enabled and disabled. en rising to en33 rising takes 2.485 ns at ss_cold and
2.045 ns at ff_hot, and en falling to en33 falling 0.420 and 0.205 ns.

Before the detector was added (commit 118cb71, 1 us ramp only), en33 inside the whole VCO rose to 3.47 V at
tt and 3.46 V at ff_hot and vdd33 drew 110 and 117 uA.

Ring start from rest
--------------------
``make rest`` finds the 1.0 GHz point at every corner and starts the whole VCO there from its operating
point, with no kick, so that only the solver's rounding moves the ring off its balance point. It passes
when the ring runs at full swing in the last 20 ns. The circuit was that of commit 414cd10. tt, ss_hot and
ff_hot ran for 150 ns, and ss_cold, which read as stopped in 150 ns, ran again for 300 ns.

.. list-table::
   :header-rows: 1

   * - corner
     - vctrl (V)
     - ring at the end (GHz)
     - swing past half of vring (ns)
   * - tt
     - 0.7746
     - 1.0000
     - 48.8
   * - ss_cold
     - 0.8772
     - 0.9881
     - 237.3
   * - ss_hot
     - 0.8216
     - 1.0004
     - 31.3
   * - ff_hot
     - 0.6439
     - 0.9996
     - 15.0

Prescaler and toggle flop
-------------------------
``make prescaler`` sweeps the divide-by-2 prescaler alone over input frequency at the four corners and at
two crossings (ss_cold at 1.32 V, ff_hot at 1.08 V). ``make toggle`` times the kit's fastest flop as a
divide-by-2 at 2 GHz. Both were run on commit 8bdba5c, and their results, with the reason for the
prescaler, are in the PLL logic document under "Why a transistor prescaler".

Model parameters
----------------
``make model-params`` runs the model bench at each corner and writes the fitted ``.model`` line of each into
``model/params/CORNER.model``, with a first line that names the corner and the commit, and keeps each
corner's run in ``build/model_params/CORNER``. The files in the repository were made on commit 707de8b. The
logic bench reads ``tt.model``. The run must be repeated when a block of the VCO or the model bench
changes, and it takes about four CPU-minutes a corner. ``signoff sim`` exits 1 there while model_agreement
is missed, so the target checks that every corner printed its last figure instead. The figures are in the
model document's results.

Tuning with the schematic core
------------------------------
``make schematic-tune`` runs the tune bench with the schematic core at the four corners. The datasheet's
tuning plot shows it beside the extracted core. It was run on commit 256cc6e. ``signoff sim`` exits 1 there,
because without the layout's loads the ring runs at 4.86 to 7.28 GHz at 1.3 V and the shaper does not
follow it at tt, ss_cold and ss_hot, so tuning_high reads 0, as the README explains. The target checks that
every corner printed its figures instead. f_low was 0.9104, 0.8965, 0.7019 and 0.4359 GHz and the gain
ratio 1.3435, 1.3648, 1.2399 and 1.2538 at tt, ss_cold, ss_hot and ff_hot.

Charge pump over mismatch
-------------------------
``signoff sim signoff/tulip_ring.toml pump --corner tt --samples 30 -j 6`` runs thirty fixed-seed samples of
the pump bench (its first six are CI's). The results are in ``doc/pll_analog.rst`` under Matching: 10.2 %
at mean plus three sigma with the first mirrors (commit 1104e7b), and 4.7 % with the larger ones (commit
2c74350), against the 5 % of the row pump_mismatch_samples.

PLL with every block as transistors
-----------------------------------
``make pll`` closes the PLL with the whole VCO as transistors (the drawn core extracted, the other blocks as
schematics), the transistor prescaler, the charge pump and the loop filter, and the logic from its RTL in
d_cosim, at tt. The VCO starts disabled, with vring empty, and the filter charged to 0.80 V, below the
channel's 0.84 V. en rises at 2 ns and reset is released at 5 ns, with ratio 7 (1.4 GHz). A start from a
discharged filter would slew for some 5 us, about three hours of this run, so the filter starts charged. The
run is 2.5 us (250 reference cycles) and took 3165 s on commit 2c74350. ``make pll REUSE=1`` on commit
9fcacc3 read its waveform again with the steady-phase lock below.

- The VCO's first edge came at 37 ns. From about the 20th reference cycle every cycle held 14 VCO edges.
- The phase settled within 20 ps of its final offset after 64 reference cycles (0.65 us from reset) and
  stayed there to the end, 18.4 ps at most from it.
- Over the last 50 reference cycles the clock ran at 1.400015 GHz (+10.6 ppm of 1.4 GHz), vctrl at
  0.8367 V, and the phase error was +59.2 ps mean and 62.3 ps at most.
- The period jitter seen over those cycles was 558 fs rms and 1.36 ps peak to peak. The devices are silent in
  transient, so this is what the loop, its ripple and the pump's switching add, not device noise.

The loop did not lock within the logic bench's window of 50 ps on the phase error itself. Its phase rests
57 to 69 ps late and drifts slowly inside that band (69 ps at 1 us, 57 ps at 2.4 us), which is a dead zone:
the detector's clear is immediate (finding L2), so near lock one output gives a pulse as wide as the phase
error, and the pump's latch does not flip within a pulse that short. The model's loop with a current source
rests within 25 ps. The make target fails on a missing steady lock or on a wrong edge count, slip or vctrl
after lock, and prints the absolute window's result beside it.
