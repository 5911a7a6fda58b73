Design failures
===============

Each note gives what failed, why, and what was changed. Figures come from block decks run while the
cells were designed, at the corner named; they are not part of the sign-off.

Clock duty cycle off centre with the shaper on V−
-------------------------------------------------
With the shaper on inverter 2's output (V−), clk's duty cycle was 53 to 54 % at tt over 1.0 to 2.2 GHz
(core, shaper and buffer with vring from an ideal source). V− spends about 55 % of each period below its
own mean, and the self-biased inverter slices at the mean, so the error reaches clk unchanged. V+ is
nearly the mirror image (53 % above its mean), so the shaper now taps V+. The same deck then gave 48.5 to
50.2 %. The replica's wire loads moved with the tap.

Bias settling too slow in its first cut
---------------------------------------
The first bias core settled with a 25 ns time constant, which put vclamp's start at 91 ns at ss_hot. Long hv
devices on the mirror gate line and a core loop gain near 1 were the cause. Short devices, a self-cascoded
PMOS mirror and an NMOS pair near weak inversion bring the time constant to 8 to 9 ns.

vclamp moving with vdd33
------------------------
With short devices, vclamp moved by up to ±5 % across corners. The drains of the NMOS pair differed and
tracked vdd33, which put 2 to 5 mV of offset on a 55 mV ΔVBE. Cascodes whose gate sits a resistor drop
above vn now hold both drains equal, and vclamp stays within ±1.1 % over the four corners.

Bias start-up releasing too early
---------------------------------
The first start-up sensed a copy of the mirror current, so its own kick current tripped it. At ss_cold the
start took 45 to 78 ns, or overshot to 2 V when the kick was made stronger. The start-up now senses vn
through a follower and latches, and the kick is split between raising vn and pulling vp. Biasing the NMOS
cascodes from the clamp branch was also tried and dropped, because it created a second state in which the
block never started.

Slow bias restart after a short disable
---------------------------------------
After 100 ns disabled, the bias took 64 ns to restart at ss_cold, because the emitter nodes kept their
charge. en33b pull-downs on the three emitter nodes bring the restart to 4 to 6 ns.

Clamp beside the amplifier with no integral action
--------------------------------------------------
A plain proportional clamp comparator on vg forced a choice between a static window of 40 to 100 mV
above vclamp and a clamp loop that rang with the ring running. The clamp now integrates vring − vclamp on
a 0.73 pF capacitor, so its static level sits at vclamp (1.2195 to 1.2198 V for vctrl from 1.3 to 3.3 V
at tt, error-amplifier block deck).

Clamp integrator wind-up
------------------------
The integrator started an enable charged to 1.5 V and left idle slowly. It is now reset when disabled,
and a pre-bias device holds it just below the pull-down onset while idle. That device kept feeding the
reset integrator for microseconds after disable, so its bias node is pulled to vss when disabled too.

A hidden clamp mode seen only with the loop broken at vg
--------------------------------------------------------
Broken at its vring sense input, the clamp loop showed 73 degrees, but a poorly damped 150 MHz mode
(peaking of 2.6 times, about 33 degrees) appeared when the loop was broken at vg, where both paths are
inside. Every compensation choice is now judged with the break at vg, by gain margin and by ringing in a
transient. The loop bench measures the handover at vg for the same reason.

Clamp overshoot with vctrl at the rail
--------------------------------------
With the integrator alone, driving vctrl to 3.3 V overshot vring to 1.33 to 1.35 V, because the
integrator is slow against the 11 MHz pole of vring when the ring is stalled. A fast comparator with a
7.5 uA tail now adds a proportional pull-down from a pre-biased node, which brings the peak to 1.25 to
1.27 V across the four corners (block deck with a modelled core).

Pushing and enable time of the first amplifier
----------------------------------------------
The first whole-VCO runs at tt miss two binding rows: static pushing and the start time. Both come from the
error amplifier. Its DC gain is about 35 dB, so vrep − vctrl moves with the operating point, and its
output mirror moves vg with vdd33, which leaves vring 13 to 30 mV/V sensitive to the rail against a budget
of 4.5 mV/V. Its output slews at about 17 mV/ns (40 uA into the 2.4 pF compensation capacitor), and the
pbias branch charges 0.2 pF of gate load from 2.5 uA, so vring takes 180 to 230 ns after en to settle.
The compensation's pole-zero pair near 5 MHz also leaves a settling tail of 30 to 60 ns after every step.

Attempt 1, in a block deck around the whole VCO at tt (not yet in the cell): cascodes on the output mirrors,
a slew boost that switches on only when more than 75 % of the tail is on the vrep side, and a 10 uA pbias
branch. DC gain rose to 52 to 54 dB and the rail sensitivity fell below 1 mV/V, but vring still took 142 ns
to settle after en33, the worst phase margin at tt fell to 51 degrees, and the PMOS cascode costs 0.4 V of
vg headroom, which ss_cold cannot spare. A 1.6 pF variant settled in 67 ns but overshot by 170 mV and
left 49.8 degrees at the handover. Neither was adopted. The second circuit below presets vg and the
compensation node instead, and keeps the output swing.

The same runs showed vclamp from ``tulip_bias`` rising to about 1.35 V near 70 ns after enable and taking
over 150 ns to return to 1.22 V, which lengthens the start whenever vctrl is above the clamp level.

Bias dead after a failed operating point at ss_cold
---------------------------------------------------
In the first whole run every bench at ss_cold found the VCO off: vring at 18 mV and no current from vdd33.
With the ring nodes forced by ``.ic``, the operating point failed (a singular matrix at the clamp
reference, whose bipolars carry almost nothing at −20 C), ngspice fell back to a transient operating
point, and that left the bias start-up latch set while the bias core carried no current. The latch then
never kicked the core again. Two changes: a 1 TOhm shunt from every node to ground (``rshunt``) in the
sign-off options lets the operating point converge, and any bench run whose log shows a transient
operating point now fails instead of measuring a dead circuit. The staircases no longer force the ring
nodes, because the ring starts from its operating point by itself.

The latch itself was a weakness: if the bias core ever collapsed while en stayed high, the start-up did
not return. Replacing the latch by a weak bleed on the sense node was tried in the bias block deck and
failed, because the follower alone did not lift the sense node past the inverter's trip point, so the
kick stayed on and vclamp rose to 1.37 V at ss_hot and 1.51 V at ff_hot. The start-up has since been
replaced by one without memory (see below).

Clamp bench stall that loaded vring
-----------------------------------
The first clamp bench stalled the ring by tying V+ to ground. Inverter 1 then drove its PMOS current from
vring into that source, so the stalled cases measured a heavily loaded ring supply (vring fell to 1.03 V,
and to 50 mV from the operating point with vctrl at the rail) instead of the light load that makes the
clamp work hardest. V+ now follows vring through a unity-gain source, so inverter 1's PMOS has no
drain-source voltage and the follower carries only the sink and leakage.

Figures taken away from their stated frequency
----------------------------------------------
push, jitter and start found their control voltage by interpolating a staircase that walked down from
1.3 V with 20 ns a level. vring cannot follow that: it falls only as fast as the ring and the 80 uA sink
empty the decap, and the clamp integrator, wound up at 1.3 V, lets go slowly. At tt the staircase read
1.35 GHz at vctrl 0.8 V while the settled ring ran at 1.0 GHz there, so pushing and power were taken at
1.21 GHz, not 1.5 GHz. The search now refines its estimate in a second run that starts from the operating
point at the estimate, settles for 100 ns and steps up by 20 mV for the local gain. Every bench that names
a frequency prints the frequency at which it took its figure and fails beyond 2 % of it. The fine staircase
of tune walks up from its own operating point for the same reason, and vring − vctrl there holds at
+8 mV from step to step at tt, where the walk down had drifted from +13 to +56 mV.

Ring resting at its balance point at ss_cold
--------------------------------------------
Started from its operating point at vctrl = 0.725 V at ss_cold, the ring sat at its DC balance point for
the whole 100 ns of a refining run and the bench read it as stopped. Holding a running state with ``.ic``
made the operating point fail at the next level. Runs that start from their own operating point below the
clamp level now get a 0.5 ns, 50 uA current pulse into V+ from the testbench, after which the ring runs.
The cold start from en is not affected, because en moves vring from 0 V. The jitter bench's edge-rate
run missed its kick at first and stopped the whole CI run's jitter figure at ss_cold (1.37 GHz read
against 1.5 GHz); with the kick it reads 1.497 GHz there. push's run missed the kick as well, which showed
only with the schematic core at ss_cold ("the ring is stopped at vdd33 = 3.00 V"); with the kick it gives
4.82 MHz/V there.

``make rest`` then started the ring from its exact operating point at the 1.0 GHz point of every corner,
with no kick. The balance point is unstable there at every corner, and the ring grows out of the solver's
rounding (under 1 nV) to half of vring in 48.8 ns at tt, 31.3 ns at ss_hot and 15.0 ns at ff_hot. At
ss_cold it grows by about one e-fold in 11 ns and takes 237 ns, so the 150 ns refining runs read it as
stopped. Thermal noise of a few hundred microvolts on the ring nodes would start it in about 75 ns. At
0.725 V, below the band at ss_cold, a disturbance of 40 uV decays by 400 times in 10 ns, so there the ring
does not start from rest by itself and only the kick starts it. Inside the band it does.

Operating points at ss_cold
---------------------------
The loop bench's handover case, start's state-2 release and jitter's noise run had no operating point at
ss_cold, where the bipolars of the clamp reference carry almost nothing. A run whose operating point
fails now takes it again from the node voltages (``.nodeset``) of its neighbours' operating points,
first with vctrl at 1.3 V and then at its own level without forced nodes. The circuit is the same in
every step. With this, the loop bench at ss_cold gives 76.3 degrees (commit 320c493,
``signoff sim signoff/tulip_ring.toml loop --corner ss_cold``).

Regulator pushing and enable, second circuit
--------------------------------------------
The amplifier now has hv NMOS cascodes on both NMOS output mirrors (wide-swing bias), a PMOS pull-up of
1 um length without a cascode, a 16 um input pair, 0.9 pF with 10 kOhm of compensation and a vg preset fed
from vdd33. Attempts on the way, in whole-VCO benches with the schematic core:

- 1.2 pF with 13 kOhm left a settling tail of about 27 ns after each large vctrl jump, so the step
  bench at ss_cold read 4.5 GHz/V in place of about 6 and its second pass over-corrected to +4 %. The
  residual 80 ns after a 75 mV jump was 1.6 mV with 1.2 pF and 13 kOhm and 0.3 mV with 0.9 pF and 10 kOhm.
- 0.6 pF with 13 kOhm gave 48.6 degrees at ff_hot and vctrl = 0.4 V, and 2 kOhm gave 44.9 degrees,
  because the vrep pole sits near 12 MHz at low replica current and needs the zero.
- A preset stack of one-finger diodes at about 35 uA lifted the compensation node too far at ff_hot,
  where its follower then fed 0.55 uA into it at vctrl = 0.4 V and vring moved 17 mV per volt of vdd33.
  Two-finger diodes at about 20 uA bring that to 2.4 mV/V.
- With the comparator wells on their tails, the faster enable lifted the tails by about 2 V and coupled
  enough charge into the 300 kOhm vclamp node to clamp at 1.42 V at ss_cold. The fast pair's well is on
  vdd33. With the integrating pair's well on vdd33 as well, the operating point at vctrl = 1.3 V failed at
  ss_cold, so that pair keeps its well on its tail.

The clamp integrator still discharges through its 1.25 uA mirror after the clamp lets go, so vring sits
up to 40 mV low for about 100 ns after vctrl leaves 1.3 V at ss_cold.

Clamp margin with a stiff vclamp
--------------------------------
With the buffered vclamp in place, the loop bench fell to 40.3 degrees for the clamp at the rail and
41.7 degrees for both loops at vctrl = 1.3 V at ss_cold (43 to 46 degrees at tt and ff_hot). The old
vclamp node, at 300 kOhm, had followed vring through the comparators' gate capacitance and so cut the
clamp path's gain at high frequency. The fast comparator's output mirror went from 12 to 4 times, which
brings every loop point to 59.9 degrees or more at the four corners.

Bias start-up without memory
----------------------------
The kick is now the NOR of en33b and a sense node, which a copy of the core's PMOS current lifts against a
long NMOS load whose gate is on vdd33. A pnp in the load's source evens the release point over corners
(33 to 54 % of the settled current, against a 2.3 to 1 spread without it). Attempts in the bias block deck:

- With the old kick, a node charged while disabled dumped into vn at enable and the sense node, slowed
  by 180 fF of load, let the core current reach three times its value: vclamp peaked at 2.05 V at tt.
- Kick devices driven by vdd33 minus vn were either slow (56 to 60 ns at ss_cold) or overshot by 32 mV at
  ff_hot, because their drive varies 25 times between the two corners. The sizes in between give 45 ns at
  ss_cold and less than 2 mV of overshoot.
- A PMOS current source lifting vn pulled it to −0.4 V through its gate coupling at ss_cold, and the core
  then regenerated late and overshot five times.

vclamp buffer
-------------
The comparators' vclamp gates are driven by an hv source follower whose Vgs is cancelled by a matched
diode in the reference leg. With one 11 uA sink unit, vclamp sat up to 27 mV high while the comparator
tails settled. Two units hold it within 2 mV. A follower pair at L = 2 or 3 um moved the offset at tt to
−12 and −16 mV, so it stays at 1 um and was doubled in width for matching instead. vclamp now tracks vdd33
by 27 mV/V at tt (19 mV/V before), mostly from the unchanged reference leg, and spreads ±1.6 % over the
corners.

Layout of tulip_core
--------------------
- The whole ring and replica wells came out as thick oxide and gave about 150 DRC errors. The ntap under
  the rail overlapped the poly end of a PMOS by 0.01 um, Magic read poly over nSD as a varactor and marked
  its well. The rails and ntaps moved 2.4 um above the PMOS gate pads.
- pSD of the vss tie rail sat 0.27 um from a gate (0.30 um needed), and the drain vias of two replica load
  devices left Metal2 islands under the minimum area. The rail moved, and the loads join on Metal1.
- The vg and vcas gate bars ran 0.21 um from the dummies' contacts over more than 1 um (0.22 um needed).
  The vias now sit at the main fingers' ends.
- In the first cut the vo, vp and vm tracks were 0.3 um apart, and each node inverts its neighbour, so
  their 7.8 fF of coupling counted twice: the core reached 3.60 GHz at tt. Alternating the replica tracks
  with the ring tracks brought the coupling to 2.9 fF and the core to 4.17 GHz.

Clamp level at enable with the weaker fast path
-----------------------------------------------
With the fast path at 4x, the whole sign-off run on commit 118cb71 read vring_max_v = 1.357 V at ff_hot,
1.324 V at ss_hot and 1.303 V at tt, all in the case that enables with vctrl at the rail and the ring
stalled. Probing that case at ff_hot showed no overshoot but a plateau: the fast path alone held vring
about 90 mV above vclamp from 48 ns to beyond 140 ns, because the integrator started from its reset level
and the catchers that hold it near the pull-down's onset came up from 0.6 uA into their gate load in
about 170 ns. A fast path at 6x and 8x gave 1.332 and 1.319 V at ff_hot, and at 8x the loop margin fell
to 47.7 degrees at ss_cold. A 300 kOhm rhigh in front of the fast comparator's vclamp gate with the fast
path back at 12x gave 1.292 V but only 52.7 degrees at ss_cold. The catchers now run at 2.5 uA and the
integrator capacitor is 0.36 pF, which gives 1.277 V at ff_hot, 1.252 V at ss_hot and 1.242 V at tt in that
case, with every loop point at 60.5 degrees or more at ss_cold, tt and ff_hot (clamp and loop benches,
scratch copies of commit 118cb71 with only that case kept).

Level shifter powering up enabled
---------------------------------
With vdd held at 0 V while vdd33 ramped to 3.6 V, the level shifter alone stayed disabled, but inside the
whole VCO en33 rose to 3.46 to 3.50 V (tt and ff_hot with a 1 us ramp, tt and ss_hot with 100 us) and vdd33
drew 102 to 117 uA. The PMOS disable switches on en33 have their sources on vdd33 and are on while en33 is
low, so their whole gate capacitance lifts en33 with the rail. The NMOS switches on en33b hold that node
down in the same way. Together they outweigh the gate-capacitor divider and the long pull-down that set the
latch's power-up state.

The fix is a vdd-absent detector in the vdd33 domain. A stack of long hv PMOS with their gates on vdd pulls
a node ``absent`` up while vdd is missing, and an hv NMOS on ``absent`` holds en33 at ground with a DC path,
so the state holds for any ramp rate. An hv NMOS on vdd pulls ``absent`` down once vdd is up, and the stack
then draws 24 to 48 nA from vdd33 at the four corners. The first attempt had the stack alone, and en33
still peaked at 538 mV at tt and 570 mV at ff_hot on the 1 us ramp, because the stack's own channel
capacitance held ``absent`` near 0.18 V until the end of the ramp. A 150 fF MIM capacitor from vdd33 to
``absent`` now lifts it on fast ramps, and en33 peaks at 168 mV at worst (ss_cold, 1 us). Enable and
disable inside the whole VCO are at most 34 ps slower.

Clamp level spread over mismatch
--------------------------------
The first whole run with six mismatch samples at ff_hot read 1.355 and 1.346 V in the enable case with
vctrl at the rail and the ring stalled, over the 1.32 V limit. vclamp itself carried the error: its
sigma over 30 seeds at ff_hot was 55 mV (operating points of the bias block with its load). Zeroing the
deviations of one group of devices at a time showed where it came from. The offset of the core pair
XM6/XM8 adds to the 55 mV delta-VBE and reaches vclamp 6.6 times over, which gave +31 to +48 mV in the
worst samples. The core mirror's bottom devices (1u/0.5u) gave up to 54 mV, the copy into the clamp leg
up to 17 mV, and the follower pair at most 6 mV. The clamp comparators in the amplifier add only 3 to
11 mV to the gap between vclamp and the peak of vring.

Attempt 1, kept: the core pair at 8u/2u and the mirror's bottom devices (and their copies) at 2u/1u. The
sigma fell to 28.6 mV, and the sink and amplifier currents were trimmed back to their old values. Larger
devices were tried and dropped because the bias start-up slowed (12u/3u gave 179 to 188 ns at ss_cold,
10u/2.5u gave up to 139 ns from the dead state).

Attempt 2, dropped: XR4 built from four units in series and parallel. The sigma stayed at 28.5 mV and
vclamp rose by 7 to 9 mV.

Attempt 3, dropped: an emitter ratio of 24 with a longer XR4. The sigma fell to 21.5 mV, but the core
overshot at enable and vclamp peaked 29 to 33 mV high just as vring peaked, so the clamp case rose to
1.285 V at ff_hot nominal and 1.315 V in its worst sample.

A shorter PTAT leg (vclamp 10 mV lower) met 1.30 V in every sample, but put vclamp at 1.194 V at ss_cold,
below the loop bench's 1.20 V point, where the regulator loop then has no crossover. The leg is at
29.0 um, which keeps vclamp at 1.203 V at ss_cold.

Power read from the mean of the samples
---------------------------------------
Up to commit acebb38 the benches took vring, vrep and the supply currents as the plain mean of the samples
in a window. ngspice steps densely at every edge, where the vdd current peaks, so that mean weighed the
edges far beyond their share of the time: at 1.5 GHz at tt the vdd current read 8.5 % high, and the
power 2.205 mW where the time-weighted mean gives 2.173 mW (the push bench at tt on commit acebb38 and on
the next commit). A change of reltol moved the reading by 0.9 %, which is how it showed. Every bench now
averages over time (``waveform.time_average``). In the same run vring moved by 16 uV.

Logic fault read as a failed run
--------------------------------
The clean-clone CI run of commit 999dc4d failed in its faults check. The reset bench exited 1 whenever an
output was unknown, so with the divider-reset fault applied signoff saw a run that gave no value, not a
row that went from pass to fail. The bench now prints the count and exits 0, and the row logic_reset (at
most 0) gives the verdict. The run of commit bd0e4ad caught all three faults of the VCO's configuration.

Device order after the schematic redraw
---------------------------------------
The first redraws of the shaper, buffer, level shifter and core netlisted the same devices in another
order. ngspice draws each device's mismatch in netlist order, so every mismatch sample would have changed
without any change of circuit. The devices were put back in their old order, and the netlist test now
fails a netlist whose device order differs from the stored one.

Charge pump that lost short pulses
----------------------------------
The first pump switched NMOS current sources at their feet and mirrored the up current through a PMOS
diode on vdd33. A simultaneous 150 ps up and down pair then left −2.9 to −5.1 fC in the filter (the pump
bench on commit df9a5b3), about a whole pulse, because the mirror's gate has to swing about 1 V before any
up current flows and the down cascode's source drifts to ``out`` while it is off. In a loop that is a dead
zone and a static phase offset near 150 ps. The pump now steers two sources that stay on between ``out``
and a dump node held at ``out`` (``doc/pll_analog.rst``). Its latch still does not flip within 150 ps, so a
pair at 0.5 V leaves 1.3 to 1.9 fC, which is open.

Loop filter sized for the wrong control gain
--------------------------------------------
The first filter (3.2 kOhm, 48 pF, 3.75 pF at 30 uA) was sized for a control gain of 3 to 5 GHz/V and the
loop gain alone. The band's gain is 5.2 to 7.6 GHz/V over the corners, and the regulator's pole and slow
tail and the detector's sampling delay take another 20 to 30 degrees near 5 MHz, so the review of the PLL
(P2) found 24 degrees at tt with N = 10 and 12 degrees at the worst corner. The pump now runs at about
20 uA with 2.0 kOhm, 90 pF and 3 pF, and the pump bench computes the margin with the regulator and the
delay in, which gave 47 to 52 degrees at the worst ratio and gain of each corner.

Lock never found with the phase near zero
-----------------------------------------
The logic bench counted VCO edges between successive reference edges. Once the loop was locked, a VCO edge
sat within a few ps of each reference edge, on either side in turn, so the counts ran 9, 11, 9 for a
ratio of 5 and the bench reported no lock for a loop that had settled (the first run with the 90 pF
filter). Each count now starts half a VCO period before its reference edge, and a test holds a locked
run whose phase changes sign.

Detector dead zone in the closed-loop bench
-------------------------------------------
The RTL clears both detector flops in zero time, so near lock the leading output gives a pulse as wide as
the phase error, and the 30 ps edge of the output bridge does not pass one under about 25 ps. The loop
then rested 22 to 26 ps off for 2.5 us at ratio 5 and never met a 20 ps lock window (finding L2). A delay on
the clear in the RTL (``assign #`` under a define) was tried for the bench, and d_cosim stopped with a time
reversal in Icarus, because the delayed event lay ahead of ngspice's time when ngspice stepped back. The
bench takes lock at 50 ps until the clear has a delay of its own in the design, which stays open.

Charge pump matching over mismatch
----------------------------------
At the corners the pump's up and down currents matched within 0.3 to 1.2 %, but thirty fixed-seed samples
at tt gave 2.8 % mean and 2.5 % sigma, and one sample reached 11.3 % (commit 1104e7b). The mirrors that set
the two currents were small (8 um by 2 um PMOS, 8 um by 1 um NMOS references) for what a current match
asks. Their area went up four times, with the length doubled, and mean plus three sigma fell from 10.2 % to
4.7 % (commit 2c74350). The same samples showed that the pump bench's pulse runs lose their operating
point in four samples of thirty, which is open.

A d_cosim program that did not load
-----------------------------------
The first run of ``make pll`` with the resized pump ran for 47 minutes with no logic at all. ngspice
lowercases the deck, the path in d_cosim's arguments too, and the run folder's name had a capital V, so
Icarus could not open its program, and d_cosim only warned and held its outputs low. The folder name is now
lowercase, and ``spice.run`` fails a run whose log says that the program did not load or that d_cosim's
vectors do not match.

Model stopped where the VCO still ran
-------------------------------------
At ff_hot the model had no clock at vctrl 0.5 V, where the whole VCO runs at 0.284 GHz, and the model
bench did not see it. The ring alone was ramped down only to 0.5 V, where it still ran at 0.37 GHz, so
ring_stop fell back to the supply of the ramp's last cycle (0.51 V). The reference read each level over
10 ns, and the levels below ring_stop over 30 ns, so any clock under about 0.3 GHz read as stopped. With
the bottom levels read over 40 ns of a 100 ns run, the bench gave 100 % at ff_hot (commit e9956df). The
ramp now runs to 0.2 V, below the ring's last cycle at every corner, and ring_stop moved to 0.481 V at
ff_hot, where the model is 1.6 % off at 0.5 V (commit a443747).

The longer windows then showed that the whole VCO, once running, has no stop at the bottom of the control
range. Its ring relaxes (V− charges slowly, then snaps), and the frequency falls smoothly to a few MHz:
0.093 GHz at tt with vctrl 0.6 V, and in runs of single levels outside the bench (commit e9956df, up to
400 ns from the operating point), 0.026 GHz at 0.5 V and about 6 MHz at 0.4 V. These levels were read
after the bench's kick. Without it the VCO stayed at its balance point at tt with 0.5 and 0.6 V and at
ss_hot with 0.6 V (commit 5c61303), but a slow walk down with the ring running reached 0.6 V at tt and
ss_hot still running. Below about 0.09 GHz no affordable window reads it, so a level that makes too few
cycles counts as stopped only when its ring node is at rest, and otherwise as a 100 % error. Three floors
were tried for ring_stop on the four corners. At 0.25 GHz the model stays within 0.5 % of the ring alone
wherever it runs and is stopped at tt with vctrl 0.6 V. At 0.08 GHz it is 7.1 % high there, and the fit's
residual grows to 3.7 % at ff_hot. At 0.05 GHz, with the ramp slowed to 0.5 mV/ns, residuals reach 8.3 %
and the band's errors 4.1 %. A fifth-order polynomial of vring with a hard stop can't follow a frequency
that falls thirtyfold over 0.2 V, so the 0.25 GHz floor stays and model_agreement is missed at every
corner.
