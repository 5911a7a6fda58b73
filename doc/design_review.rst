Design review
=============

The plan was read by reviewers who had no part in it, with only the specification and the plan in hand.
They worked concrete cases through it and reported the faults they could show. A second reading of the
plan added three cases (C1 to C3 below). Nothing in the review itself was simulated; the last column
names the bench or run that now covers each finding. Severity is *blocks* (a binding row cannot be met),
*risks* (a row may be missed) or *margin*.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - A replica stage held static draws a current that does not track the ring's switching current
       (C·vring·f), so vring drifts 0.3 V or more away from vrep across the band.
     - blocks
     - The replica is a 1/8 copy of each ring stage, driven from the ring node its original sees and loaded
       by 1/8 of the original load, so it draws I_ring/8 at the ring's own frequency. vrep has its own
       filter capacitor.
     - ``tune`` prints vring − vctrl and vring − vrep at every step, at each corner.
   * - R2
     - At vctrl = 0.4 V the followers carry nanoamps, their gm collapses and the vrep pole falls far
       below the crossover.
     - blocks
     - Constant sinks mirrored from ``tulip_bias`` (10 uA on vrep, 80 uA on vring) keep both followers
       conducting and give both nodes a path down.
     - ``loop`` at vctrl = 0.4 and 0.6 V, every corner.
   * - R3
     - A clamp on vrep lets vring reach 1.4 to 1.5 V whenever the ring is static, and nothing empties
       vring when disabled.
     - blocks
     - The clamp comparator senses vring itself and pulls vg down above vclamp. The vring sink and an
       enable pull-down take vring to 0 V. The clamp loop has its own phase-margin row.
     - ``clamp``: enable, stalled ring, vctrl at the 3.3 V rail, and a disable case reading vring 1 us
       after en falls. ``loop`` prints the clamp margin.
   * - R4
     - A soft minimum of vctrl and vclamp at the amplifier input bends the top of the band and raises the
       gain ratio by up to 1.8 times at ss_hot.
     - risks
     - The vctrl pair stays linear to 1.3 V. The clamp is a separate comparator on vg.
     - ``tune`` with 20 mV steps across the band, every corner.
   * - R5
     - A tail current fixed by the bias makes the amplifier slower with supply while the inverters get
       faster, giving a gain ratio of 3.4 to 3.9.
     - risks
     - The tail gate sits on vring, so the tail current scales with the supply like the inverters.
     - A ring-alone sweep over vring at ss_hot, ff_hot, ss_cold and tt (recorded in the datasheet), then
       ``tune``.
   * - R6
     - Forced ring states set with ``uic`` collapse within 60 ps, and without it the ring starts before en
       acts, so both forced cases replay the cold start.
     - risks
     - Forced states are set by ``.ic`` on Vo, V+ and V− with en high and the regulator settled in the
       operating point, and are timed from their release. The cold start from en is a separate case.
     - ``start`` reads the forced nodes 10 ps after release and stops with an error if they are not at
       their forced levels.
   * - R7
     - Near vctrl = 0.4 V the ring runs far below threshold and the shaper never toggles clk, so a figure
       read at clk there has nothing to measure.
     - risks
     - The tuning figures come from the continuous curve of the ring itself, walking down from 1.3 V. A
       window without crossings is reported as stopped, apart from a truncated waveform.
     - ``tune`` prints ring and clk frequency at 0.4 and 0.6 V. The extractor's tests cover a stopped and a
       truncated window.
   * - R8
     - The first bench plan needed 450 to 1,120 CPU-minutes and single runs past the run limit.
     - blocks
     - Staircase transients in place of separate decks, short searches, and dense sweeps as make targets.
       The budget is 240 CPU-minutes for a whole run and 15 minutes for any one run.
     - ``signoff sim`` of each bench at tt, timed (README).
   * - R9
     - At about 5 GHz/V of control gain, the planned 10 mV/V of vring sensitivity gives 53 MHz/V of
       pushing, over the limit.
     - risks
     - Budget vring's rail sensitivity against the measured gain (4.5 mV/V or less). The followers' drains
       sit under cascodes.
     - ``push`` prints the gain at 1.5 GHz and dvring/dvdd33 beside the pushing figure.
   * - R10
     - The start budget left out the level shifter and the shaper's re-centring, which bring the chain to
       180 to 200 ns at ss_cold.
     - risks
     - The chain is budgeted at 150 ns: level shift 10, bias 50, vring 50, shaper 10, ring 20.
     - ``start`` prints the time of en33, the bias at 90 %, vring settled and the first ring edge.
   * - R11
     - With vdd absent while vdd33 ramps, the level shifter can settle with en33 high, and at ss, −20 C,
       vdd = 1.08 V and vdd33 = 3.6 V its inputs have 0.26 V of overdrive.
     - margin
     - A long-channel pull-down on en33 held by en33b, gate capacitors that bias the latch toward en33 low,
       and wide hv pull-downs against weak long PMOS loads.
     - Run outside CI, ``make powerup``: vdd33 ramps to 3.6 V in 1 us and 100 us with vdd at 0.
   * - R12
     - The 50 MHz rail tone reaches vring through the followers' Cgd and DIBL, giving −14 to −22 dBc
       against the stretch row's −40 dBc.
     - margin
     - Both followers sit under sg13_hv cascodes whose gate is vdd33 through an RC low-pass (about 5 MHz).
     - Not built: the 50 MHz block simulation belongs to the model bench, which is pending.
   * - C1
     - vrep has no pull-down, so after running at vctrl = 1.25 V a quick re-enable at the 1.0 GHz point
       starts with vrep near 1 V, and the amplifier holds vg low for about 140 ns more.
     - risks
     - An enable pull-down on vrep, beside those on vg and vring.
     - ``start`` case ``reenable``: disable at vctrl = 1.25 V, move vctrl to the 1.0 GHz point and enable
       again 100 ns later.
   * - C2
     - The regulator and clamp loops both drive vg. With vctrl near vclamp both input pairs are near
       balance and their gains add, so the combined margin can fall below 50 degrees while each loop's own
       row passes. The 1.3 V point measures an overdriven amplifier.
     - risks
     - The regulator is measured at 1.2 V in place of 1.3 V, and both loops together are measured with the
       break at vg while vctrl steps through the handover (1.15 to 1.3 V). The worst of these is the
       figure of ``loop_phase_margin``.
     - ``loop``
   * - C3
     - vclamp's 3 % tolerance and half the vring ripple already reach 1.30 V before the comparator's
       offset and overdrive, and the mismatch row runs only at tt, where vclamp is nominal.
     - risks
     - Nominal vclamp is 1.22 V, which still clears the 1.15 V needed at ss_hot. Tolerance, ripple, offset
       and overdrive are budgeted separately.
     - ``clamp`` at every corner and on six mismatch samples at tt. A mismatch run at the corner with the
       highest vclamp is not built yet and stands in ``signoff/pending``.

Review of the revised regulator and bias
----------------------------------------

The second circuit changes the error amplifier (more DC gain against pushing, a faster enable) and the
bias (a start-up without a latch, a buffered clamp reference). Before that design started, one reviewer who
had no part in it read only the specification and the revised plan, worked cases through it by hand and
reported the faults below. Nothing was simulated for the review. The plan was then changed as the fix
column says, and the last column names what covers each finding now.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - D1
     - The PMOS output mirror at L = 2 um puts its pole near 25 MHz, inside the 30 MHz crossover, and costs
       about 19 degrees, which takes the regulator below 50 degrees.
     - blocks
     - The mirror stays at about 1 um with W/L kept (pole near 95 MHz). Its gain target is 47 dB, about
       5 mV/V of rail sensitivity, which is enough for 35 MHz/V at 6 GHz/V.
     - ``loop`` at every corner, ``push`` prints dvring/dvdd33.
   * - D2
     - A 30 kOhm vclamp leg with 1 pF of MIM and 0.45 pF of comparator gates settles with a 43 ns time
       constant, so at vctrl = 1.3 V vring reaches its level only about 220 ns after enable.
     - blocks
     - No MIM. An hv source follower drives the comparators' vclamp gates, its level shift cancelled by a
       matched diode in the reference leg.
     - ``clamp`` prints the peaks of vring and vclamp; ``bias`` prints vclamp's settling.
   * - D3
     - Raising the output mirror ratio does not raise the slew rate at a fixed crossover, because
       SR/wc = I_tail/gm1 for this amplifier; the plan's 40 mV/ns comes out near 20 mV/ns.
     - risks
     - Degenerate the input pair, or shrink it, to raise I_tail/gm1, and check the offset on the samples.
     - ``start`` at every corner, ``push`` on the mismatch samples.
   * - D4
     - A vg preset biased from tulip_bias waits for the bias to start and then for 80 fF to charge from
       5 uA, so it is complete only 60 to 85 ns after enable.
     - risks
     - The preset diode stack is fed from vdd33 through an rppd switched by en33, at the replica's current
       density.
     - ``start``, cold cases, which print the times along the start chain.
   * - D5
     - Ten times the current through the same pnp stack moves each Vbe by 60 to 74 mV, which takes vclamp
       to 1.34 to 1.37 V at ff_hot.
     - risks
     - The pnp count rises with the leg current, so the current density stays put.
     - ``bias`` (vclamp at every corner) and ``clamp``.
   * - D6
     - NMOS output cascodes biased from a stack of two diodes need Vth + 2 Vov, up to 1.35 V at ss_cold,
       while vg sits near 1.0 V at vctrl = 0.4 V at ff_hot.
     - margin
     - Wide-swing cascode bias, and a wider pull-down with any current increase.
     - ``loop`` at vctrl = 0.4 V, every corner.

Review of the power-up default
------------------------------

Inside the whole VCO the level shifter powered up enabled when vdd33 rose with vdd absent. Its fix adds a
vdd-absent detector: a long hv PMOS stack from vdd33 with its gates on vdd lifts a node ``absent``, which
holds en33 low through an hv NMOS, while an hv NMOS on vdd pulls ``absent`` down once vdd is up. A
reviewer who had no part in it got the specification and that plan while the first cut was being drawn,
built the shifter and a load from the plan's description in ngspice decks of its own, and worked vdd33
ramps from 10 ns to 10 ms, both supply orders, vdd parked between 0.3 and 1.08 V, loss of vdd, en toggling
with vdd33 low, a 50 MHz tone on vdd33 and the sf and fs corners. It found no fault that blocks or risks a
row. Its load was a model of the VCO, not the VCO's own netlist, and it did not work mismatch, a floating
vdd or the layout.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - P1
     - vdd parked between 0.4 and 0.8 V with en following it (a brown-out or a very slow rise): the
       shifter alone draws 2 to 68 uA from vdd33 (68 uA at ff, −20 C, 3.6 V, vdd 0.70 V rising), and at
       tt with vdd falling to 0.60 V en33 stays at 2.68 V.
     - margin
     - None. vdd is then below its range of 1.08 to 1.32 V, and on a normal vdd ramp the current lasts
       only while vdd crosses that window. A vdd-good gate on en would remove it.
     - Not covered by a bench.
   * - P2
     - The stack's current with vdd up peaks at ff and −20 C with vdd33 at 3.6 V and vdd at 1.08 V, not at
       ff_hot: 103 nA with four 50 um devices, over the 100 nA aimed at.
     - margin
     - The stack is 24 devices of 10 um (240 um), which draws 86.9 nA there (an operating point at
       those conditions, outside the limits' corners).
     - ``make powerup`` prints the current at the four corners.
   * - P3
     - The stack's 50 um devices are outside the kit's device range (10 um at most for an hv PMOS), so
       its generator cannot draw them.
     - margin
     - Every device is 10 um long.
     - The device list.

Review of the first circuit
---------------------------

A reading of the netlists and of the logs of a whole sign-off run of the first circuit (commit 8511817)
gave the findings below. Each is covered now by the bench, test or run in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - F1
     - The control search interpolated an unsettled staircase, so push ran at 1.205 GHz in place of
       1.5 GHz, jitter near 1.2 GHz and start's 1.0 GHz point near 0.75 GHz.
     - blocks
     - A second run settles at the estimate and steps up by 20 mV. Each bench prints the frequency of
       its figures and fails beyond 2 %.
     - ``push``, ``start``, ``jitter`` and ``step`` print their frequency at every corner and sample.
   * - F2
     - Pushing of 70 to 89 MHz/V: vring moved 14 to 17 mV per volt of vdd33 at 4 to 6 GHz/V.
     - blocks
     - Cascoded NMOS output mirrors and a 1 um PMOS pull-up (see D1 and D6).
     - ``push`` at every corner and on six samples.
   * - F3
     - vring rose only 100 to 270 ns after en, and cold starts took 216 to 244 ns.
     - blocks
     - vg and the compensation node are preset from vdd33 on enable, and the amplifier's input pair and
       compensation were resized (see D3 and D4).
     - ``start`` at every corner, with the times along the start chain.
   * - F4
     - The loop bench's handover case, start's state-2 release and jitter's noise run had no operating
       point at ss_cold.
     - risks
     - A failed operating point is taken again from the node voltages of the same circuit's operating
       points at 1.0 V, 1.3 V and its own level.
     - ``loop``, ``start`` and ``jitter`` at ss_cold.
   * - F5
     - The loop margins are taken at the DC balance point, where the ring draws crowbar current.
     - risks
     - A 10 mV vctrl step with the ring running at 1.0, 1.5 and 2.0 GHz, with overshoot, settling time
       and the margin of a two-pole loop with that overshoot.
     - ``step``, a row of the project's own configuration at ss_cold and ff_hot.
   * - F6
     - The bias start-up latch had a dead state (latch set, core off) that only en could clear.
     - blocks
     - A start-up without memory (see the bias notes in the design failures).
     - ``bias`` case from a forced dead state (t_dead_ns); ``make dip``, vdd33 at 1.5 V for 1 us with en
       high.
   * - F7
     - vclamp overshot to about 1.35 V after enable in the whole VCO, from the charge that the comparator
       gates couple into its 300 kOhm node.
     - risks
     - A source follower drives the comparators' vclamp gates (see D2), and the fast comparator's well
       sits on vdd33.
     - ``clamp`` prints the peaks of vring and vclamp in every case; ``bias`` prints vclamp's settling.
   * - F8
     - The clamp bench had lost its enable case with vctrl at the rail and the ring stalled.
     - risks
     - The case is back (rail_enable_stalled).
     - ``clamp`` at every corner and sample.
   * - F9
     - Clamp with mismatch was not run where vclamp is highest (ff_hot).
     - risks
     - A row of the project's own configuration with six fixed-seed samples at ff_hot. The extracted
       core reaches 3.29 GHz at 1.3 V at ss_cold, so the top of the band leaves room.
     - ``clamp``, row clamp_mismatch_ff_hot.
   * - F10
     - The frequency extractor counted a dying oscillation, or one whose swing is a small part of the
       supply, as running.
     - risks
     - A window whose swing falls by more than 15 % across it, or whose smallest cycle swings less than
       half the supply given, is reported as stopped.
     - ``tests/test_waveform.py``: a decaying tone, a small-swing tone and a full-swing tone.
   * - F11
     - The loop bench wrote its own copy of the top level, so a change to ``spice/tulip_vco.spice`` would
       not reach the loop margins.
     - margin
     - The broken top is built from ``spice/tulip_vco.spice`` itself, with the pin to break named by
       instance and pin.
     - ``loop``, which gave the same 72.1 degrees at tt as its copy did on the first circuit.
   * - F12
     - At ff_hot the model stopped at vctrl 0.5 V, where the VCO ran at 0.28 GHz.
     - blocks
     - Longer bottom windows, and a ring ramp past its stop. The VCO's slower tail stays unmodelled.
     - ``model``; listed in ``signoff/pending``.

Review of the PLL logic
-----------------------

The PLL's logic (a transistor divide-by-2 prescaler, a synthesised LFSR divider and a phase-frequency
detector) was reviewed after its first cut was built, from the specification and the logic's plan alone
(``doc/logic.rst`` as it stood at commit fdd2ea5). The reviewer worked the divider's sequences through a cycle
model of its own, and the timing budgets from the plan's figures. It ran no ngspice, Icarus or OpenROAD, and
did not work the acquisition overshoot (there is no charge pump or filter yet), the synchroniser MTBF, the
prescaler at low frequency, or the ranges at tt and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - L1
     - The divider's setup slack of 0.106 ns at the slow corner lets it count up to a VCO of 2.24 GHz,
       while the VCO reaches 3.3 to 3.4 GHz at ss_cold and ss_hot. At ratio 10 with the loop filter
       starting at 1.3 V, the LFSR's feedback misses setup by about 0.3 ns, and in the reviewer's cycle
       model the register then never reaches its terminal state, so ``up`` stays high and holds the VCO
       at its clamp.
     - blocks
     - Open. Every synthesised register must count correctly up to the VCO's top at every corner, for
       example behind a second transistor divide-by-2, and the closed-loop bench must fail when the
       prescaled period falls below the timed limit.
     - Not covered yet; listed in ``signoff/pending`` (pll_logic).
   * - L2
     - The detector's clear is immediate in the RTL that d_cosim runs, while the routed block gives both
       outputs about 0.55 ns at the slow corner. Near lock the RTL loop shows a 20 ps ``up`` pulse and no
       ``down``, which hides the overlap and the charge pump's mismatch.
     - risks
     - Open. The closed-loop bench showed the dead zone this leaves: the loop rested 22 to 26 ps off at
       ratio 5. A delay on the clear in the RTL for simulation alone stopped d_cosim with a time reversal
       in Icarus, so the delay must be a chain of cells in the design, with a minimum-delay constraint
       and a reported minimum pulse.
     - ``logic`` (lock taken at 50 ps until then); listed in ``signoff/pending`` (pll_logic).
   * - L3
     - ``ratio`` is synchronised bit by bit, so a change such as 7 to 8 can be sampled for one reference
       cycle as 0 or 15, and one divided period then lasts up to 15 prescaled cycles.
     - margin
     - Open. A new ratio is taken only when two successive samples agree, and ratios outside 5 to 10 map
       to the nearest end.
     - Not covered yet; listed in ``signoff/pending`` (pll_logic).
   * - L4
     - No bench changes ``ratio`` while running, runs the logic above 2.0 GHz, or releases reset with the
       prescaled clock stopped, and the reset test runs the RTL only.
     - risks
     - Partly. The closed-loop bench changes ``ratio`` while running (5 to 10, 10 to 5, 7 to 8). The
       reviewer also took the planted logic fault for a hand run only; it is a ``[[fault]]`` entry
       (tests/faults/divider_reset.patch, failing logic_reset) that every whole run applies, and a second
       one (tests/faults/divider_ratio.patch) fails logic_bench.
     - ``reset``, ``logic`` and the fault entries; the over-range run and the reset with the clock
       stopped are listed in ``signoff/pending`` (pll_logic).

Review of the PLL around the VCO
--------------------------------

The plan for the charge pump, the loop filter and the checks of the closed loop was reviewed after the
first cuts were built, by a reviewer who had only the specification and the plan. The reviewer worked the
loop's margins with the regulator's pole and tail and the detector's sampling delay, a time-domain model
of the loop of its own, the divider's LFSR states, a level shifter of its own sizing in the kit, and the
CPU time of a stand-in ring. Its ss and ff tuning curves were shaped to the plan's text, so its figures at
those corners are indicative.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - P1
     - The PLL is run as transistors only at tt and outside CI, the pump bench only prints, and the
       pump's dump follower has no stability check. A PLL of the whole VCO as transistors costs about
       0.3 to 2 hours a corner.
     - blocks
     - Partly. The pump's mismatch (at the corners and on six samples), leakage, loop margin and dump
       follower's step are rows of the project's own. The PLL with every block as transistors stays a
       make target (``make pll``), because the specification asks for it over a few hundred reference
       cycles, which costs far more than CI has.
     - ``pump`` (rows pump_mismatch, pump_mismatch_samples, pump_leakage, pump_loop_margin,
       pump_follower_margin), ``make pll`` in ``doc/runs.rst``.
   * - P2
     - The filter was sized for 3 to 5 GHz/V, while the band's control gain is 5.2 to 7.6 GHz/V over the
       corners. With the regulator's pole and tail and the detector's delay, the first filter (3.2 kOhm,
       48 pF, 3.75 pF at 30 uA) leaves 24 degrees at tt with N = 10 and 12 degrees at worst.
     - risks
     - Fixed. The pump runs at about 20 uA and the filter is 2.0 kOhm, 90 pF and 3 pF, sized on a grid
       for the worst case over the pump's current at the corners, 5.2 and 7.6 GHz/V and N 10 and 20.
     - ``pump`` prints the margin from the simulated filter at each corner (row pump_loop_margin, 45
       degrees at least): 47.1 to 52.6 degrees in the clean-clone CI run of commit 36df366.
   * - P3
     - The closed-loop bench's lock limits (350 cycles from reset, 150 after a change) had no margin:
       the reviewer's model locked 5 to 10 in 148 cycles and from cold at ss in 401.
     - risks
     - Fixed. The limits are 650 and 300 cycles for the slower filter, and the bench prints each lock's
       count against them. The clean-clone CI run of commit 36df366 locked from cold in 419 to 497
       cycles and after a change in 65 to 149.
     - ``logic``.
   * - P4
     - The ratio crosses into the reference domain bit by bit and its start state into the prescaled
       domain bit by bit, so old and new bits can mix, and 14 of the LFSR's 15 end states let some pair of
       start states mix to the stuck all-zero state.
     - risks
     - Open (as L3). The end detect ignores the top bit, so the all-zero state reloads at the next clock
       in this design, which the reviewer did not know; a single synchronised load request is still the
       better fix.
     - Listed in ``signoff/pending`` (pll_logic).
   * - P5
     - Nothing stops the VCO running faster than the divider counts (2.24 GHz at the slow corner), for
       example after a re-enable with vctrl high, since the filter floats while en is low.
     - risks
     - Open (as L1).
     - Listed in ``signoff/pending`` (pll_logic).
   * - P6
     - Only the up path needs a level shifter in a simple pump, and a slow shifter loses pulse width on
       one side, which becomes a static phase offset.
     - risks
     - Partly. The steering pump shifts both paths through the same circuit, so their delays match.
       Its latch does not flip within a 150 ps pulse, and a simultaneous 150 ps pair at out = 0.5 V nets
       1.0 to 1.9 fC against an aim of 0.5 fC.
     - ``pump`` prints the lone and paired charges at 0.5, 0.85 and 1.2 V; the miss is listed in
       ``signoff/pending`` (pll_analog).
   * - P7
     - Measured from the VCO edge, the phase error of a transistor loop includes the prescaler's delay,
       and the RTL's immediate clear gives pulses as short as the phase error, which a smooth pump does
       not pass, so the loop wanders in a dead zone near 20 ps.
     - risks
     - Partly. ``make pll`` takes the phase from the prescaled edge that sets the down flop and prints
       the mean offset apart from the spread. The dead zone stays until the clear has a delay (L2), so
       the closed-loop bench takes lock at 50 ps.
     - ``logic``, ``make pll``; listed in ``signoff/pending`` (pll_logic).
   * - P8
     - The stand-ins of the closed-loop bench (a current source for the pump, a behavioural divide-by-2,
       a model with one regulator pole) hide the pump's charge errors, the prescaler's input limit and
       the regulator's slow tail.
     - risks
     - Kept for CPU time, and said in ``doc/logic.rst``. The run with every block as transistors is
       ``make pll``. The model's regulator tail is part of the open work on the model.
     - ``make pll``; listed in ``signoff/pending`` (pll_logic, model).
   * - P9
     - Ratios 6 and 9 are never set in the closed-loop bench, so a typo in their start states would pass.
     - margin
     - Already covered. ``tests/divider_tb.sv`` runs the divider at all 16 ratios in Icarus and checks
       each period.
     - ``make test`` (tests/test_logic.py).
