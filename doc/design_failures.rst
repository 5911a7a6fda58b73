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

Pushing and enable time of the regulator (open)
-----------------------------------------------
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
left 49.8 degrees at the handover. Neither is adopted, and both rows stay in ``signoff/pending``.
The next attempt should feed the boost into vg through a small resistor or preset the compensation
node, and keep the output swing.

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

The latch itself is a weakness that remains: if the bias core ever collapses while en stays high, the
start-up will not return. Replacing the latch by a weak bleed on the sense node was tried in the bias
block deck and failed, because the follower alone does not lift the sense node past the inverter's trip
point, so the kick stayed on and vclamp rose to 1.37 V at ss_hot and 1.51 V at ff_hot. The latch is kept
and the case is on the pending list.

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
The cold start from en is not affected, because en moves vring from 0 V. The balance point is not a
state that the states bench covers below 0.8 V, so the ring's own start from rest at the bottom of the
range at ss_cold is listed in ``signoff/pending``.

Operating points at ss_cold
---------------------------
The loop bench's handover case, start's state-2 release and jitter's noise run had no operating point at
ss_cold, where the bipolars of the clamp reference carry almost nothing. A run whose operating point
fails now takes it again from the node voltages (``.nodeset``) of its neighbours' operating points,
first with vctrl at 1.3 V and then at its own level without forced nodes. The circuit is the same in
every step. With this, the loop bench at ss_cold gives 76.3 degrees (commit 320c493,
``signoff sim signoff/tulip_ring.toml loop --corner ss_cold``).
