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

Figures from the whole `signoff run` that `.ci/run` made on a clean clone of commit 5598f1e (2026-12-25),
with the drawn core extracted inside the whole VCO. The other blocks are schematics, and every row that the
specification sets on the schematic is judged on them. The schematic of the core no longer carries
estimated wire loads, and this circuit was not run with the core as a schematic, so the table gives the
extracted figures only. The core's own configuration (`signoff/tulip_core.toml`) ended SIGNOFF PASS with
zero DRC errors, an LVS match and core.f_high_ghz of 3.25 GHz at its worst corner (ss_hot). The VCO's
configuration ended SIGNOFF FAIL in that run, only because of clamp_mismatch_ff_hot, the row of the
project's own configuration that ran for the first time there. That row now stands in
`signoff/pending`, and the whole run has not been repeated since.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| tuning_low (GHz) | at most 1.0 | 0.585 | 0.556 | 0.454 | 0.757 | met |
| tuning_high (GHz) | at least 2.0 | 4.328 | 3.397 | 3.320 | 5.338 | met |
| gain_ratio | at most 2.5 | 1.261 | 1.181 | 1.186 | 1.237 | met |
| duty_low (%) | at least 45 | 48.60 | 48.32 | 48.92 | 49.18 | met |
| duty_high (%) | at most 55 | 49.71 | 50.13 | 50.09 | 49.64 | met |
| pushing (MHz/V) | at most 50 | 2.04 | 3.54 | 3.76 | 1.47 | met |
| power (mW) | at most 7, tt | 2.19 | | | | met |
| control_current (nA) | at most 100, ff_hot | | | | 0.0039 | met |
| loop_phase_margin (deg) | at least 50 | 61.96 | 62.67 | 63.76 | 60.57 | met |
| clamp_phase_margin (deg) | at least 50 | 63.87 | 61.92 | 65.29 | 62.95 | met |
| step_phase_margin (deg, own row) | at least 50 | | 71.56 | | 72.76 | met |
| start_time (ns) | at most 200 | 68.1 | 103.8 | 83.4 | 45.1 | met |
| start_all_states | 0, tt | 0 | | | | met |
| bias_start (ns) | at most 100 | 24.1 | 43.3 | 37.3 | 11.3 | met |
| clamp (V) | at most 1.32 | 1.242 | 1.215 | 1.252 | 1.277 | met |
| duty_low_mismatch (%) | at least 45 | 48.52 (worst of 6) | | | | met |
| duty_high_mismatch (%) | at most 55 | 50.60 (worst of 6) | | | | met |
| pushing_mismatch (MHz/V) | at most 50 | 4.63 (worst of 6) | | | | met |
| clamp_mismatch (V) | at most 1.32 | 1.316 (worst of 6) | | | | met |
| clamp_mismatch_ff_hot (V, own row) | at most 1.32 | | | | 1.355 (worst of 6) | pending |
| model_agreement (%) | at most 3 | | | | | pending, no model yet |
| supply_spur (dBc, stretch) | at most −40 | | | | | pending, no model yet |
| period_jitter (fs, stretch estimate) | at most 300 | 1300 | 922 (rerun, see below) | 1025 | 1586 | unmet |

Static pushing is small because the amplifier's rail sensitivity now nearly cancels: vring moved
−0.29 mV per volt of vdd33 at tt. The control-input figure includes the 1 TOhm shunt that every run puts
on each node (about 1.3 pA at 1.3 V). The period jitter estimate now carries the regulator's noise on
vring, which the delay cell's output sees. In the CI run the jitter bench stopped at ss_cold, because its
edge-rate run started the ring from its balance point and read 1.37 GHz; with the ring kicked from the
testbench, `signoff sim signoff/tulip_ring.toml jitter --corner ss_cold` on the next commit gave 922 fs at
1.497 GHz. The open items, with their reasons, are in `signoff/pending`.

## Ports

| port | direction | range | notes |
|---|---|---|---|
| vdd33 | supply | 3.0 to 3.6 V | regulator, bias, level shifter |
| vdd | supply | 1.08 to 1.32 V | shaper, buffer, level-shifter input |
| vss | ground | | one substrate ground |
| vctrl | input | 0.4 to 1.3 V | loop-filter node, the gate of one sg13_hv PMOS |
| en | input | vdd logic | high enables; low empties vring, vrep and vg to 0 V |
| clk | output | vdd logic | 1.0 to 2.0 GHz into 100 fF |

## Use

The main job is the tuning curve of the whole VCO, with the drawn core extracted, at the typical corner. It
prints every step of its two staircases (vctrl, vring, vring − vctrl, vring − vrep, ring and clock
frequency, duty cycle, power) and the figures that the limits name:

    make tune

The tests (the frequency extractor, the loop-gain measurement, the schematics against their device lists,
and our own measurement of two of the kit's layout rules on small drawn cases) run with:

    make test

`make test` then measures the same two rules (LU.b and the wide-metal spacing) on the drawn core. Both
commands do their own set-up on a fresh machine: a virtual environment under `build/venv` with the pinned
packages of `requirements.txt`, the netlists from the schematics and the core's GDS from its Magic script.
`make signoff` runs the whole sign-off of the VCO, and `.ci/run` does what CI does: the tests, the main job,
a whole `signoff run` of every configuration in `signoff/`, and the list of open items. `make crossings`,
`make dip`, `make powerup`, `make rest` and `make ring-sweep` are kept outside CI, and their results are in
`doc/runs.rst`.

## Tools

The project needs xschem, ngspice 45, Magic, Netgen, KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make,
Python 3.11 (numpy, pytest and the klayout module, pinned in `requirements.txt`), and `signoff`, the
project's sign-off command. The last line that `signoff run` prints decides: only SIGNOFF PASS is signed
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
wire loads (extracted: the clean-clone CI run of commit 5598f1e; schematic: `signoff sim
signoff/tulip_core.toml core --schematic` on commit 3ab396d):

| corner | schematic (GHz) | extracted (GHz) | speed taken |
|---|---|---|---|
| tt | 5.887 | 4.166 | 29 % |
| ss_cold | 4.813 | 3.340 | 31 % |
| ss_hot | 4.684 | 3.250 | 31 % |
| ff_hot | 7.108 | 5.132 | 28 % |

## Files

| folder | contents |
|---|---|
| `xschem/` | one schematic per leaf cell. `place.py` types each one out from its device list in `xschem/src/`, where every device carries the reason for its size |
| `spice/` | `tulip_vco.spice`, the hand-written top level with the vring decap and the vrep filter |
| `layout/` | the core's Magic script, the GDS mend for the rhigh layers, the layout plot and our rule measurement |
| `benches/` | the sign-off benches: plain decks, and Python commands where a bench sweeps or searches; `extra/` holds the runs kept outside CI |
| `python/tulipring/` | the frequency extractor, the loop-gain measurement and the bench support |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `tests/` | the tests, their inputs in `cases/` and the planted faults in `faults/` |
| `doc/` | the design review, the notes on design failures, and the runs kept outside CI |

## Benches

| bench | what it runs | figures |
|---|---|---|
| tune | whole VCO, vctrl down a coarse staircase (1.3 to 0.4 V), then up a 20 mV staircase across the band from its own operating point | f_low_ghz, f_high_ghz, kvco_ratio, duty_min_pct, duty_max_pct |
| push | whole VCO at the settled vctrl for 1.5 GHz, vdd33 stepped by ±0.1 V inside one transient | static_mhz_per_v, power_mw, and dvring/dvdd33 |
| leak | whole VCO, vctrl swept 0 to 1.3 V, enabled and disabled | i_ctrl_na |
| loop | regulator broken at vrep (0.4, 0.6, 0.85, 1.2 V), both loops broken at vg (1.15 to 1.3 V), clamp broken at its vring sense (1.3 and 3.3 V), by double injection | pm_deg, clamp_pm_deg |
| step | a 10 mV vctrl step with the ring running at 1.0, 1.5 and 2.0 GHz | pm_deg (from the overshoot), overshoot_pct, settle_ns |
| start | cold start from en, quick re-enable after running at 1.25 V, release from ring states 1 and 2, at the 1.0 GHz point and at 1.3 V | t_osc_ns, and the times along the start chain |
| states | whole VCO released from the eight ring states and from its operating point, at 0.8 and 1.3 V (tt) | stuck |
| bias | en through the level shifter into tulip_bias, loaded by the error amplifier, from the zero-current state and from a forced dead state | t_start_ns, t_dead_ns, vclamp_v and its settling |
| clamp | enable at 1.3 V, running and stalled; vctrl at the 3.3 V rail, running, stalled, and stalled over enable; and a disable case | vring_max_v, the peaks of vring and vclamp |
| jitter | .noise on inverter 2 held at its trip point, and the edge rate of the running ring (an estimate) | rms_fs |
| core | tulip_core alone (its own configuration), vg found so that its main follower holds vring at 1.20 V | f_high_ghz |

Every bench that names a frequency finds its control voltage on settled levels: a staircase brackets it,
and a second run starts from the operating point at the estimate, settles and steps up by 20 mV for the
local gain. It prints the frequency at which it took each figure and fails beyond 2 % of its target.
Runs that start from their own operating point below the clamp level give the ring a 0.5 ns current kick
into V+, because at ss_cold the ring can rest at its balance point there. Every run uses a 1 TOhm shunt
from each node to ground (`rshunt`). An operating point that still fails is taken again from the node
voltages of the same circuit's operating points at 1.0 V, 1.3 V and its own level, without changing the
circuit, and a run whose operating point falls back to a transient one fails.

## Bench run times

CPU time of one `signoff sim` of a bench at one corner, without mismatch samples, from runs made while the
second circuit was designed:

| bench | corner | commit | CPU time |
|---|---|---|---|
| tune | ss_hot | 1371ed0 | 3 min 26 s |
| tune | ff_hot | 82d89f4 | 6 min 39 s |
| push | tt | 1371ed0 | 7 min 31 s |
| loop | ss_cold | 1371ed0 | 25 s |
| step | ff_hot | 1371ed0 | 8 min 52 s |
| start | ss_cold | 1371ed0 | 10 min 17 s |
| states | tt | 82d89f4 | 9 min 43 s |
| clamp | ff_hot | 1371ed0, 400 ns enable cases | 11 min 19 s |
| jitter | tt | 1371ed0 | 3 min 50 s |
| bias | all four | 9751922 | 1 min 45 s |

The extracted core runs 1.5 to 2 times slower than the schematic did, mostly through the faster ring at
the top of the band. No single run comes near 15 minutes. The clean-clone `.ci/run` of commit 5598f1e took 46.6 minutes on 8 cores (348
CPU-minutes), over the 30 minutes that CI aims at. The clamp bench's 16 runs (four corners and twelve
mismatch samples) and push's ten are the largest part.
