Verilog-A model of the VCO
==========================

``model/tulip_vco.va`` is a behavioural model of tulip_vco with the same ports in the same order (vdd33,
vdd, vss, vctrl, en, clk). It is meant for runs too long for the transistors, such as a PLL over many
reference cycles. The phase is integrated with ddt on an internal node, and the model uses no events, so
OpenVAF compiles it into ``build/model/tulip_vco.osdi`` (``make model``), which the ``[spice]`` section of
``signoff/tulip_ring.toml`` loads into every simulation. In a deck it is a device with an ``N`` prefix and a
``.model`` line of type ``tulip_vco``.

Equations
---------

The regulator sets vring from vctrl. Its static curve is a quadratic offset from vctrl below a soft clamp,
with d = vctrl - reg_center:

.. math::

   v_s = C(v_{ctrl} + a_0 + a_1 d + a_2 d^2), \qquad
   C(x) = x - k \ln\left(1 + e^{(x - v_{clamp})/k}\right)

The operating points that this curve comes from hold the ring at its balance point. With the ring running
vring sits a few millivolts higher, about in proportion to the ring's frequency, so the target adds that
lift ahead of the clamp, and one pole on the internal node vreg follows it:

.. math::

   v_t = C\left(v_{ctrl} + a_0 + a_1 d + a_2 d^2 + g\, f_{ring}(v_s)\right), \qquad
   \tau_r \frac{dv_{reg}}{dt} + v_{reg} = v_t \cdot e

where e is the enable, a smooth step of en about vdd/2. The ring's frequency is a polynomial of its supply
about ring_center, and zero below ring_stop:

.. math::

   f_{ring}(v) = \sum_{k=0}^{5} c_k (v - v_0)^k \quad (v > v_{stop})

Pushing from vdd33 is a static gain plus a high-pass part. The internal node lag33 follows vdd33 through
push_tau, so that the transfer from vdd33 to frequency is one pole and one zero:

.. math::

   f_{push} = p_0 (V_{33} - V_{33,nom}) + (p_\infty - p_0)(V_{33} - u), \qquad
   \tau_p \frac{du}{dt} + u = V_{33}

   H(s) = p_0 + (p_\infty - p_0) \frac{s\tau_p}{1 + s\tau_p}

The phase (node phase, in cycles) integrates the sum, which is never negative, and the clock is a smooth
function of it between the vdd rail's levels, driven through 100 Ohm:

.. math::

   \frac{d\varphi}{dt} = \max(f_{ring}(v_{reg}) + f_{push}, 0), \qquad
   V_{clk} = e \cdot V_{dd} \cdot \tfrac{1}{2}\left(1 + \tanh(4 \sin 2\pi\varphi)\right)

In an operating point the phase is held at zero, because ddt vanishes there and the node would float. The
model limits its time step to 1/40 of a cycle with ``$bound_step``.

Parameters
----------

Every parameter below is written by the model bench into ``tulip_vco.model`` in its run folder. The values
are those of the typical corner, from the run of commit 707de8b in the results below.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - taken from
     - tt
   * - reg_offset, reg_slope, reg_curve
     - a0 (V), a1, a2 (1/V) about reg_center = 0.85 V
     - regulator's operating points
     - -10.83 mV, -0.0009, 0.0132
   * - reg_clamp, reg_knee
     - clamp level and width of its knee (V)
     - regulator's operating points
     - 1.2135, 0.0632
   * - reg_load
     - g, lift of vring with the ring running (V/Hz)
     - twin run without the tone
     - 2.01 mV/GHz
   * - reg_tau
     - regulator pole (s)
     - 10 mV vctrl step
     - 4.83 ns
   * - ring_f0 to ring_f5
     - c0 to c5 about ring_center = 0.9 V (Hz/V^k)
     - ring alone
     - 1.897e9, 7.412e9, 4.141e9, -9.424e9, -8.622e9, 3.454e10
   * - ring_stop
     - supply below which the model's ring has no clock (V)
     - ring alone
     - 0.622
   * - push_dc
     - p0, static pushing (Hz/V)
     - regulator's operating points and ring alone
     - -1.96 MHz/V
   * - push_hf, push_tau
     - p_inf (Hz/V) and the section's pole (s)
     - 20 mV tone at 50 MHz
     - 74.5 MHz/V, 7.79 ns
   * - vdd33_nominal
     - vdd33 at which the curves were taken (V)
     - the corner
     - 3.3

How the bench fits it
---------------------

``benches/model.py`` is the bench ``model`` of ``signoff/tulip_ring.toml``. It runs at the corner that
signoff gives it, on the cells that signoff passes in, with the drawn core extracted, and it caches
nothing. Two simulations run at a time.

1. The regulator's operating points: the whole VCO swept from vctrl = 0.4 to 1.3 V in 10 mV steps with
   ``dc``, at the corner's vdd33 and 0.1 V either side of it (within 3.0 to 3.6 V). The nominal sweep
   gives the static curve, fitted on a grid of clamp level and knee with the three offset terms by least
   squares (the largest residual is printed). The other two give vring's rail sensitivity.
2. The ring alone: the core with its followers off, vring and vrep driven through 0.5 and 4 Ohm, and the
   decaps, shaper, buffer and 100 fF load in place. After a kick the supply walks down from 1.3 to 0.8 V
   in 50 mV steps, measured over 8 ns of each, and then ramps down to 0.2 V at 2.5 mV/ns. The ring stops
   on that ramp at every corner, and the bench fails if its last cycle comes within 50 mV of the ramp's
   end. On the ramp every cycle's frequency (V− crossing vring/2) is paired with the supply averaged over
   that cycle, in 10 mV bins. ring_stop is where the ramp falls through 0.25 GHz, or the ring's last
   cycle if it stops from above that. A fifth-order polynomial is fitted for the least relative error to
   the steps and to every ramp point above ring_stop. Below ring_stop the model has no clock, while the
   whole VCO runs on (see Results).
3. The control level for 1.5 GHz comes from these two fits. Static pushing is the rail sensitivity there
   times the polynomial's slope.
4. Two runs of the whole VCO start from the operating point at that level. One has a 20 mV, 50 MHz tone
   on the vdd33 source from the start. Its twin has none, and steps vctrl by 10 mV at 85 ns. The ring's
   start leaves vring settling for about 100 ns, which moves the frequency more than the tone does, so the
   tone is read from the difference of the two runs' cycle-by-cycle clock frequencies (rising crossings
   at vdd/2, 35 to 85 ns) against the tone at the vdd33 pin. One pole and one zero are fitted through
   the static value and this complex value. The twin's vring just before the step, less the static
   curve's, gives reg_load. The step response, averaged over each ring cycle, gives reg_tau as the area
   between the response and its final value.
5. The reference: the whole VCO at vctrl = 0.4 to 1.3 V in 0.1 V steps, each level from its own
   operating point, kicked below the clamp level and measured over 46 to 56 ns. Above 2 GHz (as the
   blocks predict it) the runs cost the most, so only every other level from 1.3 V down is simulated
   there. Levels that the blocks put under 0.5 GHz, or stopped, run for 100 ns and are read over the
   last 40 ns, which hold eight cycles at 0.2 GHz. A level with fewer than three cycles in its window
   counts as stopped only if V− moves by less than 1 % of vring there. Otherwise the ring runs too
   slowly to be read, and the model can't be compared with it.
6. The model runs the same levels in one staircase (80 ns a level), and once at 1.5 GHz under the same
   tone for 420 ns.

The bench prints every step, and these figures:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - err_pct
     - largest error of the model's clock frequency against the transistors' ring frequency, over the
       levels at which the transistors oscillate; a level where the model stops and the transistors run,
       or where the transistors run too slowly to be read, counts as 100 %
   * - spur_dbc
     - larger sideband at 50 MHz from the carrier of the model's clock under the tone, from a
       Blackman-Harris spectrum of the last 400 ns, against the carrier
   * - static_mhz_per_v
     - magnitude of push_dc, printed beside the push bench's own figure

Note that the spur follows from the pushing at 50 MHz. For narrow-band FM the sideband is
20 log(|H| A / 2 f_m) with A = 20 mV, so -40 dBc is 50 MHz/V at 50 MHz. The bench prints that estimate
beside the spectrum's value, and the two agree within 0.1 dB.

Results
-------

Each row is one run of ``make model-params`` on commit 707de8b, which calls ``signoff sim
signoff/tulip_ring.toml model --corner CORNER`` with the extracted core. The phase of the pushing at 50 MHz
is that of the frequency deviation against the tone at the vdd33 pin. Time is the bench's own wall time,
two simulations at a time. The row model_agreement is missed at every corner, and the stretch row
supply_spur too.

.. list-table::
   :header-rows: 1

   * - corner
     - err_pct (%)
     - largest error where both run (%)
     - ring_stop (V)
     - levels running, read (V)
     - levels running, unread (V)
     - spur_dbc (dBc)
     - push_dc (MHz/V)
     - pushing at 50 MHz (MHz/V)
     - reg_tau (ns)
     - reg_load (mV/GHz)
     - time (s)
   * - tt
     - 100
     - 0.70
     - 0.622
     - 0.6 to 1.3
     - 0.4, 0.5
     - -37.17
     - -1.96
     - 69.0 at +23 deg
     - 4.83
     - 2.01
     - 142
   * - ss_cold
     - 100
     - 0.94
     - 0.728
     - 0.8 to 1.3
     - 0.4, 0.6, 0.7
     - -36.91
     - -4.20
     - 71.1 at +4 deg
     - 5.71
     - 1.64
     - 133
   * - ss_hot
     - 100
     - 0.71
     - 0.644
     - 0.7 to 1.3
     - 0.4 to 0.6
     - -38.48
     - +3.24
     - 59.2 at -10 deg
     - 5.32
     - 2.42
     - 141
   * - ff_hot
     - 100
     - 1.59
     - 0.481
     - 0.5 to 1.3
     - 0.4
     - -37.25
     - +1.61
     - 68.4 at +27 deg
     - 4.23
     - 2.21
     - 164

Wherever both run, the model is within 1.6 % of the transistors, and it stays within 0.5 % of the ring
alone over its own fit. What misses is the bottom of the control range, where the whole VCO, once
running, does not stop. Its ring relaxes there (V− charges slowly and then snaps), and the frequency falls
smoothly from about 0.3 GHz to a few MHz. The bench reads 0.093 GHz at tt with vctrl 0.6 V, where the
model has no clock. Single levels run outside the bench on commit e9956df, 100 to 400 ns from the
operating point with the same kick, gave about 0.026 GHz at tt with 0.5 V, 6 MHz with 0.4 V and 3 MHz at
ss_cold with 0.6 V. ss_cold with 0.5 V was the one level whose ring was at rest. Note that the kick
matters down there. Without it, runs of 200 ns on commit 5c61303 stayed at the balance point at tt with
0.5 and 0.6 V and at ss_hot with 0.6 V, while ff_hot with 0.5 V started by itself (0.282 GHz). The
running state is the one a user meets when vctrl falls with the ring running: walked down at 0.5 mV/ns,
the VCO ran on to the end of the walk at tt and ss_hot (vctrl 0.52 V) and ff_hot (0.40 V), and to 0.67 V
at ss_cold. The model's fifth-order polynomial of vring can't follow a frequency
that falls thirtyfold over 0.2 V, and lower floors for ring_stop made both the tail and the band worse
(``doc/design_failures.rst``), so the miss is listed in ``signoff/pending``. In a PLL a clock far below
its target and no clock at all both leave the phase detector pumping up.

The regulator's slow tail after the ring's start takes some 100 ns to die out. The twin runs of the
first version of this bench (commits 676e6ec and 63ab593, twin runs to 130 ns) put vring over 46 to
56 ns about 0.7 mV (tt) and 2 mV (ss_cold) below its level at 90 to 100 ns, so the reference still sits
that much low. We take most of the remaining error to come from this, since the model reads high by up to
1 % in the middle of the curve at ss_cold. At 1.3 V the clamp holds vring, and the model's soft clamp
reads up to 4 mV low there.

At ss_hot the pushing at 50 MHz lies about 10 degrees past what one pole and zero can reach from the
static value, so the bench takes the nearest section. It matches the magnitude, and its phase is
+1 degree.

The supply spur misses the stretch row's -40 dBc at every corner run. Static pushing is a few MHz/V, but
at 50 MHz the pushing is 59 to 71 MHz/V. We have not yet traced which path carries it.

Planted fault
-------------

``tests/faults/uncascoded_pullup.patch`` shorts the cascode of the error amplifier's pull-up mirror (the
label on the cascode's source net names its drain net). The mirror's drain then follows vdd33, and vring
moves by about 21 mV per volt of the rail (against 0.3 mV/V). The rail bench reads that shift at the
operating point in seconds, and its row rail_rejection (at most 7 mV/V, which is the pushing limit over the
ring's gain of about 7 GHz/V) catches it: 21.49 mV/V at tt on a patched copy of commit 2bcbfaa, against 0.29,
0.57, 0.44 and 0.25 mV/V unpatched at tt, ss_cold, ss_hot and ff_hot. On a patched copy of commit b05c023
the model bench at tt gave a static pushing of 147.7 MHz/V and a pushing at 50 MHz of 147 MHz/V, while
err_pct stayed at 0.82 % because the model takes the faulty regulator's curve as it is, so the fault moves
the model's pushing coefficients and spur.

What the model leaves out
-------------------------

- Supply currents. The model draws nothing from vdd33 or vdd, and its clock has a 50 % duty cycle.
- The relaxation tail below ring_stop, where the VCO, once running, still runs at 0.3 GHz down to a few
  MHz.
- Noise and jitter.
- The enable and start-up sequence. With en low the target falls to 0 V through the regulator pole and the
  clock stays low, but the bias start and the ring's start from rest are not modelled.
- The regulator's slow tail. One pole stands for the whole step response.
- Pushing that changes with the operating point. Both pushing terms are taken at 1.5 GHz.
- Pushing from vdd, through the shaper and buffer.
