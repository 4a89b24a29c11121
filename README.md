# poibias

poibias is a power-down-capable constant-gm bias macro for IHP SG13G2 (sg13_lv devices only,
VDD 1.08 to 1.32 V, -20 to 85 C). A local K = 4 beta-multiplier replaces a long bias line from the
chip's main reference and feeds four 20 uA PMOS outputs (IOUT0 to IOUT3) to the current-source
arrays and amplifiers of a data-converter chip. RDY says when the outputs can be used. While PD is
high every output carries under 10 nA and RDY is low. The selling figure is wake-up time, from PD
falling to every output within 2% of its final value: 1.46 us at typical and 1.84 us at the slow
corner.

The core and the output mirror are drawn and extracted. The kick, the PD buffer and the ready
detector are simulated from their schematics. A Verilog-A model fitted from block runs at each
corner is the view for chip simulation. The datasheet is `docs/datasheet.md`.

## 1. Block diagram

```
            VDD ───────────────────────────────────────────────────────────┐
 PD ──►[ poibias_pd ]──PDI/PDB──┬─────────────┬───────────────┬──────────┐   │
        buffer + ~25 ns release  │             │ PDB (footer)  │          │   │
        delay; clamps NBG->VSS,  ▼             ▼               ▼          │   │
        PB->VDD           [ poibias_kick ] [ poibias_core ] [ poibias_rdy ]──► RDY
                           MK + rhigh ─KO─► N1 | 4 x N2 + NC2   F: N1' vs g N2'+R'
                           S -> 2 inverters  rppd 8.5 k, cmim   L: P' vs g_L N2''+2R''
                           sense MS on PB    P1:P2 1:1 (L 4 um) H: VDD - NBG vs |VTP|
                                               │ PB             RDY = F.L.H.!PD
                                               ▼
                                        [ poibias_mirror ] ──► IOUT0..IOUT3 (20 uA, gain 2)
```

## 2. Results

The table below gives every row of the specification and the project's own rows, from the
schematic and with the core and the mirror extracted, side by side. "Worst" is the worst over the
corners tt (1.2 V, 27 C), slow (ss, wcs, 1.08 V, -20 C) and fast (ff, bcs, 1.32 V, 85 C), and
over both temperature ends where the row asks. The mismatch rows take 30 fixed seeds at each named
corner.

- **Extracted:** `.ci/run` on a clean clone of commit 32f9b62 (a scratch folder beside
  `../shared`, empty HOME, 2026-12-25, this machine), which ran `make test` and with it `signoff
  run` whole on each configuration in `signoff/`. All three ended SIGNOFF PASS, with
  `signoff/pending` empty. The core and the mirror are simulated from their extracted netlists
  (capacitance), and the kick, the PD buffer and the detector from their schematics. signoff calls
  such a run "schematic", because three leaves are not drawn. Every figure of the transistor rows
  equals the earlier runs of commits cfaaa7b, 4c753b0 and 0b69bae to the last digit. The model row
  compares the fitted model with this macro (section 6). The generated tables of the datasheet come
  from the same figures.
- **Schematic:** `signoff sim ... --schematic --samples 0` on the same sources, one run per bench
  and corner (no mismatch rows).

| row | figure | limit | schematic: tt / worst (where) | extracted: tt / worst (where) | status |
|---|---|---|---|---|---|
| iout_typ | `bias.iout_ua` | 18 to 22 uA at tt | 20.92 uA | 20.53 uA | met |
| iout_range | `bias.iout_ua` | 9 to 45 uA | 16.20 to 27.98 / 13.58 (slow, -20 C) to 33.24 (fast, 85 C) | 15.84 to 27.57 / 13.19 (slow, -20 C) to 32.83 (fast, 85 C) | met |
| line | `line.change_pct` | at most 5 % | 1.83 / 2.14 (slow) | 1.91 / 2.38 (slow) | met |
| wakeup | `function.wake_us` | at most 5 us | 1.42 / 1.74 (slow) | 1.46 / 1.84 (slow) | met |
| wakeup_2us (stretch) | `function.wake_us` | at most 2 us | 1.42 / 1.74 (slow) | 1.46 / 1.84 (slow) | met |
| pd_supply | `function.pd_ivdd_na` | at most 100 nA at fast | 45.0 nA | 44.2 nA | met |
| mismatch | `bias.pair_pct`, sigma of 30 seeds | at most 2 % at tt | not run | 0.246 % | met |
| overhead | `bias.ovh_ua` | at most 75 uA at tt | 57.9 uA | 56.9 uA | met |
| gm_temp (stretch) | `gm.dev_pct` | at most 15 % | 0.80 / 1.36 (slow) | 1.08 / 1.78 (slow) | met |
| off_iout | `function.off_na` | at most 10 nA | 0.73 / 2.30 (fast) | 0.98 / 2.44 (fast) | met |
| off_rdy | `function.off_rdy_pct` | at most 10 % of VDD | 4.7e-6 / 2.3e-5 (fast) | 4.7e-6 / 2.3e-5 (fast) | met |
| rdy_early | `function.rdy_frac` | at least 0.5 | 0.847 / 0.652 (fast) | 0.849 / 0.660 (fast) | met |
| rdy_time | `function.rdy_us` | at most 5 us | 1.18 / 1.49 (slow) | 1.25 / 1.64 (slow) | met |
| startup | `startup.iout_min_ua` | at least 9 uA | 16.20 (-20 C) / 13.58 (slow, -20 C) | 15.84 (-20 C) / 13.19 (slow, -20 C) | met |
| rdy_early_mc | `function.rdy_frac`, 30 seeds | at least 0.5 at tt and slow | not run | 0.813 (tt seed 10); slow 0.860 | met |
| rdy_time_mc | `function.rdy_us`, 30 seeds | at most 5 us at tt and slow | not run | tt 1.44; 2.01 (slow seed 9) | met |
| loop_gain | `loopgain.peak` | below 1 | 0.596 / 0.605 (slow) | 0.600 / 0.610 (slow) | met |
| kick_leak | `kick.leak_na` | at most 10 nA | 0.015 (-20 C) / 0.087 (fast, 85 C) | 0.015 (-20 C) / 0.087 (fast, 85 C) | met |
| function_tt | `function.errors` | 0 at tt | 0 | 0 | met |
| function | `function.errors` | 0 | 0 at every corner | 0 at every corner and seed | met |
| model | `model.err_pct` | at most 3 % | not run | 0.062 / 0.169 (fast) | met |
| kick_release (own) | `kick.release_share` | 0.10 to 0.60 | 0.43 (-20 C), 0.20 (85 C) / 0.18 (slow, 85 C) to 0.47 (fast, -20 C) | 0.43 (-20 C), 0.20 (85 C) / 0.17 (slow, 85 C) to 0.46 (fast, -20 C) | met |
| rdy_trip_f (own) | `trip.f_share` | 0.80 to 0.92 | 0.858 / 0.854 to 0.860 | 0.867 / 0.860 to 0.876 | met |
| rdy_trip_l (own) | `trip.l_share` | 0.85 to 0.95 | 0.911 / 0.907 to 0.914 | 0.918 / 0.918 to 0.919 | met |

The drawn blocks have one row each, judged on the block alone with its next stage as load by
`signoff/poibias_core.toml` and `signoff/poibias_mirror.toml`. Both ended SIGNOFF PASS in the same
CI run, with DRC, LVS and the row passing.

| row | figure | limit | schematic | extracted | status |
|---|---|---|---|---|---|
| core_branch | `core.branch_ua` | 9 to 11 uA at tt | 10.47 uA | 10.28 uA | met |
| mirror_gain | `mirror.gain_err_pct` | at most 5 %, every corner, -20 and 85 C | 0.930 % (fast, -20 C) | 0.930 % (fast, -20 C) | met |

The RDY floor (`function.rdy_floor_v`) was 0.05 V, the end of the closing ramp, at tt, slow and
fast (schematic and extracted) and in every seed of the extracted mismatch runs. RDY stayed below
VDD/2 all the way down.
Extracted wiring adds 82.7 fF in the core and 143.9 fF in the mirror (signoff's `wiring_fF`).

The crossings of process, passives, supply and temperature (slow and cold, fast and hot at low
supply, slow and hot at low supply, fast and cold at high supply, and ss MOS with bcs passives and
ff MOS with wcs passives at both supply ends) were run once outside CI and are in
`docs/crossings.md`. No row held at those points missed. The cascode NC2 is in triode by 77 to 84
mV at 85 C and 1.08 V, and the line row still holds there (at most 2.38 %).

Faults planted by a patch on a copy, each caught in the same CI run:

| fault | patch | caught by |
|---|---|---|
| fault_1 | the kick's sense PMOS with its gate on VDD, so the kick never releases (`signoff/faults/fault_1.patch`) | `spec:model` on `signoff/poibias.toml` (41 to 42 % at every corner) |
| fault_2 | PDI and PDB swapped at the PD buffer's outputs (`signoff/faults/fault_2.patch`) | `spec:off_iout` on `signoff/poibias.toml` |
| fault_3 | one mirror unit's drain left off its output track in the layout script (`signoff/faults/fault_3.patch`) | `lvs:poibias_mirror` |
## 3. Ports

The macro `poibias` has eight ports.

| port | direction | function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |
| PD | input | power-down, active high, CMOS levels on VDD |
| IOUT0 to IOUT3 | output | 20 uA PMOS current sources, into a diode-connected NMOS load |
| RDY | output | high when every output is within use, a logic level on VDD |

## 4. Blocks

Each block is one hand-written SPICE subcircuit.

| cell | ports | file | view |
|---|---|---|---|
| `poibias` | VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3 RDY | `ip/poibias.sp` | schematic |
| `poibias_open` | as `poibias`, plus NBD NBG KO for the loop and kick benches | `ip/poibias_open.sp` | schematic |
| `poibias_core` | VDD VSS NBD NBG PB PDB | `ip/poibias_core.sp` | drawn, extracted |
| `poibias_mirror` | VDD PB IOUT0 IOUT1 IOUT2 IOUT3 | `ip/poibias_mirror.sp` | drawn, extracted |
| `poibias_kick` | VDD VSS PB PDB KO | `ip/poibias_kick.sp` | schematic |
| `poibias_pd` | VDD VSS PD PDI PDB NBG PB | `ip/poibias_pd.sp` | schematic |
| `poibias_rdy` | VDD VSS NBG PB PDI PDB RDY | `ip/poibias_rdy.sp` | schematic |

The design departs from the plan in these places, each with its reason in the design failures (F)
or the design review table (R, S):
- `poibias_core` has a sixth port, PDB. A footer switch cuts the N2 branch in PD (F5).
- N2 is cascoded by NC2, with a start path NS past the cascode (F1, F2).
- The detector has a third comparator, H, for output headroom in a brown-out (F6). H compares
  VDD - NBG with a PMOS threshold, and when it falls it also resets F and L (R10, F11).
- The detector's gate is NAND2s and a NOR2 (F7).
- The PD buffer holds PDI high for about 25 ns after PD falls, even after a 3 ns PD pulse (F8, F10).
- Comparator L uses a half-scale N2 replica (S1).
- The detector's weak sinks come from a small reference that PDI switches off (R5).
- The kick's pull-down on S is five long NMOS in series, so that it releases at about 0.30 of
  final at tt (F9). The project's own row `kick_release` holds the release band of finding R9.

## 5. Operation

With PD high the PD buffer clamps NBG to VSS and PB to VDD, opens the N2 footer and holds the kick
off, so the outputs carry leakage only. When PD falls, the clamps release about 25 ns later, the
kick pulls NBG up through rhigh until the sense PMOS on PB sees about 0.3 of the final core current,
and the loop settles on its own. RDY rises when three comparators agree. F compares the N1
replica with the N2 replica and is set to trip at 0.80 to 0.92 of final. L compares one
output-type PMOS with a half-scale N2 replica and holds RDY low while the outputs lag NBG. H holds RDY low while VDD lacks
the outputs' headroom, and in a supply collapse it drops RDY before the outputs halve.

RDY is a logic signal on VDD, so the rows judge it against VDD(t)/2 wherever VDD is at or above the
corner's RDY floor. The floor is the lowest supply at which the detector still holds RDY below
VDD/2. Each function run measures it on its closing ramp, VDD falling to 0.05 V over 500 us with
PD low (`poibias/measure.py`). At every corner the detector held RDY low down to the ramp's end,
so the floor is 0.05 V (section 2).

## 6. Model

`model/poibias.va` is a continuous-time Verilog-A model for OpenVAF (`ddt` and smooth functions
only) with the macro's pins. It gives each output's settled current against VDD and temperature, a
first-order wake after a delay from PD falling, the PD-high off state and RDY as a smooth function
of the output share. `make model` compiles it. The `model` bench fits its card at each corner from
runs of the drawn core and mirror (and one wake of the blocks without the ready detector), then
compares it with the whole macro in transistors at three points off the fit grid (datasheet,
section 11). `make example` fits the card at typical and runs `model/example.sp`:

```
.lib cornerMOSlv.lib mos_tt
.include build/model/poibias_tt.mod
RPD     PDSRC  PD    10k
VPD     PDSRC  0     pwl(0 0 1u 1.2 20u 1.2 20.002u 0 30u 0 30.002u 1.2 30.2u 1.2 30.202u 0)
NBIAS   VDD    0     PD    IO0   IO1   IO2   IO3   RDY   poibias_fit
.include benches/load.inc
```

with `osdi build/model/poibias.osdi` added to the kit's `.spiceinit`. Its first wake lies over the
transistors' wake at typical below. The model's RDY has no comparator delay and leads the
transistors' by 0.15 us at typical.

![Model against transistors at typical](docs/plots/model_wake.png)

## 7. Layout

The core and the mirror are drawn by one gdstk script, `layout/poibias_layout.py`, which places
the kit's PCells through KLayout's Python (`$PYTHON_EXE`) one at a time and draws every wire,
ring and label itself. `make layout` writes `build/layout/poibias_core.gds` and
`build/layout/poibias_mirror.gds`, and `make plots` renders the two pictures below from them.

| block | size (um) | area (um2) | devices in LVS | DRC (kit deck) | LVS |
|---|---|---|---|---|---|
| `poibias_core` | 42.56 x 31.38 | 1335.5 | 25 | 0 errors | match, 6 ports |
| `poibias_mirror` | 59.06 x 28.26 | 1669.0 | 20 | 0 errors | match, 6 ports |

The core places N1 amid the four N2 units in a common centroid, with the matched P1 and P2 units,
the cascode, the footer, the rppd strips in one orientation with a dummy strip at each side, and
the cap_cmim. Dummy devices with tied gates close every array, and wide metal runs from the N2
sources to R. The mirror interleaves the units of its four outputs about one centre, with dummies
at the row ends and a p+ guard ring. Every port is labelled on metal in the top cell.

![poibias_core layout](docs/layout_core.png)

![poibias_mirror layout](docs/layout_mirror.png)

The project's own rule check, `python3 -m poibias.rules GDS CELL`, counts violations of LU.b (every
part of an N+ area outside a well within 20 um of a substrate tie) and of the wide-metal spacing
rules (0.22 um on Metal1 beside lines wider than 0.3 um, 0.24 um on Metal2 to Metal5 beside lines
wider than 0.39 um over a run above 1 um, 0.6 um where width and run pass 10 um, 5 um on TopMetal2).
`make rules` prints the five counts of each block through `--zero`, which fails unless every one
is 0. They were all 0 in the run named in section 2.

## 8. Records

Sweeps too long for CI are make targets whose results are recorded in `docs/records.md` with
their runs and failures, all on transistors with the core and the mirror extracted.

| target | what | result |
|---|---|---|
| `make records-temp` | -20 to 85 C in 5 C steps at each corner | 13.19 to 32.83 uA, +0.54 %/K at typical |
| `make records-vdd` | 1.08 to 1.32 V in 20 mV steps at each corner | 1.83 to 2.38 % over the range |
| `make records-ramp` | supply ramps of 1 us to 10 ms at each corner, PD low | every ramp starts, RDY share at least 0.819 |
| `make records-pd` | PD pulses of 1 ns to 1 us at each corner | every pulse powers down, back within 1.26 to 1.83 us |
| `make records-mc` | 200 seeds at typical | outputs 20.41 uA mean, 0.546 uA sigma; RDY share at least 0.919 |

## 9. Commands

- `make` builds the Python environment (`.venv`, pinned in `requirements.txt`), draws both layouts,
  compiles the model and runs its example, and simulates the macro at typical (`bias` and
  `function` through `signoff sim`) on a fresh machine. `make layout` and `make plots` need
  `PYTHON_EXE`, a Python with the klayout module.
- `make test` is what CI runs (`.ci/run`): pytest on the product's Python code, the rule counts of
  both layouts (`make rules`), then `signoff run` whole on each configuration in `signoff/`. It
  prints `signoff/pending` first and the time of each configuration.
- `make model` compiles `model/poibias.va` with OpenVAF, and a failed compile stops the build.
  `make example` fits the card at typical and runs the example deck.
- `make datasheet` reruns the datasheet's decks, redraws its plots and rewrites its generated
  tables from the last `make test` and `make records`.
- `make records` runs the five long records of section 8 (about 32 minutes on three cores).
- `make sizing` regenerates the gm/ID, inverter delay and core-supply tables in `sizing/` from the
  kit's models.

CI on a clean clone of commit 32f9b62 took 1603 s (26.7 minutes) on this 8-core machine, of
which `make test` took 1589 s: 1559 s for `signoff/poibias.toml` (spec check 1430 s, faults 1 and
2 together 128 s), 7 s for `signoff/poibias_core.toml` and 9 s for `signoff/poibias_mirror.toml`
(DRC, LVS, extraction, the row and fault 3). The spec check runs its benches side by side on the
eight cores. The table below gives each bench's runs and their time in that check, summed over its
runs (from each run folder's file times). An earlier clean-clone run of commit 0b69bae, with the
same figures, took 1539 s.

| bench | runs | summed time (s) | longest run (s) |
|---|---|---|---|
| function | 63 | 10437 | 193 |
| bias | 37 | 259 | 9 |
| startup | 6 | 180 | 32 |
| trip | 3 | 105 | 37 |
| kick | 6 | 81 | 14 |
| model | 3 | 68 | 23 |
| gm | 3 | 61 | 20 |
| line | 3 | 22 | 8 |
| loopgain | 3 | 4 | 2 |

`signoff` is a tool this project needs (installed on the project's machines, `signoff help`). It
is the project's sign-off, and only a last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, `signoff/pending`.

## 10. Repository

- `ip/`: one hand-written SPICE subcircuit a file, with the reasons for sizes beside the devices.
- `model/`: the Verilog-A model and its example deck.
- `benches/`: plain ngspice decks (`bias`, `line`, `function`, `startup`, `loopgain`, `kick`, `gm`,
  `trip`, `core` and `mirror` for the drawn blocks, and `model_blocks`, `model_wake` and
  `model_va` for the model bench), sharing the output loads in `load.inc`.
  `python3 -m poibias.post BENCH` computes the figures.
- `records/` and `datasheet/`: the decks and scratch configurations of the long records and of the
  datasheet's own runs, kept out of `signoff/` because `make test` runs every configuration there.
- `layout/`: the layout script, its PCell helper and the picture renderer.
- `poibias/`: product Python code. `measure.py` holds the figure definitions, `post.py` is the
  bench post-processor, `wave.py` reads waveforms, `rules.py` counts the rule violations of a GDS,
  `fit.py` and `modelbench.py` fit and check the model, `records.py` collects the long records,
  `datasheet.py` and `plots.py` write the datasheet's tables and plots, and `sizing.py` with
  `spice.py` makes the sizing tables.
- `tests/`: pytest cases (known-answer waveforms and fits, swapped edges, garbled input, small
  drawn GDS, the compiled model against its equations).
- `sizing/`: generated tables (by `make sizing`, each says what made it).
- `signoff/`: the three configurations, equal copies of the locked limits, the fault patches and
  `pending`.
- `doc/design_review.rst`: each design-review finding, its failing case, severity, fix and the run
  that covers it.
- `docs/`: `datasheet.md` with its plots in `docs/plots/`, `records.md`, `failures.md` (design
  failures, their causes and fixes), `crossings.md` and the layout pictures.
