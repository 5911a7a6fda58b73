PLL logic
=========

The PLL compares the VCO, divided down, with the 100 MHz reference. The VCO's clock first meets
``tulip_prescaler``, a transistor-level divide-by-2. Its output (``prescaled``, 0.5 to 1.0 GHz across the
band) clocks the synthesised logic ``tulip_pll_logic``, which divides it by ``ratio`` and feeds the
phase-frequency detector. The whole feedback ratio is N = 2 × ratio, so the loop locks the VCO to
200 MHz × ratio. Ratios 5 to 10 cover 1.0 to 2.0 GHz in 200 MHz steps, and odd N cannot be set.

::

    clk (VCO) ──▶ tulip_prescaler ──▶ prescaled ──▶ divider (LFSR) ──▶ terminal ──┐
                  transistors, ÷2                       ▲ start state            ▼
    ratio ──▶ two registers ──▶ start-state table ──────┘ (reference domain)   detector ──▶ up, down
    reference (100 MHz) ─────────────────────────────────────────────────────────┘

Why a transistor prescaler
--------------------------
The fastest divide-by-2 in the kit's cells is a ``sg13g2_dfrbp_1`` whose Q_N feeds its own D. At the slow
corner (1.08 V, 125 C) with a 50 ps clock edge and the 5 % derate, that flop needs a clock low phase of
255 ps and a high phase of 219 ps. At 2 GHz the VCO may deliver 45 to 55 % duty, which leaves a 225 ps
phase, so the low phase fails by 30 ps at 55 % duty (``make toggle``, an ideal clock with no tree).
Setup has 64 ps left in the same run, and a clock tree in front of the flop would only add edge time. The
first stage is therefore a true single-phase-clock divide-by-2 of 13 kit devices, and everything
synthesised runs at half the VCO rate.

The prescaler's schematic (``xschem/tulip_prescaler.sch``) gives the reason for each size beside its device.
Its input presents 7.5 um of gate width to ``clk``, which must be counted in the VCO's 100 fF load. ``make
prescaler`` drives it alone through 100 Ohm with 30 ps edges into a 15 fF load (commit 8bdba5c):

.. list-table::
   :header-rows: 1

   * - corner
     - highest input halved (GHz)
     - output high phase at 2 GHz (%)
   * - tt
     - 6.0
     - 45.4
   * - ss_cold
     - 4.5
     - 42.3 to 42.7
   * - ss_hot
     - 4.5
     - 42.2 to 42.5
   * - ff_hot
     - 6.0
     - 46.7
   * - ss_cold at 1.32 V
     - 6.0
     - 45.4
   * - ff_hot at 1.08 V
     - 6.0
     - 45.3

The frequencies tried were 1, 2, 3, 4, 4.5, 5 and 6 GHz, so at ss it halves 4.5 GHz and not 5 GHz. The
high phase is given for 45, 50 and 55 % input duty. The timing constraints take the worst of them, 42 %.
The prescaler has no reset. The runs here start it from its DC operating point, and the phase of its
output does not matter to the loop. Its layout and mismatch have not been done.

Ports
-----

.. list-table:: tulip_pll_logic
   :header-rows: 1

   * - port
     - direction
     - description
   * - reference
     - in
     - 100 MHz reference clock
   * - prescaled
     - in
     - VCO clock from ``tulip_prescaler``, 0.5 to 1.0 GHz in the band
   * - reset_n
     - in
     - asynchronous reset, active low, released in each clock domain by two registers
   * - ratio[3:0]
     - in
     - divide ratio of ``prescaled``, 5 to 10 for 1.0 to 2.0 GHz, may change at any time
   * - up
     - out
     - detector output, high while the reference leads
   * - down
     - out
     - detector output, high while the divided VCO leads
   * - divided
     - out
     - divider's terminal count, one ``prescaled`` cycle high in every ratio cycles, for observation

Divider
-------
The divider counts with a four-bit LFSR (x^4 + x^3 + 1) rather than a binary counter, because the next
state is then one XOR and one multiplexer deep, which is what fits 1 ns at the slow corner. The LFSR
steps from a start state to 4'b0001 and reloads. The register ``at_end`` selects the reload one state
early, and ``terminal`` is a separate register one cycle later, so the end-state detect and the output load
stay out of the reload path. Ratio 10, for example, starts at 4'b1101 and passes nine more states before
the reload.

The start state comes from a 16-entry table. In the flow at the slow corner, a binary counter missed
setup by 0.13 ns, and the LFSR with its table in the 1 ns domain by 0.09 ns, so the table now sits in the
reference domain, which has 10 ns. ``ratio`` passes two reference registers, the table's result is registered, and it
crosses into the ``prescaled`` domain through two more registers. Ratios 0 and 1 are out of range and
divide by 2.

While the start state changes, its bits can arrive in different cycles, so one reload can take a wrong
state or all zeros, which would stop an LFSR. The end detect looks only at the lower three bits, so the
all-zero state reloads at the next clock like the last state. A change of ratio therefore gives a few
periods of other lengths before the new ratio holds, and the divider never stops.

Detector
--------
The detector is the usual pair of set flops cleared by their AND. ``up`` is set by a reference edge.
``down`` is set on the ``prescaled`` edge at which ``terminal`` is high, so the detector compares the
reference with the end of each divider period without a divided clock of its own. Once both are high,
the AND clears both through their asynchronous resets. In the routed block the clear reaches the up flop
0.55 ns after the down flop's clock edge at the slow corner, which sets the width of the short pulses near
lock. In the RTL the clear is immediate, so in simulation the later output gives no pulse at all.

Timing and flow
---------------
``benches/flow.py`` runs the kit's stock OpenROAD flow (``$FLOW_HOME``, platform ihp-sg13g2) with its work
folder in ``build/flow``, on one thread, with CORNERS slow and fast so that both are repaired. It then
extracts the routed block with OpenRCX and times it in one OpenROAD session for each corner, with only that
corner's Liberty loaded. The constraints (``flow/tulip_pll_logic.sdc``) set ``prescaled`` to 1.0 ns with a
42 % high phase, 5 % early and late derates on cells and nets, and a bound of 1.0 ns with no hold check
on every crossing between the clocks and from the asynchronous inputs. The flow's own ``make lvs`` fails as
installed and is not used, and neither the kit's DRC deck nor LVS was run on the routed block.

Figures from ``signoff sim signoff/tulip_ring.toml flow --corner tt`` on commit 8bdba5c:

.. list-table::
   :header-rows: 1

   * - figure
     - slow (1.08 V, 125 C)
     - fast (1.32 V, −40 C)
   * - setup slack (ns)
     - 0.106, LFSR feedback
     - 0.605
   * - hold slack (ns)
     - 0.259
     - 0.097, start-state synchroniser
   * - pulse-width slack (ns)
     - 0.180
     - 0.331

The router left no violations. The block has 89 cells (32 flops) and 2,146 um² of cells, without fill,
on a 115 by 115 um die. The flow and both timing sessions took 62 s of CPU time. The slow corner's
Liberty is at 125 C, above the specification's 100 C.

From the slow corner's setup slack, the divider keeps count up to a ``prescaled`` period of about 0.89 ns,
which is a VCO at about 2.2 GHz. The VCO reaches 3.3 to 3.4 GHz at the slow corners with vctrl at 1.3 V.
At ss_hot the prescaler still halves that. At ss_cold the VCO's clock no longer swings rail to rail at
that rate, and the prescaler fails to halve it. In both cases the synthesised divider would then miscount.
Whether the loop can pull the VCO above 2.2 GHz while it acquires lock cannot be shown by the closed-loop
bench, whose RTL has no delays. There the peak in a reference cycle was 2.2 GHz, in the change from ratio
5 to 10.

Benches
-------

.. list-table::
   :header-rows: 1

   * - bench
     - what it runs
     - figures
   * - reset
     - the RTL in Icarus: reset with both clocks unknown, clocks started under reset, released between
       edges, and reset again in operation; every output sampled every 50 ps from the first reset
     - unknown_outputs, which the row logic_reset holds to zero
   * - cosim
     - the RTL in d_cosim behind the schematic prescaler, at every corner; VCO clock 2.0 GHz with
       ratio 10 (locked), 1.0 GHz with ratio 10 and 2.0 GHz with ratio 5
     - vco_cycles for each case, failures
   * - logic
     - the PLL around the VCO model at tt, as below: three cold starts and three channel changes
     - failures, which the row logic_bench holds to zero, and each lock's cycles, peak frequency, phase
       error and vctrl
   * - flow
     - the stock flow and the timing at both corners, as above
     - route_violations, setup_slack_ns, hold_slack_ns, the same for each corner, pulse_slack_ns,
       cells, area_um2, cpu_s

The reset test took 0.3 s. It showed no unknown output on commit 8bdba5c, and the planted fault
``tests/faults/divider_reset.patch`` (the terminal register left out of the reset) gave one, checked by
applying the patch by hand and running ``benches/reset.py``.

The d_cosim harness is ``spice/tulip_pll_logic.spice``. It wraps ``rtl/tulip_pll_cosim.sv``, which carries
the timescale and gathers the ports into one input vector and one output vector, between analog bridges
that switch at half of vdd. The bridges and d_cosim are given 1 ps delays, because XSPICE defaults to
1 ns. d_cosim takes the first node of each vector as its top bit. The deck defines the model
``tulip_pll_cosim`` with the compiled file. The clock source of ``cosim`` stands where the VCO model will
connect, at the prescaler's input, so the closed-loop bench replaces one source.

The cosim bench checks that every period of ``divided`` lasts 2 × ratio VCO cycles within 0.05, and that
each up pulse runs from a reference rise to a falling edge of ``divided`` (the down flop's setting edge),
each down pulse the other way, within 50 ps, with every edge of either input opening, closing or falling
inside a pulse. ``signoff sim signoff/tulip_ring.toml cosim --corner CORNER`` on commit 8bdba5c found no
failure at tt, ss_cold, ss_hot and ff_hot, in about 45 s of CPU time at each corner.

Closed-loop bench
-----------------
``benches/logic.py`` closes the PLL around the Verilog-A model of the VCO at tt, with the model's
parameters from ``model/params/tt.model``. ``make model-params`` writes those files, one for each corner,
from the model bench's own fit at that corner, and each file names the commit it was fitted on. The logic
runs in d_cosim from the RTL. The bench runs at tt, the corner of its row, because its filter is kit
devices and its model is fitted there. Three parts of the loop are stand-ins, chosen so that the bench
costs about 2.5 CPU-minutes:

- a behavioural divide-by-2 in the bench's cosim wrapper (``benches/logic/tulip_pll_bench_cosim.sv``) in
  place of ``tulip_prescaler``, whose transistors cost about 35 s of CPU for every microsecond of loop;
- a current source for ``tulip_charge_pump``, with the pump's tt current of 21.3 uA (pump bench) and smooth
  switching at half of vdd, because the pump's transistors cost about 60 s of CPU a microsecond;
- the VCO model itself.

The loop filter is ``tulip_loop_filter`` as kit devices. The run with every block as transistors is
``make pll`` (see the runs kept outside CI).

Each of the three runs starts cold, with the VCO stopped, the filter discharged and vctrl at 0 V. en
rises at 2 ns and reset is released at 5 ns, as in a power-up. After 7.0 us the ratio word changes in one
step to a second channel. The runs are 5 then 10, 10 then 5, and 7 then 8. The 1.5 GHz point cannot be set
with an even N, so ratio 7 (1.4 GHz) stands in for the middle of the band.

The bench counts as failures:

- a divider period (from one feedback edge to the next) that does not hold exactly 2 × ratio VCO edges.
  Periods are judged once the VCO runs (eight periods in a row under 10 ns), from the third, because
  the first two after the prescaled reset divide by the reset ratio of 2. After a ratio change they are
  judged from 60 ns on.
- a detector pulse that does not start and end on the right input edges within 50 ps, or an input edge
  that no pulse answers. An edge within 40 ps of the other input's needs no pulse, because the 30 ps
  output bridge does not pass one that short.
- a lock not reached in time. Lock is 50 reference cycles in a row, each with exactly 2 × ratio VCO edges
  and a phase error under 50 ps, beginning within 650 reference cycles of reset and 300 of a ratio change.
  The edges of a cycle are counted from half a VCO period before its reference edge, so that an edge
  locked to the reference is counted once. The phase window is 50 ps and not 20 ps because of the
  detector's dead zone (below).
- after lock, any reference cycle with another edge count or without a feedback edge (a cycle slip), and
  vctrl outside 0.4 to 1.3 V.

The phase error is taken from the VCO edge behind each fall of ``divided``, which is the edge that sets
the down flop, to the reference edge at its pin. The planted fault ``tests/faults/divider_ratio.patch``
types the start state of ratio 10 as the one of ratio 9. The loop then settles at 1.8 GHz for the 2.0 GHz
channel.

The clean-clone CI run of commit 36df366 found no failure, in 148 s by the bench's own clock. The planted fault gave
650 failures in the same run. Each lock there:

.. list-table::
   :header-rows: 1

   * - run
     - channel
     - locked after (reference cycles)
     - limit
     - peak in a reference cycle (GHz)
     - vctrl after lock (V)
   * - cold start, ratio 5
     - 1.0 GHz
     - 419 (4.20 us)
     - 650
     - 1.1
     - 0.775
   * - then ratio 10
     - 2.0 GHz
     - 143 (1.43 us)
     - 300
     - 2.1
     - 0.921
   * - cold start, ratio 10
     - 2.0 GHz
     - 497 (4.98 us)
     - 650
     - 2.1
     - 0.921
   * - then ratio 5
     - 1.0 GHz
     - 149 (1.49 us)
     - 300
     - 2.0
     - 0.775
   * - cold start, ratio 7
     - 1.4 GHz
     - 450 (4.51 us)
     - 650
     - 1.5
     - 0.838
   * - then ratio 8
     - 1.6 GHz
     - 65 (0.65 us)
     - 300
     - 1.7
     - 0.867

Most of a cold start is the slew of the discharged filter. The VCO stays stopped for the first 2.6 us,
until vctrl passes about 0.62 V, and the detector holds ``up`` high all that time, because the prescaled
domain stays in reset without a clock and never sets ``down``. The peak is the most VCO edges counted in one
reference cycle, times 100 MHz, so it carries 0.1 GHz of rounding. ``doc/locking.png`` shows the first run.

Not done
--------
- The closed-loop bench runs around the model fitted at tt only, from a cold start, and not from vctrl at
  mid-range or at the clamp, and changes channel at one reference phase.
- The detector has no designed clear delay, so near lock pulses under about 25 ps do not pass the output
  bridge and reach no pump. The loop then rests up to 26 ps off (22 to 26 ps for 2.5 us at ratio 5 in the
  first run with the 90 pF filter), which is why the bench takes lock at 50 ps.
- The design review of this logic (findings L1 to L4) is open: the divider is outrun above 2.24 GHz at
  the slow corner, the detector's clear delay is absent from the RTL, ``ratio`` is synchronised bit by
  bit, and the benches lack a ratio change in operation, an over-range run and a reset with the clock
  stopped.
- The reset test runs on the RTL, not on the synthesised netlist.
- The prescaler has no layout and no mismatch run, and it is simulated with estimated wire loads.
