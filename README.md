# Tulip-ring

Tulip-ring is a supply-tuned three-stage ring VCO on IHP SG13G2 for the clock-multiplying PLL of an
optical-link transceiver. It tunes 1.0 to 2.0 GHz at every corner. The loop filter drives the gate of one
thick-oxide PMOS and nothing else, and the 3.3 V rail reaches the ring only through an NMOS source follower
whose gate is set by a replica loop.

The ring is the MOS differential-amplifier VCO (differential amplifier with a PMOS mirror load, then two
inverters, the second feeding the amplifier's inverting input; Section 2 and Table 1 of the paper on a MOS
differential amplifier with active load). Its own supply, vring, is the tuning variable. An sg13_hv error
amplifier compares vctrl with vrep, the output of a 1/8 replica follower loaded by 1/8 copies of the ring
stages, and drives both follower gates, so vring follows vctrl one to one. Its NMOS output mirrors are
cascoded and its PMOS pull-up is long, which holds vring to about 2 mV per volt of the 3.3 V rail, and a
preset fed from vdd33 lifts vg to one follower threshold within about 10 ns of enable. A clamp comparator
keeps vring below 1.32 V against vclamp, which a source follower buffers. The level shifter
holds the VCO disabled while vdd is absent and vdd33 rises. An AC-coupled self-biased inverter
on V+ restores the ring swing to the 1.2 V rail, and two inverters drive the 100 fF clock load.

The PLL around the VCO comes with it. A transistor divide-by-2 and a synthesised LFSR divider (ratio 5 to
10) bring the clock down to a 100 MHz reference at a phase-frequency detector. The detector drives a
current-steering charge pump on vdd33 (about 21 uA at tt) into a loop filter of kit devices (2.0 kOhm,
90 pF and 3 pF), which holds vctrl, so the PLL locks the VCO at 1.0 to 2.0 GHz in 200 MHz steps with a
bandwidth of 1.6 to 5.5 MHz.

```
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
```

## Results

Figures from the whole `signoff run` that `.ci/run` made on a clean clone of commit 36df366 (2026-12-26,
with an empty HOME and `env -i`), with the drawn core extracted inside the whole VCO. The other blocks are
schematics, and every row that the specification sets on the schematic is judged on them. The core's own
configuration (`signoff/tulip_core.toml`) ended SIGNOFF PASS with zero DRC errors, an LVS match and
core.f_high_ghz of 3.25 GHz at its worst corner (ss_hot). The VCO's configuration ended SIGNOFF PASS:
every binding row and every row of our own was met, and the four planted faults were caught. The stretch
rows supply_spur and period_jitter were not met, and they gate nothing. What is still open is listed in
`signoff/pending`.

The model bench has since read the bottom of the tuning curve over longer windows (commit a443747). Once
running, the whole VCO does not stop there, and the model does not follow it, so model_agreement is missed at every
corner and stands in `signoff/pending`. Its row below is from `make model-params` on commit 707de8b, with
the largest error over the levels at which both run in brackets. The clean-clone `.ci/run` of commit
dfa72c5 gave the same model figures and ended SIGNOFF PASS for the core and SIGNOFF OPEN for the VCO,
whose 31 other rows and four planted faults passed as above.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| tuning_low (GHz, as read by the tune bench's 10 ns windows; the ring runs on below it at every corner) | at most 1.0 | 0.585 | 0.556 | 0.455 | 0.756 | met |
| tuning_high (GHz) | at least 2.0 | 4.274 | 3.393 | 3.329 | 5.218 | met |
| gain_ratio | at most 2.5 | 1.261 | 1.178 | 1.186 | 1.235 | met |
| duty_low (%) | at least 45 | 48.58 | 48.33 | 48.92 | 49.17 | met |
| duty_high (%) | at most 55 | 49.65 | 50.18 | 50.14 | 49.59 | met |
| pushing (MHz/V) | at most 50 | 2.08 | 4.16 | 3.54 | 1.55 | met |
| power (mW) | at most 7, tt | 2.18 |  |  |  | met |
| control_current (nA) | at most 100, ff_hot |  |  |  | 0.0039 | met |
| loop_phase_margin (deg) | at least 50 | 61.38 | 63.93 | 65.06 | 59.23 | met |
| clamp_phase_margin (deg) | at least 50 | 63.44 | 62.92 | 66.31 | 61.06 | met |
| step_phase_margin (deg, own row) | at least 50 |  | 71.51 |  | 72.77 | met |
| start_time (ns) | at most 200 | 69.4 | 120.8 | 90.5 | 44.7 | met |
| start_all_states | 0, tt | 0 |  |  |  | met |
| bias_start (ns) | at most 100 | 8.3 | 57.1 | 58.2 | 7.7 | met |
| clamp (V) | at most 1.32 | 1.233 | 1.212 | 1.240 | 1.261 | met |
| duty_low_mismatch (%) | at least 45 | 47.68 (worst of 6) |  |  |  | met |
| duty_high_mismatch (%) | at most 55 | 49.85 (worst of 6) |  |  |  | met |
| pushing_mismatch (MHz/V) | at most 50 | 6.46 (worst of 6) |  |  |  | met |
| clamp_mismatch (V) | at most 1.32 | 1.276 (worst of 6) |  |  |  | met |
| clamp_mismatch_ff_hot (V, own row) | at most 1.32 |  |  |  | 1.301 (worst of 6) | met |
| rail_rejection (mV/V, own row) | at most 7 | 0.29 | 0.57 | 0.44 | 0.25 | met |
| model_agreement (%) | at most 3 | 100 (0.70) | 100 (0.94) | 100 (0.71) | 100 (1.59) | unmet, pending |
| supply_spur (dBc, stretch) | at most −40 | −37.30 | −36.91 | −38.48 | −37.26 | unmet |
| period_jitter (fs, stretch estimate: the larger of .noise and transient) | at most 300 | 1066 (1066 / 331) | 409 (409 / 160) | 887 (887 / 329) | 1622 (1622 / 490) | unmet |
| logic_bench (failures) | 0, tt | 0 |  |  |  | met |
| logic_reset | 0, tt | 0 |  |  |  | met |
| flow_violations | 0, tt | 0 |  |  |  | met |
| flow_setup_slack (ns) | at least 0, slow and fast | 0.106 |  |  |  | met |
| flow_hold_slack (ns) | at least 0, slow and fast | 0.097 |  |  |  | met |
| pump_mismatch (%, own row) | at most 5 | 0.36 | 0.24 | 0.47 | 0.79 | met |
| pump_mismatch_samples (%, own row) | at most 5 | 3.13 (worst of 6) |  |  |  | met |
| pump_leakage (nA, own row) | at most 1 | 0.023 | 0.023 | 0.023 | 0.023 | met |
| pump_loop_margin (deg, own row) | at least 45 | 49.8 | 52.6 | 52.3 | 47.1 | met |
| pump_follower_margin (deg, own row; no overshoot at any corner) | at least 45 | 75.5 | 75.2 | 74.7 | 75.7 | met |

The period jitter figure is the larger of two estimates, given in brackets as .noise / transient. The
transient one carries only the ring's own device noise (see the datasheet). The run of commit 256cc6e,
before the pump's mirrors were enlarged for matching, gave the same figures but for the pump's. Thirty
samples of the pump bench at tt (commit 2c74350) gave a mismatch of 1.51 % mean and 1.08 % sigma, so
4.74 % at mean plus three sigma against the row's 5 % (`doc/pll_analog.rst`). Four of those thirty runs
printed their mismatch and then lost the operating point of a pulse run, which is open.

Static pushing is small because the amplifier's rail sensitivity nearly cancels: vring moved −0.30 mV per
volt of vdd33 at tt. The runs take reltol = 4e-4 since commit e84f468, where they took 1e-4, which cut the
clamp bench at tt from 160 to 113 s with every peak the same to 0.1 mV. The runs whose figure is a small
difference of frequencies keep 1e-4 in their own decks (push's levels, the model's tone and step, the
jitter transient). Against the clean-clone run of commit bd0e4ad, which took 1e-4 throughout, the top of
the tuning curve moved by up to 1.4 % (5.290 to 5.218 GHz at ff_hot), pushing at tt from 2.03 to
2.08 MHz/V, and the .noise jitter estimate at tt from 1086 to 1066 fs, and the other figures by less. The
finger merge (see Layout) gives each merged core instance one mismatch draw.

The control-input figure includes the 1 TOhm shunt that every run puts on each node (about 1.3 pA at
1.3 V). The period jitter estimate carries the regulator's noise on vring, which the
delay cell's output sees. The larger bias core of commit eb59161 halved the spread of the clamp level over
mismatch, and it costs some bias start time at ss_cold and ss_hot (43 and 37 ns before).

The schematic core has no estimated wire loads any more, because LVS refuses ideal capacitors, so it is
faster than a schematic with its wire loads would be. With it in place of the drawn core (`signoff sim
signoff/tulip_ring.toml tune push --schematic` on commit e260e5f), the rows of the core give the figures
below. Both sides of this table are from commit e260e5f (the extracted side from its CI run), where push
still stepped vdd33 within one run, so the pushing figures differ from those above.

| row | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| tuning_low (GHz), schematic / extracted | 0.910 / 0.585 | 0.896 / 0.556 | 0.702 / 0.455 | 0.436 / 0.756 |
| tuning_high (GHz), schematic / extracted | 0 / 4.309 | 0 / 3.401 | 0 / 3.329 | 7.404 / 5.286 |
| ring at vctrl = 1.3 V (GHz), schematic / extracted | 6.188 / 4.309 | 5.023 / 3.401 | 4.909 / 3.329 | 7.404 / 5.286 |
| gain_ratio, schematic / extracted | 1.340 / 1.263 | 1.381 / 1.185 | 1.243 / 1.188 | 1.258 / 1.236 |
| duty (%), schematic / extracted | 48.96 to 50.33 / 48.60 to 49.71 | 48.51 to 51.34 / 48.32 to 50.13 | 49.55 to 51.44 / 48.92 to 50.09 | 49.28 to 50.04 / 49.18 to 49.64 |
| pushing (MHz/V), schematic / extracted | 2.25 / 1.95 | 4.82 / 3.69 | 3.56 / 3.65 | 2.10 / 1.49 |
| power (mW), schematic / extracted | 1.86 / 2.20 | | | |

Without the layout's loads the ring runs 4.9 to 7.4 GHz at the top of the control range. At tt, ss_cold
and ss_hot the shaper and buffer no longer follow it there (from 4.6 GHz at ss_cold), so tune reads no
clock at 1.3 V and tuning_high reads 0. The band of 1.0 to 2.0 GHz is unaffected. The first schematic run of push stopped at ss_cold,
because its run started the ring from its balance point without the kick that the other runs below the
clamp level get. push now kicks the ring too, and the pushing figure at ss_cold is from that second run
(`signoff sim signoff/tulip_ring.toml push --schematic --corner ss_cold`). The extracted figures in the
table above were taken before that change.

## Ports

| port | direction | range | notes |
|---|---|---|---|
| vdd33 | supply | 3.0 to 3.6 V | regulator, bias, level shifter |
| vdd | supply | 1.08 to 1.32 V | shaper, buffer, level-shifter input |
| vss | ground | | one substrate ground |
| vctrl | input | 0.4 to 1.3 V | loop-filter node, the gate of one sg13_hv PMOS |
| en | input | vdd logic | high enables; low empties vring, vrep and vg to 0 V (clk then rests near 0.62 V, an open item) |
| clk | output | vdd logic | 1.0 to 2.0 GHz into 100 fF |

## Use

The main job is the whole sign-off: it builds the netlists, draws and extracts the core, and runs
`signoff run` on both configurations in `signoff/` side by side, then prints each one's report. Its last
line for each configuration is the verdict:

    make signoff

The tests (the frequency extractor, the loop-gain measurement, the finger merge, the model's fitting code,
the readers of the logic's reports and of the PLL's lock, the period-jitter measurement, the schematics'
netlists against the netlists stored in `tests/cases/`, and our own measurement of two of the kit's layout
rules on small drawn cases) run with:

    make test

`make test` then measures the same two rules (LU.b and the wide-metal spacing) on the drawn core. Both
commands do their own set-up on a fresh machine: a virtual environment under `build/venv` with the pinned
packages of `requirements.txt`, the netlists from the schematics and the core's GDS from its Magic script.
`make tune` gives the tuning curve of the whole VCO at the typical corner alone, with every step of its
two staircases (vctrl, vring, vring − vctrl, vring − vrep, ring and clock frequency, duty cycle, power).
`.ci/run` does what CI does: the tests, the main job and the list of open items. On a clean clone of
commit dfa72c5 it took 27.0 minutes on 8 cores and 196.9 CPU-minutes. CI allows 120 minutes, and we keep
the whole run under 200 CPU-minutes so that a 2-core machine also finishes in time.
`make model-params` fits the model at the four corners and writes `model/params/`, which the logic bench
reads, and is run again whenever a block of the VCO changes. `make pll` runs the PLL with every block as
transistors. `make crossings`, `make dip`, `make powerup`, `make rest`, `make ring-sweep`, `make pll` and
`make schematic-tune` are kept outside CI, and their results are in `doc/runs.rst` or the datasheet.

## Tools

The project needs xschem, ngspice 45, OpenVAF, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with the
stock flow under `$FLOW_HOME` (default `/opt/orfs/flow`), the IHP SG13G2 kit under `$PDK_ROOT`, GNU make,
Python 3.11 (numpy, pytest, matplotlib and the klayout module, pinned in `requirements.txt`), and
`signoff`, the project's sign-off command. The last line that `signoff run` prints decides: only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`,
which CI prints.

## Layout

![tulip_core layout](doc/tulip_core_layout.png)

`layout/tulip_core.tcl` places the kit's own device generators in Magic and draws the wiring, and
`make layout` writes `build/gds/tulip_core.gds`. The core measures 62.5 by 29.6 um (1,848 um²). The
followers and their cascodes are each one row of dummy, four main fingers, the replica finger, four main
fingers and dummy, inside an hv guard ring. The vring sink's eight units sit four on each side of the vrep
sink's one. The replica stages sit on the rows of the ring stages that they copy, in the same orientation,
and vo, vp and vm run on Metal3 tracks of equal span with the replica tracks between them. The extraction
adds 13.6 fF to vo, 17.5 fF to vp and 12.5 fF to vm. The core bench, with the core's own follower holding
vring at 1.20 V, shows how much of the ring's speed that takes against the schematic, which carries no
wire loads (extracted: the clean-clone CI runs of commits 5598f1e and e260e5f, which agree to within 1 MHz; schematic: `signoff sim
signoff/tulip_core.toml core --schematic` on commit 3ab396d):

| corner | schematic (GHz) | extracted (GHz) | speed taken |
|---|---|---|---|
| tt | 5.887 | 4.166 | 29 % |
| ss_cold | 4.813 | 3.340 | 31 % |
| ss_hot | 4.684 | 3.250 | 31 % |
| ff_hot | 7.108 | 5.132 | 28 % |

Magic writes each finger of a drawn transistor as a device of its own, 117 in all, and every Newton
iteration evaluates each one. The whole VCO's benches simulate that extraction with the fingers that share
their nodes, size and junction areas merged into one instance with `m` (`layout/merge_fingers.py`, 44
instances), and signoff holds the merged netlist to the schematic and to Magic's wiring capacitance.
push's 160 ns refining run at tt (commit d7f2b97) gave 1.39002 and 1.52631 GHz in 77 s with Magic's
netlist, and 1.39002 and 1.52628 GHz in 58 s with the merged one. In a mismatch sample the fingers of one
merged instance share a draw of w and l, as the fingers of one schematic device do, while the threshold
and mobility spread scales with the whole device's area either way.

## Files

| folder | contents |
|---|---|
| `xschem/` | one schematic per leaf cell, drawn with wires, with the reason for each size beside its device |
| `spice/` | `tulip_vco.spice`, the hand-written top level with the vring decap and the vrep filter |
| `layout/` | the core's Magic script, the GDS mend for the rhigh layers, the layout plot and our rule measurement |
| `benches/` | the sign-off benches: plain decks, and Python commands where a bench sweeps or searches; `extra/` holds the runs kept outside CI |
| `python/tulipring/` | the frequency extractor, the loop-gain measurement and the bench support |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `tests/` | the tests, their inputs in `cases/` and the planted faults in `faults/` |
| `model/` | the Verilog-A model, `tulip_vco.va`, which `make model` compiles with OpenVAF, and in `params/` its parameters at each corner, which `make model-params` writes from the model bench's fits |
| `rtl/` | the PLL's feedback divider and phase-frequency detector in SystemVerilog, and the d_cosim wrapper |
| `benches/logic/` | the reset test's testbench, and the logic bench's cosim wrapper with its behavioural divide-by-2 |
| `flow/` | the settings, constraints and timing script for the kit's stock OpenROAD flow |
| `doc/` | the datasheet and its plot script, the PLL logic, the design review, the notes on design failures, and the runs kept outside CI |

## Benches

| bench | what it runs | figures |
|---|---|---|
| tune | whole VCO, vctrl down a coarse staircase (1.3 to 0.4 V), then up a 20 mV staircase across the band from its own operating point | f_low_ghz, f_high_ghz, kvco_ratio, duty_min_pct, duty_max_pct |
| push | whole VCO at the settled vctrl for 1.5 GHz, one run at each of vdd33 and vdd33 ± 0.1 V (within 3.0 to 3.6 V), each from its own operating point | static_mhz_per_v, power_mw, and dvring/dvdd33 |
| leak | whole VCO, vctrl swept 0 to 1.3 V, enabled and disabled | i_ctrl_na |
| loop | regulator broken at vrep (0.4, 0.6, 0.85, 1.2 V), both loops broken at vg (1.15 to 1.3 V), clamp broken at its vring sense (1.3 and 3.3 V), by double injection | pm_deg, clamp_pm_deg |
| step | a 10 mV vctrl step with the ring running at 1.0, 1.5 and 2.0 GHz, three runs side by side, each from its own operating point | pm_deg (from the overshoot), overshoot_pct, settle_ns |
| start | cold start from en, quick re-enable after running at 1.25 V, release from ring states 1 and 2, at the 1.0 GHz point and at 1.3 V | t_osc_ns, and the times along the start chain |
| states | whole VCO released from the eight ring states and from its operating point, at 0.8 and 1.3 V (tt) | stuck |
| bias | en through the level shifter into tulip_bias, loaded by the error amplifier, from the zero-current state and from a forced dead state | t_start_ns, t_dead_ns, vclamp_v and its settling |
| clamp | enable at 1.3 V, running and stalled; vctrl at the 3.3 V rail, running, stalled, and stalled over enable; and a disable case | vring_max_v, the peaks of vring and vclamp |
| jitter | .noise on inverter 2 held at its trip point, and the edge rate of the running ring (an estimate); whole VCO in transient with seeded trrandom current sources on the three ring nodes, sized from .noise with each node's stage at its trip point (a second estimate) | rms_fs (the larger), noise_rms_fs, transient_rms_fs |
| core | tulip_core alone (its own configuration), vg found so that its main follower holds vring at 1.20 V | f_high_ghz |
| model | the regulator's operating points, the ring alone, a 20 mV 50 MHz tone and a 10 mV vctrl step on the whole VCO fit the Verilog-A model, which is then run against the whole VCO's tuning curve | err_pct, spur_dbc, and the model's parameters |
| rail | whole VCO at its operating point, vctrl 0.85 V, vdd33 swept over 0.2 V of its range | dvring_mv_per_v |
| reset | the PLL logic's RTL in Icarus, every output after reset | unknown_outputs |
| flow | the PLL logic through the kit's stock OpenROAD flow, then timed at the slow and fast corners with a 5 % derate | route_violations, setup_slack_ns, hold_slack_ns |
| cosim | the prescaler as transistors and the logic through d_cosim, driven by a clock source at 1.0 to 2.0 GHz (no row yet; `make cosim`) | failures |
| pump | the charge pump into a held out, swept 0.3 to 1.5 V with each input high and both low; 150 ps pulses alone and in pairs at out 0.5, 0.85 and 1.2 V; the loop filter's impedance in .ac; a 20 mV step of out for the dump follower | mismatch_pct, leak_na, net_charge_fc, loop_pm_min_deg, loop_bw_min_mhz, loop_bw_max_mhz, follower_pm_deg |
| logic | the PLL around the VCO model fitted at tt (`model/params/tt.model`), the logic in d_cosim behind a behavioural divide-by-2, the loop filter as kit devices and the pump as a current source; three cold starts (ratio 5, 10 and 7) each followed by a channel change (to 10, 5 and 8) | failures: divider counts, detector pulses, locks not reached in time, edge counts and cycle slips after lock |

Every bench that names a frequency finds its control voltage on settled levels. A staircase down from
1.0 V (1.1 V for the step bench's 2.0 GHz) in 0.1 V steps brackets it, and a second run starts from the
operating point at the estimate, settles for 80 ns and steps up by 20 mV for the local gain. It prints the frequency at which it took each figure and fails beyond 2 % of its target.
Runs that start from their own operating point below the clamp level give the ring a 0.5 ns current kick
into V+, because at ss_cold the ring can rest at its balance point there. Every run uses a 1 TOhm shunt
from each node to ground (`rshunt`). An operating point that still fails is taken again from the node
voltages of the same circuit's operating points at 1.0 V, 1.3 V and its own level, without changing the
circuit, and a run whose operating point falls back to a transient one fails.

## Bench run times

Time of each bench job in the clean-clone `.ci/run` of commit 36df366, from the first to the last file
that the job wrote, in minutes. Every job is one Python process that runs one ngspice at a time, except
step and model, which run some of their simulations side by side. The machine ran eight or more jobs
throughout, and for its first half one more ngspice run of ours beside them (`make pll`).

| bench | tt | ss_cold | ss_hot | ff_hot | mismatch samples |
|---|---|---|---|---|---|
| tune | 4.40 | 4.18 | 3.75 | 4.25 | 21.5 (6 at tt) |
| push | 4.58 | 3.44 | 3.40 | 4.03 | 22.6 (6 at tt) |
| start | 6.23 | 5.76 | 5.76 | 6.62 | |
| states | 6.26 | | | | |
| step | | 2.59 | | 3.14 | |
| clamp | 1.99 | 1.82 | 1.84 | 2.14 | 27.5 (6 at tt, 6 at ff_hot) |
| model | 2.75 | 2.97 | 2.80 | 3.23 | |
| jitter | 4.76 | 4.52 | 4.55 | 4.86 | |
| loop | 0.74 | 0.70 | 0.69 | 0.66 | |
| bias | 0.60 | 0.61 | 0.64 | 0.66 | |
| pump | 1.22 | 1.32 | 1.23 | 1.17 | 6.5 (6 at tt) |
| rail | 0.04 | 0.04 | 0.04 | 0.04 | |
| leak | | | | 0.08 | |
| logic (once) | 2.47 | | | | |
| flow (once) | 1.38 | | | | |
| reset (once) | 0.00 | | | | |
| core (drawn core alone) | 2.47 | 2.39 | 2.31 | 2.44 | |

After the run of commit 36df366 in the table, the clean-clone run of commit dfa72c5, whose model bench
reads the bottom of the curve over 100 ns runs and ramps the ring alone to 0.2 V, took 27.0 minutes and
196.9 CPU-minutes (11,672 s of user and 143 s of system time, about 99 minutes on a 2-core machine), with
the model jobs at 3.43, 3.22, 3.23 and 3.72 minutes.

The whole `.ci/run` took 28.0 minutes on 8 cores and 184.9 CPU-minutes (10,956 s of user and 138 s of
system time, from `/usr/bin/time` around it), against 29.9 minutes for commit bd0e4ad and 209 CPU-minutes
for commit bf1b1cd. CI may get a 2-core machine, where 184.9 CPU-minutes take about 93 minutes of its 120.
The four planted faults of the VCO's configuration took 153 s, most of it the logic bench again. By their
job times the pump bench with its samples, the logic bench with its fault and the jitter transient added
about 22 CPU-minutes, so reltol = 4e-4 (see Results) took about 45 off. The run of commit 256cc6e, without
the pump's samples, took 27.0 minutes and 178.5 CPU-minutes. What else keeps the time down:

- The whole-VCO benches simulate the core with its merged fingers (see Layout), which took about a
  quarter off every run.
- push runs two or three settled levels of 120 ns in place of a 650 ns staircase, and reuses the
  nominal level where it is also the low or the high one.
- The search staircases start at 1.0 V (1.1 V for the step bench), not at the clamp level, where the ring
  runs at 3 to 5 GHz and each nanosecond costs most, and the refining runs are 80 + 40 ns.
- The clamp bench's running cases stop at 200 and 80 ns, and fail when their peak is within 20 ns of the
  end. start's runs end at 220 ns from enable and 60 ns from a forced state.
- The step bench runs its three levels side by side and reruns only those off their aim.
- The logic bench runs the VCO as its model, and the pump and the prescaler as stand-ins (`doc/logic.rst`).
