Tulip-ring: a regulated 1.0 to 2.0 GHz ring VCO on IHP SG13G2
================================================================

Tulip-ring is a supply-tuned three-stage ring VCO for the clock-multiplying PLL of an optical-link
transceiver. It tunes 1.0 to 2.0 GHz at every corner of process, supply and temperature. The loop filter
drives the gate of one thick-oxide PMOS and nothing else, and the 3.3 V rail reaches the ring only
through an NMOS source follower, whose gate a replica loop sets so that the ring supply follows the
control voltage one to one.

The ring is the MOS differential-amplifier VCO of the paper on a MOS differential amplifier with active
load (Section 2 and Table 1): a differential amplifier with a PMOS mirror load and an NMOS tail, then two
inverters, the second feeding the amplifier's inverting input. Its supply, vring, is the tuning variable.
An sg13_hv error amplifier compares vctrl with vrep, the output of a 1/8 replica follower loaded by 1/8
copies of the ring stages, and drives both follower gates. A clamp keeps vring below 1.32 V. An
AC-coupled self-biased inverter restores the ring swing to the 1.2 V rail, and two inverters drive the
clock load.

Block diagram
-------------

::

    vdd33 ──┬──────────────┬──────────────────────┬──────────────────────────┐
            │              │                      │                          │
    en ─▶ level shift ─ en33 ─▶ bias ── iea ─▶ error amplifier ◀── vctrl (one gate)
            │          vclamp, vsink │           │ vg ◀── clamp (vring > vclamp)
            │              │         │           ▼                           │
            │   ┌──────────┴─────── tulip_core (drawn) ──────────────────┐   │
            │   │ main follower (8) ── vring     replica follower (1) ── vrep ─┘
            │   │ sink 80 uA                     sink 10 uA             │
            │   │ ring: amplifier ▶ inverter 1 ▶ inverter 2             │
            │   │ replica stages (1/8), driven by the ring nodes        │
            │   └──────────────┬────────────────────────────────────────┘
            │          vring decap 17 pF, vrep filter 2.1 pF
    vdd ────┴── shaper (MIM coupling, rhigh self-bias) ─▶ buffer ─▶ clk (100 fF)

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Notes
   * - vdd33
     - supply
     - 3.0 to 3.6 V
     - regulator, bias and level shifter
   * - vdd
     - supply
     - 1.08 to 1.32 V
     - shaper, buffer and the level shifter's input
   * - vss
     - ground
     -
     - one substrate ground
   * - vctrl
     - input
     - 0.4 to 1.3 V
     - the loop-filter node, one sg13_hv PMOS gate
   * - en
     - input
     - vdd logic
     - high enables, and low empties vring, vrep and vg to 0 V; clk then rests near 0.62 V and vdd
       draws about 0.2 mA (tt), which is an open item
   * - clk
     - output
     - vdd logic
     - 1.0 to 2.0 GHz into 100 fF

Operating conditions
--------------------

The figures below hold over these conditions. The four corners are the specification's: tt (27 C,
vdd 1.2 V, vdd33 3.3 V), ss_cold (−20 C, 1.08 V, 3.0 V), ss_hot (100 C, 1.08 V, 3.0 V) and ff_hot
(100 C, 1.32 V, 3.6 V), with the resistors, capacitors and bipolars at their worst case for the slow
corners and their best case for the fast one.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Maximum
   * - vdd33
     - 3.0 V
     - 3.6 V
   * - vdd
     - 1.08 V
     - 1.32 V
   * - Temperature
     - −20 C
     - 100 C
   * - vctrl
     - 0.4 V
     - 1.3 V
   * - Clock load
     -
     - 100 fF

Electrical characteristics
--------------------------

Minimum and maximum are over the four corners, and typical is tt. Every figure is from the clean-clone
CI run of commit 36df366 (``signoff run`` of both configurations), with the drawn core extracted inside
the whole VCO and the other blocks as schematics. The source column says which netlist made the
figure, and "six samples" marks the fixed-seed mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Lowest oscillating frequency
     - vctrl from 1.3 V down to 0.4 V, as read by the tune bench (10 ns windows)
     - 0.455
     - 0.585
     - 0.756
     - GHz
     - extracted core
   * - Frequency at the top of the control range
     - vctrl 1.3 V
     - 3.33
     - 4.27
     - 5.22
     - GHz
     - extracted core
   * - vctrl for 1.0 GHz
     -
     - 0.644
     - 0.775
     - 0.878
     - V
     - extracted core
   * - vctrl for 1.5 GHz
     -
     - 0.724
     - 0.852
     - 0.953
     - V
     - extracted core
   * - Control gain at 1.5 GHz
     - 20 mV step above the 1.5 GHz point
     - 5.71
     - 6.70
     - 6.85
     - GHz/V
     - extracted core
   * - Control gain ratio
     - largest over smallest across 1.0 to 2.0 GHz
     - 1.178
     - 1.261
     - 1.261
     -
     - extracted core
   * - Duty cycle
     - 1.0 to 2.0 GHz
     - 48.33
     -
     - 50.18
     - %
     - extracted core
   * - Duty cycle, mismatch
     - 1.0 to 2.0 GHz, six samples
     - 47.68
     -
     - 49.85
     - %
     - extracted core
   * - Static pushing from vdd33
     - 1.5 GHz, vdd33 ± 0.1 V within its range
     - 1.55
     - 2.08
     - 4.16
     - MHz/V
     - extracted core
   * - Static pushing, mismatch
     - 1.5 GHz, six samples
     - 0.26
     -
     - 6.46
     - MHz/V
     - extracted core
   * - Pushing at 50 MHz
     - 20 mV tone on vdd33, 1.5 GHz
     - 59
     - 68
     - 71
     - MHz/V
     - extracted core, model bench
   * - Supply spur, estimate
     - 20 mV at 50 MHz on vdd33, 1.5 GHz
     - −38.5
     - −37.3
     - −36.9
     - dBc
     - model
   * - Power, both rails
     - 1.5 GHz, tt
     -
     - 2.18
     -
     - mW
     - extracted core
   * - vring shift with vdd33
     - operating point, vctrl 0.85 V
     - 0.25
     - 0.29
     - 0.57
     - mV/V
     - schematic
   * - Regulator time constant
     - 10 mV vctrl step at 1.5 GHz
     - 4.23
     - 4.83
     - 5.71
     - ns
     - extracted core, model bench
   * - Control input current
     - vctrl 0 to 1.3 V, enabled and disabled, ff_hot
     -
     -
     - 0.0039
     - nA
     - schematic
   * - Regulator phase margin
     - replica load, vctrl 0.4 to 1.3 V
     - 59.2
     - 61.4
     - 65.1
     - deg
     - schematic
   * - Clamp loop phase margin
     - while it clamps
     - 61.1
     - 63.4
     - 66.3
     - deg
     - schematic
   * - Start time
     - from enable and from both forced ring states, worst case
     - 44.7
     - 69.4
     - 120.8
     - ns
     - schematic
   * - Bias start time
     - to 90 % of its settled current
     - 7.7
     - 8.3
     - 58.2
     - ns
     - schematic
   * - Highest ring supply
     - enable, ring stalled, vctrl at the 3.3 V rail
     - 1.212
     - 1.233
     - 1.261
     - V
     - schematic
   * - Highest ring supply, mismatch
     - as above, six samples at tt and six at ff_hot
     - 1.197
     -
     - 1.301
     - V
     - schematic
   * - Period jitter, estimate
     - the larger of .noise on the delay cell and a transient with ring-node noise, 1.5 GHz
     - 409
     - 1066
     - 1622
     - fs
     - schematic
   * - Model error
     - largest over the levels at which both run (the VCO runs on below the model's floor, see Model)
     - 0.70
     - 0.70
     - 1.59
     - %
     - model against extracted core


The ring runs on below the slowest clock that the tune bench's windows read, at every corner, so the
lowest oscillating frequency is where the reading ends, not where the ring stops. The model bench, which
reads the bottom of the range over 40 ns, sees 0.284 GHz at ff_hot with vctrl 0.5 V and 0.093 GHz at tt
with 0.6 V, and lower still the ring relaxes at a few MHz (see Model).

The ring's own speed falls by 28 to 31 % from the schematic to the extracted layout (the core bench at
vring = 1.20 V), which the tuning figures above include. Period jitter is an estimate from .noise, because
ngspice has no periodic noise analysis and its devices are silent in transient. It exceeds the 300 fs
that the specification asks as a stretch goal, because the delay cell's output carries the regulator's
noise on vring.

The jitter bench also makes a second estimate in transient. We put a seeded random current source on each
of the three ring nodes (ngspice's trrandom, a new Gaussian value every 20 ps) and run the whole VCO at the
1.5 GHz control voltage. Each source is sized from .noise with the stage that drives its node held at its
trip point and vring shorted for noise, so the regulator's noise is left out. The input noise of a current
probe on the node is then the stages' current noise there, 0.9 to 3.3 pA/√Hz over the corners, and it
varies by less than 30 % from 0.15 to 15 GHz. The run settles for 80 ns without noise and then measures
about 200 periods with it, and the period spread of its quiet part (16 to 66 fs) is subtracted in
quadrature. This estimate gives 331 fs at tt, 160 fs at ss_cold, 329 fs at ss_hot and 490 fs at ff_hot
(the clean-clone CI run of commit 36df366). So the ring's own device noise exceeds the 300 fs goal at tt, ss_hot
and ff_hot even without the regulator, at tt and ss_hot by less than the 5 % statistical spread of 200
periods. The bench reports the larger of its two estimates as rms_fs.

.. image:: tuning.png

.. image:: start.png

Use in a PLL
------------

The loop filter connects to vctrl, which is the gate of one sg13_hv PMOS and draws at most 0.0039 nA at
ff_hot, so it adds no leakage error to the filter's charge. The control gain at 1.5 GHz is 5.7 to 6.8 GHz/V
over the corners (above), and it varies by at most 1.26 times across the band at any corner. The
regulator follows vctrl through a pole of 28 to 38 MHz (33 MHz at tt), which adds about 5 degrees of phase
at a loop bandwidth of 3 MHz. A 600 ns run at tt also showed a slower tail of about 14 ns that carries
about a fifth of a step, and the loop filter below is sized with it. Hold en low until vdd is up, and expect the clock within 121 ns of en at the slowest corner.

The PLL around the VCO is part of this IP, and ``doc/logic.rst`` and ``doc/pll_analog.rst`` describe it.
The VCO's clock meets ``tulip_prescaler``, a transistor divide-by-2, and then a synthesised LFSR divider of
ratio 5 to 10 and a phase-frequency detector, so that a 100 MHz reference locks the VCO at 1.0 to 2.0 GHz in
200 MHz steps. The detector drives ``tulip_charge_pump``, which steers about 21 uA at tt (16.5 to 26.6 uA over
the corners) from vdd33 into ``tulip_loop_filter`` (2.0 kOhm in series with 90 pF, and 3 pF across). The
loop's bandwidth is 1.6 to 5.5 MHz and its phase margin at least 47 degrees over the corners, the band and
N = 10 to 20, counting the regulator's pole and tail and the detector's delay. The prescaler's input adds
7.5 um of gate width to the 100 fF clock load. The logic closes timing at the kit's slow and fast corners
with a 5 % derate and passes its reset test in Icarus.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Pump current
     - out 0.85 V
     - 16.5
     - 21.2
     - 26.6
     - uA
     - schematic
   * - Pump up and down mismatch
     - out 0.5 to 1.2 V, 30 samples at tt
     -
     - 1.5 (mean)
     - 4.7 (mean + 3 sigma)
     - %
     - schematic
   * - Loop bandwidth
     - 5.2 to 7.6 GHz/V, N 10 to 20
     - 1.58
     -
     - 5.47
     - MHz
     - schematic
   * - Loop phase margin
     - as above, with the regulator and the detector's delay
     - 47.1
     - 49.8
     -
     - deg
     - schematic
   * - Lock from a cold start
     - filter discharged, ratio 5, 7 and 10, tt
     - 419
     -
     - 497
     - reference cycles
     - model
   * - Lock after a channel change
     - 5 to 10, 10 to 5, 7 to 8, tt
     - 65
     -
     - 149
     - reference cycles
     - model

The pump figures are from the clean-clone CI run of commit 36df366, but for the mismatch, which is from thirty
samples of the pump bench on commit 2c74350 (``doc/pll_analog.rst``), and the locks are from the logic bench
of the same CI run, where lock is 50 reference cycles in a row with the right count of VCO edges and a phase
error under 50 ps. With every block as transistors (``make pll``, ``doc/runs.rst``), the loop started from the
VCO disabled and the filter at 0.80 V held 14 VCO edges a reference cycle from about the 20th cycle, settled
to a steady phase after 64, and ran at 1.400015 GHz over its last 50 cycles, but with a static phase offset of
+59 ps, which is the dead zone of the detector's immediate clear with the pump's slow latch.

.. image:: pushing.png

.. image:: locking.png

The divider keeps count up to a VCO of about 2.24 GHz at the slow corner, while the VCO reaches 3.3 GHz
and more with vctrl at its top. Nothing yet stops a loop that starts with vctrl high from running above
that, and the detector's clear has no designed delay, so near lock pulses under about 25 ps do not reach
the pump. Both are open (``doc/design_review.rst``, L1 and L2).

Model
-----

``model/tulip_vco.va`` is a Verilog-A model with the same ports, for runs too long for the transistors
(a PLL over many reference cycles). ``make model`` compiles it with OpenVAF into
``build/model/tulip_vco.osdi``. Load that file with ``osdi`` in ngspice (or ``[spice] osdi`` in a signoff
configuration), and place the model as a device with an ``N`` prefix and a ``.model`` line of type
``tulip_vco``. The model bench writes the line for its corner into ``tulip_vco.model`` in its run folder, and
``make model-params`` keeps the line of each corner in ``model/params/CORNER.model``, which names the
commit it was fitted on. The table is from the clean-clone CI run of commit 36df366, except the model error,
which is from ``make model-params`` on commit 707de8b.
The model integrates phase with ddt and follows vctrl through the regulator's pole, the ring's
frequency-against-supply curve, and pushing from vdd33 at DC and at 50 MHz, all fitted to block simulations
at the same corner (``doc/model.rst``). It draws no supply current and leaves out noise and the start-up.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model error where both run (%)
     - Spur (dBc)
     - Pushing at 50 MHz (MHz/V)
     - Regulator time constant (ns)
   * - tt
     - 0.70
     - −37.30
     - 67.9 at +22 deg
     - 4.83
   * - ss_cold
     - 0.94
     - −36.91
     - 71.1 at +4 deg
     - 5.71
   * - ss_hot
     - 0.71
     - −38.48
     - 59.2 at −10 deg
     - 5.32
   * - ff_hot
     - 1.59
     - −37.26
     - 68.3 at +27 deg
     - 4.23

The model's error is against the whole VCO's tuning curve with the extracted core, over the levels at
which both the model and the transistors run, and the specification allows 3 %. At the bottom of the
control range the VCO, once running, does not stop. Its ring relaxes, and its frequency falls from about
0.3 GHz to a few MHz (0.093 GHz at tt with vctrl 0.6 V), where the model has no clock. The specification's 3 % is
therefore missed at every corner (``signoff/pending``). The spur misses the stretch goal of −40 dBc,
because the regulator passes about 60 to 70 MHz/V of pushing at 50 MHz where its static pushing is only
2 to 4 MHz/V. The path that carries it has not been traced yet.

Layout
------

The drawn core (the ring, both followers with their cascodes, the replica stages and the two sinks)
measures 62.5 by 29.6 um (1,848 um²). The followers and their cascodes are each one row of a dummy, four
main fingers, the replica finger, four main fingers and a dummy, inside an hv guard ring. The vring sink's
eight units sit four on each side of the vrep sink's one. The replica stages sit on the rows of the ring
stages that they copy, in the same orientation, and the ring nodes vo, vp and vm run on Metal3 tracks of
equal span, which gives them 13.6, 17.5 and 12.5 fF of wiring. The bias, error amplifier, level shifter,
shaper and buffer are not drawn yet.

.. image:: tulip_core_layout.png
