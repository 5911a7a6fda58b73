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
below 1.32 V. An AC-coupled self-biased inverter restores the ring swing to the 1.2 V rail, and two inverters
drive the 100 fF clock load.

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

RESULTS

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
schematics, runs the tests and the whole sign-off, and prints `signoff/pending`.

## Tools

The project needs xschem, ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make, Python 3.11 with
numpy and pytest, and `signoff`, the project's sign-off command. The last line that `signoff run` prints
decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of
open items in `signoff/pending`, which CI prints.

## Layout of the project

| folder | contents |
|---|---|
| `xschem/` | one schematic per leaf cell. `place.py` types each one out from its device list in `xschem/src/`, where every device carries the reason for its size |
| `spice/` | `tulip_vco.spice`, the hand-written top level with the vring decap and the vrep filter |
| `benches/` | the sign-off benches: plain decks, and Python commands where a bench sweeps or searches |
| `python/tulipring/` | the frequency extractor, the loop-gain measurement and the bench support |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review and the notes on design failures |

## Bench run times

RUNTIMES
