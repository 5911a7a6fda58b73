PLL charge pump and loop filter
===============================

Two leaf cells sit between the phase-frequency detector and the VCO's ``vctrl``: ``tulip_charge_pump``
(ports ``vdd33 vdd vss up down en out``) and ``tulip_loop_filter`` (ports ``vctrl vss``). Both are
schematics of kit devices; neither is drawn.

Charge pump
-----------
NMOS-switched current sources with a PMOS mirror for the up current. A kit rppd resistor (0.5 um by
105 um, about 56 kOhm) from a PMOS reference diode sets about 30 uA. An hv NMOS switch driven by ``en``
closes that branch, so ``en`` low leaves no current anywhere. Copies of the PMOS reference feed a cascoded
NMOS reference (8 um by 2 um under an 8 um by 0.5 um cascode) and the cascode bias diode (2 um by 2 um,
a quarter of the density). The down path is a copy of the NMOS reference with its cascode on ``out``. The
up path is a second copy that pulls the same current from a PMOS mirror on ``vdd33`` (2 um by 0.5 um
diode, 1.94 um by 0.5 um output). The output is 3 % narrower than the diode, which offsets the larger drain
voltage that the output sees. Each copy is switched by an hv NMOS (4 um by 0.45 um) in its source, and an
always-on copy of that switch sits under the reference. The lv devices are only the input inverters on
``vdd``. Every device that can see more than 1.32 V is hv. hv switches leak about 60 pA at ff_hot where
lv switches of 0.13 um leaked about 4 nA.

The current rises with ``vdd33`` (the resistor carries ``vdd33`` less one PMOS Vgs), falls with the rppd
sheet resistance, and spans about 22 uA (ss_hot, 3.0 V) to 36 uA (ff_hot, 3.6 V).

Loop filter
-----------
R1 in series with C1, and C2 in parallel, from ``vctrl`` to ``vss``. The loop gain is Icp Kvco Z(s) / (N s).
With Icp 30 uA, Kvco/N at the geometric middle of 3 to 5 GHz/V over N 10 to 20 (0.274 GHz/V) and a
crossover of 3.9 MHz, a 60 degree peak wants C1/C2 = 13. Then C1 + C2 = Icp Kvco sqrt(14) / (N (2 pi fc)^2) =
51.9 pF, so C1 is 48 pF (six cap_cmim of 73 um by 73 um), C2 is 3.75 pF (50 um by 50 um), and
R1 = sqrt(14) / (2 pi fc C1) is 3.2 kOhm (rppd, 2 um by 24 um). The figures by hand at 30 uA:

============  =====  ==============  ============
Kvco (GHz/V)  N      bandwidth (MHz) margin (deg)
============  =====  ==============  ============
3             10     4.2             60
3             20     2.3             57
5             10     6.5             57
5             20     3.6             60
============  =====  ==============  ============

The loop gain spans 3.3 to 1 over Kvco and N, so the 3 to 5 MHz band holds only near the middle. The
bench takes the same figures from the simulated filter impedance and the corner's own pump current.

Figures
-------
``signoff sim signoff/tulip_ring.toml pump --corner CORNER`` on commit df9a5b3. Currents are into ``out``,
held by a source through the filter. Both inputs are driven through 1 kOhm with 30 ps edges.

===========================  ======  =======  ======  ======
figure                       tt      ss_cold  ss_hot  ff_hot
===========================  ======  =======  ======  ======
up at 0.5 V (uA)             29.83   23.33    21.88   36.71
down at 0.5 V (uA)           29.50   23.26    21.70   35.64
up at 0.85 V (uA)            29.66   23.17    21.75   36.52
down at 0.85 V (uA)          29.66   23.31    21.85   36.29
up at 1.2 V (uA)             29.47   23.00    21.59   36.32
down at 1.2 V (uA)           29.68   23.33    21.88   36.32
mismatch, 0.5 to 1.2 V (%)   1.13    1.42     1.30    2.96
least current, 0.3 to 1.5 V  27.65   22.45    19.98   31.56
leakage, inputs low (nA)     0.009   0.007    0.012   0.075
net charge, 150 ps pair (fC) -4.45   -2.85    -5.07   -5.13
enable or disable (fC)       3.93    3.65     3.76    4.47
loop bandwidth (MHz)         2.2-6.4 1.9-5.4  1.8-5.2 2.6-7.2
least phase margin (deg)     56.0    56.3     56.1    55.1
===========================  ======  =======  ======  ======

Open
----
- The net charge of a simultaneous 150 ps pair is -3 to -5 fC: the down path delivers its charge and the
  up path's PMOS mirror gate, which swings about 1 V, hardly moves in 150 ps. The down cascode's source
  also floats up to ``out`` while off and refills from ``out`` after each pulse. The loop would lock with
  a static phase offset of about 150 ps (4.5 fC over 30 uA). Current steering with both sources always on
  and a dump node held at ``out`` would remove both effects, at the cost of level shifters for the up
  switches.
- The schematics join devices to their nets by labelled stubs, not by drawn wires between devices.
- The 3 to 5 MHz bandwidth holds at the middle of Kvco and N only.
