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

Biasing: an rppd (0.5 um by 405 um) from a PMOS diode (8 um by 2 um) sets 10 uA, which rises with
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

Figures
-------
The pump bench of the clean-clone CI run of commit 256cc6e. Currents are into ``out``, held by a source
through the filter. Both inputs are driven through 1 kOhm with 30 ps edges. A pulse is 150 ps wide at half
height, and its charge is integrated over 5 ns. The ideal charge is the current at that ``out`` times
150 ps (about 3.2 fC at tt). Supply power is taken from a transient with both inputs low and ``out`` at
0.85 V. The loop figures are over 5.2 and 7.6 GHz/V and N = 10 and 20.

====================================  ========  ========  ========  ========
figure                                tt        ss_cold   ss_hot    ff_hot
====================================  ========  ========  ========  ========
up at 0.85 V (uA)                     21.29     16.62     16.61     26.75
down at 0.85 V (uA)                   21.33     16.64     16.62     26.73
mismatch, 0.5 to 1.2 V (%)            0.45      0.29      0.65      1.18
least current, 0.3 to 1.5 V (uA)      20.97     16.44     16.23     25.67
leakage, inputs low (nA)              0.023     0.023     0.023     0.023
lone up at 0.5 V (fC)                 4.14      3.85      3.15      2.98
lone down at 0.5 V (fC)               -3.03     -3.01     -2.05     -1.00
pair at 0.5 V (fC)                    1.86      1.73      1.35      1.02
lone up at 0.85 V (fC)                3.50      3.29      2.52      2.15
lone down at 0.85 V (fC)              -3.54     -3.39     -2.41     -1.66
pair at 0.85 V (fC)                   0.56      0.52      0.44      0.46
lone up at 1.2 V (fC)                 3.16      2.96      2.20      1.79
lone down at 1.2 V (fC)               -3.60     -3.42     -2.28     -1.63
pair at 1.2 V (fC)                    0.03      -0.04     0.24      0.36
lone pulse over ideal, least          0.95      1.19      0.83      0.25
lone pulse over ideal, most           1.30      1.54      1.26      0.74
enable (fC)                           2.25      1.89      1.78      2.69
highest lv pull-down drain (V)        1.12      1.24      1.05      0.93
idle vdd33 current (uA)               69.2      54.2      53.6      86.7
idle power (mW)                       0.228     0.163     0.161     0.312
least loop bandwidth (MHz)            1.86      1.58      1.60      2.15
greatest loop bandwidth (MHz)         4.79      4.10      4.17      5.47
least phase margin (deg)              49.7      52.5      52.2      47.0
====================================  ========  ========  ========  ========

The bench takes about 50 s of CPU a corner. Leakage reads 0.023 nA at every corner and both temperatures,
where a switch's own leakage would grow with temperature, so it comes from something else in the bench,
which we have not traced. Either way it is far below the row's 1 nA.

Open
----
- The pair's net charge is within 0.5 fC at ``out`` = 1.2 V and at 0.85 V (0.56 fC at tt), but not at
  0.5 V (1.0 to 1.9 fC), where the down path loses part of its charge. At 0.5 V the sink's cascode is
  left with about 0.1 V. The share trim of the down switch only holds near 0.85 V.
- A lone 150 ps pulse gives 0.83 to 1.54 times its ideal charge at tt and the slow corners, and only
  0.25 to 0.74 times at ff_hot, because the latch does not flip within the pulse. A faster level shifter (a set and
  reset pulse pair into a latch on ``vdd33``) would let the switch to ``dump`` open and remove the trim.
- Enable moves 1.8 to 2.7 fC into ``out``, most of one pulse.
- The dump follower is a feedback amplifier whose stability has not been shown.
- The loop's margin is 47 to 52 degrees at its worst corner and ratio, where 60 would be usual, because one
  pump current serves every ratio. A pump current that scales with N would narrow the spread by half.
