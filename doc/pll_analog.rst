PLL charge pump and loop filter
===============================

Two leaf cells sit between the phase-frequency detector and the VCO's ``vctrl``: ``tulip_charge_pump``
(ports ``vdd33 vdd vss up down en out``) and ``tulip_loop_filter`` (ports ``vctrl vss``). Both are
schematics of kit devices; neither is drawn.

Charge pump
-----------
The pump steers two sources that never turn off. A cascoded PMOS source (30 uA at tt) feeds the node ``psw``
and a cascoded NMOS sink draws the same current from ``nsw``. Each node has two hv NMOS switches, one to
``out`` and one to ``dump``. A unity-gain follower (a PMOS pair with an NMOS mirror, 30 uA tail) holds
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

Biasing: an rppd (0.5 um by 270 um) from a PMOS diode (8 um by 2 um) sets 15 uA, which rises with
``vdd33``. An hv NMOS switch in that branch opens it when ``en`` is low, and a second one then holds the
NMOS gate line low. Every copy runs at the density of its reference. The NMOS reference sits under a
replica of the sink's cascode, so the sink and its reference see the same drain voltage. The PMOS and NMOS
cascode gates come from 2 uA diode stacks of the same density as the devices they bias. The NMOS stack
ends on an rhigh (0.5 um by 53 um), which holds the sink's drain near 0.37 V.

Loop filter
-----------
R1 in series with C1, and C2 in parallel, from ``vctrl`` to ``vss``. The loop gain is Icp Kvco Z(s) / (N s).
With Icp 30 uA, Kvco/N at the geometric middle of 3 to 5 GHz/V over N 10 to 20 (0.274 GHz/V) and a
crossover of 3.9 MHz, a 60 degree peak wants C1/C2 = 13. Then C1 + C2 = Icp Kvco sqrt(14) / (N (2 pi fc)^2) =
51.9 pF, so C1 is 48 pF (six cap_cmim of 73 um by 73 um), C2 is 3.75 pF (50 um by 50 um), and
R1 = sqrt(14) / (2 pi fc C1) is 3.2 kOhm (rppd, 2 um by 24 um). The figures by hand at 30 uA:

============  =====  ===============  ============
Kvco (GHz/V)  N      bandwidth (MHz)  margin (deg)
============  =====  ===============  ============
3             10     4.2              60
3             20     2.3              57
5             10     6.5              57
5             20     3.6              60
============  =====  ===============  ============

The loop gain spans 3.3 to 1 over Kvco and N, so the 3 to 5 MHz band holds only near the middle. The
bench takes the same figures from the simulated filter impedance and the corner's own pump current.

Figures
-------
``signoff sim signoff/tulip_ring.toml pump --corner CORNER`` on commit aecc62c. Currents are into ``out``,
held by a source through the filter. Both inputs are driven through 1 kOhm with 30 ps edges. A pulse is
150 ps wide at half height, and its charge is integrated over 5 ns. The ideal charge is the current at
that ``out`` times 150 ps (about 4.6 fC at tt). Supply power is taken from a transient with both inputs
low and ``out`` at 0.85 V.

==================================  ========  ========  ========  ========
figure                              tt        ss_cold   ss_hot    ff_hot
==================================  ========  ========  ========  ========
up at 0.85 V (uA)                   30.50     23.82     23.51     38.15
down at 0.85 V (uA)                 30.58     23.85     23.57     38.26
mismatch, 0.5 to 1.2 V (%)          0.45      0.29      0.51      0.66
least current, 0.3 to 1.5 V (uA)    29.55     23.15     22.75     36.00
leakage, inputs low (nA)            0.016     0.016     0.016     0.016
lone up at 0.5 V (fC)               6.07      5.48      4.95      5.65
lone down at 0.5 V (fC)             -4.80     -4.75     -3.68     -2.11
pair at 0.5 V (fC)                  2.15      1.71      1.63      3.06
lone up at 0.85 V (fC)              5.09      4.73      3.95      3.90
lone down at 0.85 V (fC)            -5.65     -5.27     -4.36     -4.00
pair at 0.85 V (fC)                 0.12      0.14      0.03      0.51
lone up at 1.2 V (fC)               4.67      4.31      3.55      3.43
lone down at 1.2 V (fC)             -5.66     -5.24     -4.13     -3.95
pair at 1.2 V (fC)                  -0.45     -0.45     -0.18     0.22
lone pulse over ideal               1.02-     1.21-     1.01-     0.37-
                                    1.33      1.53      1.40      0.99
enable or disable (fC)              3.95      3.27      3.25      4.78
highest lv pull-down drain (V)      1.15      1.26      1.09      0.97
idle vdd33 current (uA)             98.8      77.5      75.8      123.3
idle power (mW)                     0.33      0.23      0.23      0.44
loop bandwidth (MHz)                2.3-6.5   2.0-5.5   2.0-5.6   2.7-7.5
least phase margin (deg)            56.4      56.4      56.1      55.7
==================================  ========  ========  ========  ========

The bench takes about 30 s of CPU a corner. The ``vdd`` supply carries only leakage at rest. Leakage reads
0.016 nA at every corner, so the switches themselves leak less than that.

Open
----
- The pair's net charge is within 0.5 fC at ``out`` = 1.2 V and at 0.85 V (0.51 fC at ff_hot), but not at 0.5 V (1.6 to 3.1 fC),
  where the down path loses part of its charge. At 0.5 V the sink's cascode is left with about
  0.1 V. The share trim of the down switch only holds near 0.85 V.
- A lone 150 ps pulse gives 1.0 to 1.5 times its ideal charge, and as little as 0.37 for the down path
  at ff_hot and 0.5 V, because the latch does not flip within the pulse. A faster level shifter (a set and
  reset pulse pair into a latch on ``vdd33``) would let the switch to ``dump`` open and remove the trim.
- Enable and disable move 3 to 5 fC into ``out``, about one pulse.
- The 3 to 5 MHz bandwidth holds at the middle of Kvco and N only.
