PLL charge pump and loop filter
===============================

Two leaf cells sit between the phase-frequency detector and the VCO's ``vctrl``: ``tulip_charge_pump``
(ports ``vdd33 vdd vss up down en out``) and ``tulip_loop_filter`` (ports ``vctrl vss``). Both are
schematics of kit devices; neither is drawn.

Charge pump
-----------
The pump steers two sources that never turn off. A cascoded PMOS source (21 uA at tt) feeds the node ``psw``
and a cascoded NMOS sink draws the same current from ``nsw``. Each node has two hv NMOS switches, one to
``out`` and one to ``dump``. A unity-gain follower (a PMOS pair with an NMOS mirror, 21 uA tail) holds
``dump`` at the voltage of ``out`` and a 0.9 pF cap_cmim steadies it. Between pulses both currents go to
``dump``, where they cancel, so the follower only carries their difference. During a pulse one source is
switched to ``out``. Because ``out`` and ``dump`` sit at the same voltage, ``psw`` and ``nsw`` stay within
about 0.1 V of ``out`` in either state, and the charge on their own capacitance does not move when the
switch changes. In the first cut this charge was the main error.

The four steering switches are alike (1 um by 0.45 um hv NMOS) and run in triode with their gates taken
from 0 V to ``vdd33``. A PMOS switch in saturation would have to sit below ``out`` by a threshold, and its
gate levels would have to be exact, because its source follows its gate. An NMOS switch in triode only has
to be well on (gate at ``vdd33``) or off (gate at 0 V), and the source node then follows ``out`` instead of
the gate. The up path and the down path use the same level shifter, so both see the same delay and the
same edges. Each level shifter is a cross-coupled hv PMOS latch (0.6 um by 0.4 um) with cascoded
pull-downs. The pull-downs are lv NMOS (4 um by 0.13 um), which turn fully on at 1.08 V, under 8 um hv
cascodes whose gates sit two NMOS drops (about 1.6 V) above ``vss``. The cascode keeps the lv drain below
1.3 V at every corner. Two hv inverters after the latch drive the switch to ``out`` and the switch to
``dump`` in opposite phase. The lv input buffers on ``vdd`` make the true and complement inputs of each
latch, the complement one gate later in both paths.

We also tried saturated PMOS switches whose gates swing between two rails below ``vdd33``. The source
node of such a pair follows its lower gate, so the gate levels must be right to within a few tens of mV,
and the latch and inverters that set them were too slow for 150 ps. With AC coupling added for speed (a
MIM cap from a ``vdd`` inverter), the step depended on ``vdd`` and on the cap ratio, and ``psw`` moved by
about 0.35 V during a 150 ps pulse.

The latch does not complete within a 150 ps pulse. The switch to ``out`` closes from the falling side of
the latch, but the switch to ``dump`` stays closed, so during a short pulse the source current divides
between ``out`` and ``dump``. For this reason the switch from ``out`` in the down path is 2 um wide
against 1 um for the others. This widening sets the down path's share equal to the up path's at
``out`` = 0.85 V. Longer pulses flip the latch and the whole current goes to ``out``. The gate swing of
3.3 V also couples about 100 uA spikes into ``out`` at each edge. They cancel over a pulse, but the
small net charges in the table are differences of these large spikes.

Biasing: an rppd (0.5 um by 405 um) from a PMOS diode (16 um by 4 um) sets 10 uA, which rises with
``vdd33``. The first steering pump ran at 30 uA, and the resistor was lengthened by half when the loop
filter was resized (below), so the pump now gives about 21 uA at tt, 17 uA at the slow corners and 27 uA
at ff_hot. An hv NMOS switch in that branch opens it when ``en`` is low, and a second one then holds the
NMOS gate line low. Every copy runs at the density of its reference. The NMOS reference sits under a
replica of the sink's cascode, so the sink and its reference see the same drain voltage. The PMOS and NMOS
cascode gates come from 2 uA diode stacks of the same density as the devices they bias. The NMOS stack
ends on an rhigh (0.5 um by 53 um), which holds the sink's drain near 0.37 V.

Loop filter
-----------
R1 in series with C1, and C2 in parallel, from ``vctrl`` to ``vss``. The open loop is
Icp Kvco Z(s) H(s) exp(-s T/2) / (N s), where H is the regulator from vctrl to vring and T/2 = 5 ns is the
detector's sampling delay. We take H as a 5 ns pole carrying four fifths of the step and a 14 ns tail
carrying the rest, which is what a 600 ns run of the whole VCO at tt showed after a 100 mV step.

The loop gain moves with the pump current (17 to 27 uA over the corners), with the control gain across
the band (5.2 to 7.6 GHz/V over the four corners, from the model fits of ``make model-params``) and with N
(10 to 20), about 4.8 times in all. The filter was chosen on a grid of R1, C1 and C1/C2 for the best
worst-case margin over those extremes, and C1 was held to about 90 pF. The result is R1 = 2.0 kOhm (rppd,
2 um by 15 um), C1 = 90 pF (twelve cap_cmim of 70.7 um by 70.7 um, because one holds 8 pF at most) and
C2 = 3 pF (44.7 um by 44.7 um). The zero sits at 0.88 MHz and the third pole at 27 MHz.

The first filter (3.2 kOhm, 48 pF and 3.75 pF at 30 uA) had been sized for 3 to 5 GHz/V without H or the
delay. With them it left 24 degrees at tt with N = 10 (see ``doc/design_failures.rst``).

A cold start from a discharged filter slews vctrl at about 0.23 V/us at tt, so the loop needs about 4 us
to reach the top channel. The pump bench prints the bandwidth and margin from the simulated filter
impedance and the corner's own pump current, at 5.2 and 7.6 GHz/V and N = 10 and 20.

Matching
--------
The up current comes from one PMOS mirror and the down current from a PMOS copy into an NMOS mirror, so
their match rests on the devices' mismatch more than on the corners. Thirty fixed-seed samples of the pump
bench at tt (``signoff sim signoff/tulip_ring.toml pump --corner tt --samples 30``) gave a worst mismatch
over ``out`` = 0.5 to 1.2 V of 2.8 % mean and 2.5 % sigma with the first sizes (commit 1104e7b), 11.3 % at
worst, so mean plus three sigma was 10.2 %. The reference and output mirrors now have four times that area
(the PMOS at 4 um length, the NMOS at 2 um), and the same samples give 1.5 % mean and 1.1 % sigma, 3.9 % at
worst, so mean plus three sigma is 4.7 % (commit 2c74350). The row pump_mismatch_samples holds the first
six samples to 5 % in CI. In four of the thirty samples (9, 10, 26 and 28) the pulse runs' operating point
failed, also from the idle pump at 0.4 V, so those samples give no pulse charges.

The dump follower is a feedback amplifier, so the pump bench steps ``out`` by 20 mV with both inputs low
and watches ``dump``. At every corner ``dump`` followed without overshoot, as a single pole of about 10 ns
at tt, and settled within 2 % in 48 to 79 ns (``signoff sim`` of commit af2940b). The bench
prints the margin of a two-pole loop with that overshoot (75 to 76 degrees, where 76.3 stands for none), and
the row pump_follower_margin holds it to 45 degrees.

Figures
-------
The pump bench of the clean-clone CI run of commit 36df366, after the mirrors were enlarged. Before that, the
clean-clone CI run of commit 256cc6e gave currents within 0.2 uA of these, pulse charges within 0.2 fC, and an
enable charge of 1.8 to 2.7 fC. Currents are into ``out``, held by a source through the filter. Both inputs
are driven through 1 kOhm with 30 ps edges. A pulse is 150 ps wide at half height, and its charge is
integrated over 5 ns. The ideal charge is the current at that ``out`` times 150 ps (about 3.2 fC at tt).
Supply power is taken from a transient with both inputs low and ``out`` at 0.85 V. The loop figures are over
5.2 and 7.6 GHz/V and N = 10 and 20.

====================================  ========  ========  ========  ========
figure                                tt        ss_cold   ss_hot    ff_hot
====================================  ========  ========  ========  ========
up at 0.85 V (uA)                     21.19     16.54     16.52     26.61
down at 0.85 V (uA)                   21.23     16.56     16.54     26.62
mismatch, 0.5 to 1.2 V (%)            0.36      0.24      0.47      0.79
least current, 0.3 to 1.5 V (uA)      21.00     16.42     16.25     25.71
leakage, inputs low (nA)              0.023     0.023     0.023     0.023
lone up at 0.5 V (fC)                 4.12      3.82      3.15      3.07
lone down at 0.5 V (fC)               -3.07     -3.03     -2.14     -1.09
pair at 0.5 V (fC)                    1.81      1.67      1.28      1.18
lone up at 0.85 V (fC)                3.50      3.29      2.55      2.23
lone down at 0.85 V (fC)              -3.54     -3.39     -2.47     -1.79
pair at 0.85 V (fC)                   0.57      0.52      0.41      0.53
lone up at 1.2 V (fC)                 3.18      2.97      2.25      1.89
lone down at 1.2 V (fC)               -3.58     -3.40     -2.31     -1.73
pair at 1.2 V (fC)                    0.08      -0.01     0.24      0.43
lone pulse over ideal, least          0.97      1.20      0.87      0.28
lone pulse over ideal, most           1.30      1.54      1.27      0.77
enable (fC)                           1.25      1.03      1.10      1.20
highest lv pull-down drain (V)        1.12      1.24      1.06      0.94
idle vdd33 current (uA)               69.7      54.7      53.9      87.2
idle power (mW)                       0.230     0.164     0.162     0.314
least loop bandwidth (MHz)            1.85      1.57      1.59      2.14
greatest loop bandwidth (MHz)         4.77      4.08      4.15      5.45
least phase margin (deg)              49.8      52.6      52.3      47.1
====================================  ========  ========  ========  ========

The bench takes about 50 s of CPU a corner. Leakage reads 0.023 nA at every corner and both temperatures,
where a switch's own leakage would grow with temperature, so it comes from something else in the bench,
which we have not traced. Either way it is far below the row's 1 nA.

Open
----
- The pair's net charge is within 0.5 fC at ``out`` = 1.2 V, about 0.5 fC at 0.85 V, and not within it at
  0.5 V (1.2 to 1.8 fC), where the down path loses part of its charge. At 0.5 V the sink's cascode is
  left with about 0.1 V. The share trim of the down switch only holds near 0.85 V.
- A lone 150 ps pulse gives 0.87 to 1.54 times its ideal charge at tt and the slow corners, and only
  0.28 to 0.77 times at ff_hot, because the latch does not flip within the pulse. A faster level shifter (a set and
  reset pulse pair into a latch on ``vdd33``) would let the switch to ``dump`` open and remove the trim.
- Enable moves 1.0 to 1.3 fC into ``out``, about a third of one pulse.
- The loop's margin is 47 to 52 degrees at its worst corner and ratio, where 60 would be usual, because one
  pump current serves every ratio. A pump current that scales with N would narrow the spread by half.
