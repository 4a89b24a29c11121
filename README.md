# poibias

poibias is a power-down-capable constant-gm bias macro for IHP SG13G2 (sg13_lv devices only,
VDD 1.08 to 1.32 V, -20 to 85 C). A local K = 4 beta-multiplier replaces a long bias line from the
chip's main reference and feeds four 20 uA PMOS outputs (IOUT0 to IOUT3) to the current-source
arrays and amplifiers of a data-converter chip. RDY says when the outputs can be used. While PD is
high every output carries under 10 nA and RDY is low. The selling figure is wake-up time, from PD
falling to every output within 2% of its final value: 1.44 us at typical and 1.82 us at the slow
corner (1.43 and 1.81 us on the drawn macro's own extraction).

All five blocks are drawn and simulated from their extracted netlists, and the macro is one hard
macro, `poibias`, 164.32 x 70.50 um, with a LEF abstract for placement on the chip. A Verilog-A
model fitted from block runs at each corner is the view for chip simulation. The datasheet is
`docs/datasheet.md`.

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

The table below gives every row of the specification and the project's own rows three ways, side
by side: the first-cut schematic, the build with the core and the mirror drawn, and the build with
all five blocks drawn. "Worst" is the worst over the corners tt (1.2 V, 27 C), slow (ss, wcs,
1.08 V, -20 C) and fast (ff, bcs, 1.32 V, 85 C), and over both temperature ends where the row
asks. The mismatch rows take 30 fixed seeds at each named corner.

- **Five blocks extracted:** `.ci/run` on a clean clone of commit 1f22041 (a scratch folder beside
  `../shared`, empty HOME, 2026-12-26, this machine), which ran `make test` and with it `signoff
  run` whole on each configuration in `signoff/`. Every block is simulated from its extracted
  netlist (capacitance), with the estimated wires between the blocks of `benches/wires.inc`
  (30 fF each on NBG and PB). All seven configurations ended SIGNOFF PASS. The function bench runs
  at `reltol` 1e-4 with steps of at most 0.1 us since this build (section 9). The earlier
  clean-clone runs of commits 30cf5b9 and 2b5283b, on the same sources, gave every figure to the
  last digit.
- **Two blocks extracted:** the clean-clone CI run of commit 32f9b62 (2026-12-25), with the core
  and the mirror extracted and the kick, the PD buffer and the detector from their schematics with
  estimated wire loads. The function bench then ran its longer sequence, with a 1 ms supply ramp
  and a 500 us floor ramp.
- **Schematic:** `signoff sim ... --schematic --samples 0` on the sources of that build, one run
  per bench and corner (no mismatch rows).

| row | figure | limit | schematic: tt / worst (where) | two blocks extracted: tt / worst | five blocks extracted: tt / worst | status |
|---|---|---|---|---|---|---|
| iout_typ | `bias.iout_ua` | 18 to 22 uA at tt | 20.92 uA | 20.53 uA | 20.53 uA | met |
| iout_range | `bias.iout_ua` | 9 to 45 uA | 16.20 to 27.98 / 13.58 (slow, -20 C) to 33.24 (fast, 85 C) | 15.84 to 27.57 / 13.19 (slow, -20 C) to 32.83 (fast, 85 C) | 15.84 to 27.57 / 13.19 (slow, -20 C) to 32.83 (fast, 85 C) | met |
| line | `line.change_pct` | at most 5 % | 1.83 / 2.14 (slow) | 1.91 / 2.38 (slow) | 1.91 / 2.38 (slow) | met |
| wakeup | `function.wake_us` | at most 5 us | 1.42 / 1.74 (slow) | 1.46 / 1.84 (slow) | 1.44 / 1.82 (slow) | met |
| wakeup_2us (stretch) | `function.wake_us` | at most 2 us | 1.42 / 1.74 (slow) | 1.46 / 1.84 (slow) | 1.44 / 1.82 (slow) | met |
| pd_supply | `function.pd_ivdd_na` | at most 100 nA at fast | 45.0 nA | 44.2 nA | 45.1 nA | met |
| mismatch | `bias.pair_pct`, sigma of 30 seeds | at most 2 % at tt | not run | 0.246 % | 0.246 % | met |
| overhead | `bias.ovh_ua` | at most 75 uA at tt | 57.9 uA | 56.9 uA | 56.8 uA | met |
| gm_temp (stretch) | `gm.dev_pct` | at most 15 % | 0.80 / 1.36 (slow) | 1.08 / 1.78 (slow) | 1.07 / 1.79 (slow) | met |
| off_iout | `function.off_na` | at most 10 nA | 0.73 / 2.30 (fast) | 0.98 / 2.44 (fast) | 1.00 / 2.45 (fast) | met |
| off_rdy | `function.off_rdy_pct` | at most 10 % of VDD | 4.7e-6 / 2.3e-5 (fast) | 4.7e-6 / 2.3e-5 (fast) | 4.0e-6 / 2.3e-5 (fast) | met |
| rdy_early | `function.rdy_frac` | at least 0.5 | 0.847 / 0.652 (fast) | 0.849 / 0.660 (fast) | 0.848 / 0.633 (fast) | met |
| rdy_time | `function.rdy_us` | at most 5 us | 1.18 / 1.49 (slow) | 1.25 / 1.64 (slow) | 1.29 / 1.64 (slow) | met |
| startup | `startup.iout_min_ua` | at least 9 uA | 16.20 (-20 C) / 13.58 (slow, -20 C) | 15.84 (-20 C) / 13.19 (slow, -20 C) | 15.84 (-20 C) / 13.19 (slow, -20 C) | met |
| rdy_early_mc | `function.rdy_frac`, 30 seeds | at least 0.5 at tt and slow | not run | 0.813 (tt seed 10); slow 0.860 | 0.816 (tt seed 19); slow 0.869 | met |
| rdy_time_mc | `function.rdy_us`, 30 seeds | at most 5 us at tt and slow | not run | tt 1.44; 2.01 (slow seed 9) | tt 1.68; 2.81 (slow seed 14) | met |
| loop_gain | `loopgain.peak` | below 1 | 0.596 / 0.605 (slow) | 0.600 / 0.610 (slow) | 0.600 / 0.610 (slow) | met |
| kick_leak | `kick.leak_na` | at most 10 nA | 0.015 (-20 C) / 0.087 (fast, 85 C) | 0.015 (-20 C) / 0.087 (fast, 85 C) | 0.015 (-20 C) / 0.086 (fast, 85 C) | met |
| function_tt | `function.errors` | 0 at tt | 0 | 0 | 0 | met |
| function | `function.errors` | 0 | 0 at every corner | 0 at every corner and seed | 0 at every corner and seed | met |
| model | `model.err_pct` | at most 3 % | not run | 0.062 / 0.169 (fast) | 0.056 / 0.170 (fast) | met |
| model_supply (own) | `model.ivdd_err_pct` | at most 5 % | not run | not built | 0.248 / 0.354 (slow) | met |
| kick_release (own) | `kick.release_share` | 0.10 to 0.60 | 0.43 (-20 C), 0.20 (85 C) / 0.18 (slow, 85 C) to 0.47 (fast, -20 C) | 0.43 (-20 C), 0.20 (85 C) / 0.17 (slow, 85 C) to 0.46 (fast, -20 C) | 0.43 (-20 C), 0.20 (85 C) / 0.18 (slow, 85 C) to 0.47 (fast, -20 C) | met |
| rdy_trip_f (own) | `trip.f_share` | 0.80 to 0.92 | 0.858 / 0.854 to 0.860 | 0.867 / 0.860 to 0.876 | 0.866 / 0.860 to 0.871 | met |
| rdy_trip_l (own) | `trip.l_share` | 0.85 to 0.95 | 0.911 / 0.907 to 0.914 | 0.918 / 0.918 to 0.919 | 0.915 / 0.912 to 0.917 | met |
| startup_rdy (own) | `startup.rdy_frac` | at least 0.5 | not run | not built | 0.900 (-20 C), 0.770 (85 C) / 0.671 (fast, 85 C) | met |

A first run of the five-block build missed `rdy_early_mc` in slow seeds 13 and 15: RDY passed
VDD/2 for a few ns at VDD 0.57 V over zero outputs on the 1 us climb after the 200 ns supply
collapse, because the drawn detector's comparator nodes followed VDD up through their wiring. A
cap_cmim to VSS on each of them cleared it (Design failures, F28), and the run named above is
with them. The worst RDY time of the slow seeds grew from 2.01 to 2.81 us with the detector drawn,
within its 5 us.

The drawn blocks and the macro have one row each, judged on the block alone with its next stage as
load, or on the whole drawn macro, by the analog configuration of each (`signoff/poibias_core.toml`
to `signoff/poibias_macro.toml`). Each ended SIGNOFF PASS in the five-block CI run, with DRC, LVS
and the row passing, and the macro's LEF check too.

| row | figure | limit | schematic | extracted | status |
|---|---|---|---|---|---|
| core_branch | `core.branch_ua` | 9 to 11 uA at tt | 10.47 uA | 10.28 uA | met |
| mirror_gain | `mirror.gain_err_pct` | at most 5 %, every corner, -20 and 85 C | 0.930 % (fast, -20 C) | 0.930 % (fast, -20 C) | met |
| kick_leak_drawn | `kick.leak_na` | at most 10 nA, every corner, -20 and 85 C | 0.0873 nA (fast, 85 C) | 0.0863 nA (fast, 85 C) | met |
| pd_off_drawn | `pd.off_na` | at most 10 nA, every corner, -20 and 85 C | 1.75 nA (fast, 85 C) | 1.75 nA (fast, 85 C) | met |
| rdy_share_drawn | `rdy.share_min` | at least 0.5, every corner | 0.949 (slow) | 0.949 (slow) | met |
| macro_wakeup | `wake.wake_us` | at most 5 us, every corner | 1.71 us (slow) | 1.81 us (slow) | met |

The RDY floor (`function.rdy_floor_v`) was 0.05 V, the end of the closing ramp, at tt, slow and
fast and in every seed of the mismatch runs, in all three builds. RDY stayed below VDD/2 all the
way down. The bias bench prints `bias.ovh_ua`, the supply current less the outputs, at every
corner and both temperature ends. Only tt, 27 C is held by the overhead row, and the worst case
and each block's share are in the datasheet (section 7.1). Signoff's `wiring_fF` gives the
extracted wiring of each cell: 82.7 fF in the core, 143.9 fF in the mirror, 30.7 fF in the kick,
29.6 fF in the PD buffer, 308.4 fF in the detector and 706.3 fF in the whole macro.

The crossings of process, passives, supply and temperature (slow and cold, fast and hot at low
supply, slow and hot at low supply, fast and cold at high supply, and ss MOS with bcs passives and
ff MOS with wcs passives at both supply ends) were run once outside CI on the two-block build and
are in `docs/crossings.md`. They were not rerun with all five blocks drawn. No row held at those
points missed. The cascode NC2 is in triode by 77 to 84 mV at 85 C and 1.08 V, and the line row
still holds there (at most 2.38 %).

Faults planted by a patch on a copy, each caught in the five-block CI run:

| fault | patch | caught by |
|---|---|---|
| fault_1 | the kick's sense PMOS with its gate on VDD, in the schematic and the layout alike, so the kick never releases (`signoff/faults/fault_1.patch`) | `spec:model` on `signoff/poibias.toml` |
| fault_2 | the PD buffer's two outputs wired to the wrong pins, in the schematic and the layout alike, so the core never runs with PD low (`signoff/faults/fault_2.patch`) | `spec:iout_typ` on `signoff/poibias.toml` |
| fault_3 | one mirror unit's drain left off its output track in the layout (`signoff/faults/fault_3.patch`) | `lvs:poibias_mirror` |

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
| `poibias` | VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3 RDY | `ip/poibias.sp` | drawn top cell, extracted, LEF |
| `poibias_open` | as `poibias`, plus NBD NBG KO for the loop and kick benches | `ip/poibias_open.sp` | level of the top, no element of its own |
| `poibias_core` | VDD VSS NBD NBG PB PDB | `ip/poibias_core.sp` | drawn, extracted |
| `poibias_mirror` | VDD PB IOUT0 IOUT1 IOUT2 IOUT3 | `ip/poibias_mirror.sp` | drawn, extracted |
| `poibias_kick` | VDD VSS PB PDB KO | `ip/poibias_kick.sp` | drawn, extracted |
| `poibias_pd` | VDD VSS PD PDI PDB NBG PB | `ip/poibias_pd.sp` | drawn, extracted |
| `poibias_rdy` | VDD VSS NBG PB PDI PDB RDY | `ip/poibias_rdy.sp` | drawn, extracted |

The levels above the leaves hold no ideal element, so that the drawn top passes LVS. The decks of
the leaf-level configuration add the estimated wires between blocks (`benches/wires.inc`), and the
macro's own configuration simulates the top's extraction instead.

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
- The detector's comparator nodes FN and LN each have a cap_cmim to VSS, against the coupling of
  their drawn wiring to nodes that follow VDD (F28).
- The detector stays at full scale, 30.2 uA at tt against its 25 uA budget (F20).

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
VDD/2. Each function run measures it on its closing ramp, VDD falling to 0.05 V over 125 us with
PD low (`poibias/measure.py`). At every corner the detector held RDY low down to the ramp's end,
so the floor is 0.05 V (section 2).

## 6. Model

`model/poibias.va` is a continuous-time Verilog-A model for OpenVAF (`ddt` and smooth functions
only) with the macro's pins. It gives each output's settled current against VDD and temperature, a
first-order wake after a delay from PD falling, the PD-high off state and RDY as a smooth function
of the output share. `make model` compiles it. The `model` bench fits its card at each corner from
block runs: the drawn core and mirror on a grid of supply and temperature, and one wake of all
five blocks from PD high, each block on its own supply meter, which gives the wake, the RDY share,
the PD-high current and the supply overhead. It then compares the model with the whole macro in
transistors at three points off the fit grid, on output and on supply current (datasheet,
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
transistors' wake at typical below: both wake in 1.43 us, and the model raises RDY at 1.29 us
against the transistors' 1.28 us.

![Model against transistors at typical](docs/plots/model_wake.png)

## 7. Layout

Each block is drawn by its own gdstk file in `layout/` (`core.py`, `mirror.py`, `kick.py`,
`pd.py`, `rdy.py` and the top cell's `top.py`), on the small shared primitives of
`primitives.py`. The kit's PCells are placed through KLayout's Python (`$PYTHON_EXE`) one at a
time, and the files draw every wire, ring and label themselves. `make layout` writes the six GDS
files to `build/layout/` and the macro's LEF abstract, which Magic's `lef write` makes from the
top's GDS (`layout/lef.tcl`), to `build/lef/poibias.lef`. `make plots` renders the pictures below.
The sizes and areas are signoff's, from each block's own configuration in the five-block CI run.

| cell | size (um) | area (um2) | devices in LVS | DRC (kit deck) | LVS |
|---|---|---|---|---|---|
| `poibias_core` | 42.56 x 31.38 | 1335.5 | 25 | 0 errors | match, 6 ports |
| `poibias_mirror` | 59.06 x 28.26 | 1669.0 | 20 | 0 errors | match, 6 ports |
| `poibias_kick` | 25.16 x 24.36 | 612.9 | 13 | 0 errors | match, 5 ports |
| `poibias_pd` | 24.16 x 16.66 | 402.5 | 15 | 0 errors | match, 7 ports |
| `poibias_rdy` | 60.60 x 62.50 | 3787.5 | 104 | 0 errors | match, 7 ports |
| `poibias` | 164.32 x 70.50 | 11585 | 177 | 0 errors | match, 8 ports |

![poibias layout](docs/layout_top.png)

The top places the PD buffer (upper left) beside the core, whose gate node and PB it clamps, the
kick below it, the core over the mirror in the middle, and the ready detector to the right of the
core, so that a gradient moves replica and core together. Straight Metal3 tracks run in the two
channels between the columns and Metal4 wires across, dropping onto each block's ports by via
stacks. VDD and VSS are 2 um Metal5 straps along the top and bottom edges, joined to every
block's own supply rings. Every pin of the macro lies on its boundary, labelled on metal (PD on
the left, IOUT0 to IOUT3 on the bottom, RDY on the right; the datasheet, section 2, gives their
positions).

The core places N1 amid the four N2 units in a common centroid, with the matched P1 and P2 units,
the cascode, the footer, the rppd strips in one orientation with a dummy strip at each side, and
the cap_cmim. Dummy devices with tied gates close every array, and wide metal runs from the N2
sources to R. The mirror interleaves the units of its four outputs about one centre, with dummies
at the row ends and a p+ guard ring. The detector matches its replicas as the core matches its
own devices: N1' amid the four N2' units at the core's unit and pitch, R' and 2R'' from the
core's strip in one orientation with dummy strips, F's 9:10 PMOS mirror and L's unit with its
half-scale replica interleaved about their centres, dummies at every array end, and the gates
and inverters in a corner of their own. A cap_cmim on each comparator node, FN and LN, lies over
the resistor strips (F28). The kick and the PD buffer are one PMOS row over one NMOS
row each, with the kick's rhigh strip and the buffer's cap_cmim as the kit's PCells draw them.

![poibias_core layout](docs/layout_core.png)

![poibias_mirror layout](docs/layout_mirror.png)

![poibias_rdy layout](docs/layout_rdy.png)

![poibias_kick layout](docs/layout_kick.png) ![poibias_pd layout](docs/layout_pd.png)

The estimated wires between blocks in `benches/wires.inc` (30 fF on NBG and on PB) were checked
against the top's extraction (`signoff extract` on the top and on each block, summing every
capacitor on the net, coupling included). NBG carries 72.8 fF in the top against 51.8 fF in the
blocks' own extractions, and PB 164.7 fF against 146.2 fF, so the top's wires add about 21 fF and
18 fF, under the estimates, which stay.

The project's own rule check, `python3 -m poibias.rules GDS CELL`, counts violations of LU.b (every
part of an N+ area outside a well within 20 um of a substrate tie) and of the wide-metal spacing
rules (0.22 um on Metal1 beside lines wider than 0.3 um, 0.24 um on Metal2 to Metal5 beside lines
wider than 0.39 um over a run above 1 um, 0.6 um where width and run pass 10 um, 5 um on TopMetal2).
`make rules` prints the five counts of each of the six cells through `--zero`, which fails unless
every one is 0. They were all 0 in the run named in section 2.

## 8. Records

Sweeps too long for CI are make targets whose results are recorded in `docs/records.md` with
their runs and failures, all on transistors with the core and the mirror extracted. They were not
rerun with all five blocks drawn.

| target | what | result |
|---|---|---|
| `make records-temp` | -20 to 85 C in 5 C steps at each corner | 13.19 to 32.83 uA, +0.54 %/K at typical |
| `make records-vdd` | 1.08 to 1.32 V in 20 mV steps at each corner | 1.83 to 2.38 % over the range |
| `make records-ramp` | supply ramps of 1 us to 10 ms at each corner, PD low | every ramp starts, RDY share at least 0.819 |
| `make records-pd` | PD pulses of 1 ns to 1 us at each corner | every pulse powers down, back within 1.26 to 1.83 us |
| `make records-mc` | 200 seeds at typical | outputs 20.41 uA mean, 0.546 uA sigma; RDY share at least 0.919 |

## 9. Commands

- `make` builds the Python environment (`.venv`, pinned in `requirements.txt`), draws the six
  layouts and the LEF, compiles the model and runs its example, and simulates the macro at typical
  (`bias` and `function` through `signoff sim`) on a fresh machine. `make layout` and `make plots`
  need `PYTHON_EXE`, a Python with the klayout module, and `make layout` runs Magic for the LEF.
- `make test` is what CI runs (`.ci/run`): pytest on the product's Python code, the rule counts of
  the six layouts (`make rules`), then `signoff run` whole on each configuration in `signoff/`. It
  prints `signoff/pending` first and the time of each configuration.
- `make model` compiles `model/poibias.va` with OpenVAF, and a failed compile stops the build.
  `make example` fits the card at typical and runs the example deck.
- `make datasheet` reruns the datasheet's decks, redraws its plots and rewrites its generated
  tables from the last `make test` and `make records`.
- `make records` runs the five long records of section 8 (about 32 minutes on three cores).
- `make sizing` regenerates the gm/ID, inverter delay and core-supply tables in `sizing/` from the
  kit's models.

CI on a clean clone of commit 1f22041 took 913 s (15.2 minutes) on this 8-core machine and
6,165 CPU-s (user 6,115 s, system 50 s, as `time` reports them for `.ci/run`), with every
configuration SIGNOFF PASS: within the 9,000 CPU-s that leave room on a 2-core CI machine and the
30 minutes on 8 cores. `make test` took 897 s: 802 s for `signoff/poibias.toml` (spec check and
faults 1 and 2), 28 s for `signoff/poibias_macro.toml` (DRC, LVS, LEF and the wake row on the
drawn macro), and 4 to 9 s for each of the five block configurations. The same sources took
9,378 and 9,764 CPU-s (23.0 and 24.0 minutes) in the clean-clone runs of commits 2b5283b and
30cf5b9 on an earlier machine of this kind, whose ngspice ran the same function deck about 1.5
times slower; there they were over the budget (Design failures, F29). The table below gives each
bench's runs and their time in the run of 1f22041, summed over its runs from each run folder's
file times, with signoff running eight at a time. The function bench takes about 78 s a run and
four fifths of the total.

| configuration | bench | runs | summed time (s) | longest run (s) |
|---|---|---|---|---|
| poibias | function | 63 | 4919 | 87 |
| poibias | bias | 37 | 251 | 10 |
| poibias | startup | 6 | 176 | 32 |
| poibias | trip | 3 | 138 | 63 |
| poibias | model | 3 | 128 | 45 |
| poibias | kick | 6 | 82 | 15 |
| poibias | gm | 3 | 54 | 19 |
| poibias | line | 3 | 24 | 9 |
| poibias | loopgain | 3 | 3 | 1 |
| poibias_macro | wake | 3 | 77 | 26 |
| poibias_rdy | rdy | 3 | 18 | 6 |
| poibias_kick | kick | 6 | 7 | 2 |
| poibias_mirror | mirror | 6 | 5 | 1 |
| poibias_pd | pd | 6 | 3 | 1 |
| poibias_core | core | 1 | 1 | 1 |

Looser step control for the function bench was tried again on all 63 of its runs and not taken:
`chgtol` 1e-13 halved a run but stopped 7 runs, and `trtol` 14 cut a run by a quarter but stopped
slow seed 17 (F29). Signoff limited to six runs at a time gave every figure again but took more
CPU time (10,426 CPU-s on the earlier machine), so that setting was dropped too.

`signoff` is a tool this project needs (installed on the project's machines, `signoff help`). It
is the project's sign-off, and only a last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, `signoff/pending`.

## 10. Repository

- `ip/`: one hand-written SPICE subcircuit a file, with the reasons for sizes beside the devices.
- `model/`: the Verilog-A model and its example deck.
- `benches/`: plain ngspice decks (`bias`, `line`, `function`, `startup`, `loopgain`, `kick`, `gm`,
  `trip`; `core`, `mirror`, `kick_drawn`, `pd` and `rdy` for the drawn blocks alone and `wake` for
  the drawn macro; `model_blocks`, `model_wake`, `model_pdwake` and `model_va` for the model
  bench), sharing the output loads in `load.inc` and the wires between blocks in `wires.inc`.
  `python3 -m poibias.post BENCH` computes the figures.
- `records/` and `datasheet/`: the decks and scratch configurations of the long records and of the
  datasheet's own runs, kept out of `signoff/` because `make test` runs every configuration there.
- `layout/`: one layout file a block and the top (`core.py`, `mirror.py`, `kick.py`, `pd.py`,
  `rdy.py`, `top.py`) on the shared `primitives.py`, the driver `poibias_layout.py`, the PCell
  helper, the LEF script `lef.tcl` for Magic and the picture renderer.
- `poibias/`: product Python code. `measure.py` holds the figure definitions, `post.py` is the
  bench post-processor, `wave.py` reads waveforms, `rules.py` counts the rule violations of a GDS,
  `fit.py` and `modelbench.py` fit and check the model, `records.py` collects the long records,
  `datasheet.py` and `plots.py` write the datasheet's tables and plots, and `sizing.py` with
  `spice.py` makes the sizing tables.
- `tests/`: pytest cases (known-answer waveforms and fits, swapped edges, garbled input, small
  drawn GDS, the compiled model against its equations).
- `sizing/`: generated tables (by `make sizing`, each says what made it).
- `signoff/`: the seven configurations (the macro's rows on its five blocks, each block alone, and
  the drawn macro), equal copies of the locked limits, the fault patches and `pending`.
- `doc/design_review.rst`: each design-review finding, its failing case, severity, fix and the run
  that covers it.
- `docs/`: `datasheet.md` with its plots in `docs/plots/`, `records.md`, `failures.md` (design
  failures, their causes and fixes), `crossings.md` and the layout pictures.
