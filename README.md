# Tulip-ring

Tulip-ring is a supply-tuned three-stage ring VCO on IHP SG13G2 for the clock-multiplying PLL of an
optical-link transceiver. It tunes 1.0 to 2.0 GHz at every corner. The loop filter drives the gate of one
thick-oxide PMOS and nothing else, and the 3.3 V rail reaches the ring only through an NMOS source follower
whose gate is set by a replica loop.

The ring is the MOS differential-amplifier VCO (differential amplifier with a PMOS mirror load, then two
inverters, the second feeding the amplifier's inverting input; Section 2 and Table 1 of the paper on a MOS
differential amplifier with active load). Its own supply, vring, is the tuning variable. An sg13_hv error
amplifier compares vctrl with vrep, the output of a 1/8 replica follower loaded by 1/8 copies of the ring
stages, and drives both follower gates, so vring follows vctrl one to one. A clamp comparator keeps vring
below 1.32 V. An AC-coupled self-biased inverter on V+ restores the ring swing to the 1.2 V rail, and two
inverters drive the 100 fF clock load.

```
 vdd33 ──┬──────────────┬──────────────────────┬──────────────────────────┐
         │              │                      │                          │
 en ─▶ level shift ─ en33 ─▶ bias ── iea ─▶ error amplifier ◀── vctrl (one gate)
         │          vclamp, vsink │           │ vg ◀── clamp (vring > vclamp)
         │              │         │           ▼                           │
         │   ┌──────────┴─────── tulip_core ──────────────────────────┐   │
         │   │ main follower (8) ── vring     replica follower (1) ── vrep ─┘
         │   │ sink 80 uA                     sink 10 uA             │
         │   │ ring: amplifier ▶ inverter 1 ▶ inverter 2             │
         │   │ replica stages (1/8), driven by the ring nodes        │
         │   └──────────────┬────────────────────────────────────────┘
         │          vring decap 17 pF, vrep filter 2.1 pF
 vdd ────┴── shaper (MIM coupling, rhigh self-bias) ─▶ buffer ─▶ clk (100 fF)
```

## Results

Figures from the whole `signoff run` that `.ci/run` made on a clean clone of commit 2c3b8dd
(2026-12-25). Every figure comes from the schematic netlists with estimated wire loads; no layout is
extracted yet, so the rows that the specification sets on the extracted core are judged on the schematic
until the core is drawn. The verdict of that run is SIGNOFF OPEN.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| tuning_low (GHz) | at most 1.0 | 0.622 | 0.351 | 0.569 | 0.440 | met |
| tuning_high (GHz) | at least 2.0 | 3.475 | 2.603 | 2.694 | 4.388 | met |
| gain_ratio | at most 2.5 | 1.316 | 1.137 | 1.145 | 1.298 | met |
| duty_low (%) | at least 45 | 49.14 | 51.07 | 50.22 | 49.05 | met |
| duty_high (%) | at most 55 | 50.69 | 53.12 | 52.04 | 50.03 | met |
| pushing (MHz/V) | at most 50 | 80.1 | 89.4 | 69.5 | 74.4 | pending |
| power (mW) | at most 7, tt | 1.71 | | | | met |
| control_current (nA) | at most 100, ff_hot | | | | 0.0039 | met |
| loop_phase_margin (deg) | at least 50 | 72.1 | not measured | 74.5 | 64.6 | pending |
| clamp_phase_margin (deg) | at least 50 | 86.8 | not measured | 88.0 | 85.5 | pending |
| start_time (ns) | at most 200 | 233.0 | not measured | 227.4 | 160.4 | pending |
| start_all_states | 0, tt | 0 | | | | met |
| bias_start (ns) | at most 100 | 10.6 | 13.0 | 8.4 | 7.0 | met |
| clamp (V) | at most 1.32 | 1.251 | 1.226 | 1.244 | 1.273 | met |
| duty_low_mismatch (%) | at least 45 | 49.00 (worst of 6) | | | | met |
| duty_high_mismatch (%) | at most 55 | 52.42 (worst of 6) | | | | met |
| pushing_mismatch (MHz/V) | at most 50 | 83.5 (worst of 6) | | | | pending |
| clamp_mismatch (V) | at most 1.32 | 1.300 (worst of 6) | | | | met |
| model_agreement (%) | at most 3 | | | | | pending, no model yet |
| supply_spur (dBc, stretch) | at most −40 | | | | | pending, no model yet |
| period_jitter (fs, stretch estimate) | at most 300 | 740.6 | not measured | 627.6 | 857.4 | unmet |

The control-input figure includes the 1 TOhm shunt that every run puts on each node (about 1.3 pA at
1.3 V); the kit's hv PMOS model itself shows only femtoamps of gate current. The open items, with their
reasons, are in `signoff/pending`.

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

The main job is the tuning curve of the whole VCO at the typical corner, which prints every step of the
staircase (vctrl, vring, vring − vctrl, vring − vrep, ring and clock frequency, duty cycle, power) and the
figures that the limits name:

    make tune

The tests (the frequency extractor, the loop-gain measurement, and the schematics against their device
lists) run with:

    make test

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does: it builds the netlists from the
schematics, runs the tests and the whole sign-off, and prints `signoff/pending`. `make powerup` (the level
shifter's power-up default) and `make ring-sweep` (the ring alone over its supply at every corner) are kept
outside CI, and their results are in `doc/runs.rst`.

## Tools

The project needs xschem, ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make, Python 3.11 with
numpy and pytest, and `signoff`, the project's sign-off command. The last line that `signoff run` prints
decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of
open items in `signoff/pending`, which CI prints.

## Files

| folder | contents |
|---|---|
| `xschem/` | one schematic per leaf cell. `place.py` types each one out from its device list in `xschem/src/`, where every device carries the reason for its size |
| `spice/` | `tulip_vco.spice`, the hand-written top level with the vring decap and the vrep filter |
| `benches/` | the sign-off benches: plain decks, and Python commands where a bench sweeps or searches |
| `python/tulipring/` | the frequency extractor, the loop-gain measurement and the bench support |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review, the notes on design failures, and the runs kept outside CI |

## Benches

| bench | what it runs | figures |
|---|---|---|
| tune | whole VCO, vctrl down a coarse staircase (1.3 to 0.4 V) and a 20 mV staircase across the band | f_low_ghz, f_high_ghz, kvco_ratio, duty_min_pct, duty_max_pct |
| push | whole VCO at the vctrl for 1.5 GHz, vdd33 stepped by ±0.1 V inside one transient | static_mhz_per_v, power_mw, and dvring/dvdd33 |
| leak | whole VCO, vctrl swept 0 to 1.3 V, enabled and disabled | i_ctrl_na |
| loop | regulator broken at vrep (0.4, 0.6, 0.85, 1.2 V), both loops broken at vg (1.15 to 1.3 V), clamp broken at its vring sense (1.3 and 3.3 V), by double injection | pm_deg, clamp_pm_deg |
| start | cold start from en, quick re-enable after running at 1.25 V, release from ring states 1 and 2, at the 1.0 GHz point and at 1.3 V | t_osc_ns, and the times along the start chain |
| states | whole VCO released from the eight ring states and from its operating point, at 0.8 and 1.3 V (tt) | stuck |
| bias | en through the level shifter into tulip_bias, from the zero-current state | t_start_ns |
| clamp | enable at 1.3 V, running and stalled; vctrl at the 3.3 V rail, running and stalled; and a disable case | vring_max_v, and vring − vrep |
| jitter | .noise on inverter 2 held at its trip point, and the edge rate of the running ring (an estimate) | rms_fs |

Loop margins are taken around the DC operating point, where the ring stands at its balance point and
draws its crowbar current in place of its running current. Every run uses a 1 TOhm shunt from each node
to ground (`rshunt`), without which the operating point does not converge at ss_cold. A run whose operating
point still falls back to a transient one is stopped and fails. The staircases and push take their
operating point with vctrl at 1.3 V for the same reason.

## Bench run times

CPU time of one `signoff sim` of each bench at tt (leak at ff_hot, its only corner), without mismatch
samples:

| bench | CPU time |
|---|---|
| tune | 4 min 17 s |
| push | 5 min 35 s |
| leak (ff_hot) | 2.4 s |
| loop | 15 s |
| start | 4 min 41 s |
| states | 5 min 53 s |
| bias | 9.7 s |
| clamp | 4 min 51 s |
| jitter | 1 min 50 s |

These were measured on commit 2c3b8dd with `time signoff sim signoff/tulip_ring.toml BENCH --corner tt
--samples 0`. No single run comes near 15 minutes. Scaled by the corners and samples that each row asks
for, a whole run comes to about 180 CPU-minutes, within the budget of 240, and the signoff step of the
clean-clone CI run above took 25 minutes on 8 cores.

A whole `signoff run` adds ss_cold, ss_hot and ff_hot for every bench but states and leak, and six mismatch
samples of tune, push and clamp.
