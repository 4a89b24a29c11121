# poibias

poibias is a power-down-capable constant-gm bias macro for IHP SG13G2 (sg13_lv devices only,
VDD 1.08 to 1.32 V, -20 to 85 C). A local K = 4 beta-multiplier replaces a long bias line from the
chip's main reference and feeds four 20 uA PMOS outputs (IOUT0 to IOUT3) to the current-source
arrays and amplifiers of a data-converter chip. RDY says when the outputs can be used. While PD is
high every output carries under 10 nA and RDY is low. The selling figure is wake-up time, from PD
falling to every output within 2% of its final value: 1.46 us at typical and 1.83 us at the slow
corner (1.45 and 1.82 us on the drawn macro's own extraction). Two modes are pins of the macro: a
five-bit code, TRIM0 to TRIM4, trims the resistor so that a search at 27 C brings every output to
20 uA within 2% at every corner, and EN0 to EN3 turn each output on or off while the others run.

All five blocks are drawn and simulated from their extracted netlists, and the macro is one hard
macro, `poibias`, 193.32 x 80.50 um, with a LEF abstract for placement on the chip. A Verilog-A
model fitted from block runs at each corner is the view for chip simulation. The datasheet is
`docs/datasheet.md`.

## 1. Block diagram

```
            VDD ───────────────────────────────────────────────────────────┐
 PD ──►[ poibias_pd ]──PDI/PDB──┬─────────────┬───────────────┬──────────┐   │
 TRIM0..4 ─► buffer + ~25 ns     │             │ PDB (footer)  │          │   │
        release delay; clamps    ▼             ▼ TG0..4        ▼ TG0..4   │   │
        NBG->VSS, PB->VDD; [ poibias_kick ] [ poibias_core ] [ poibias_rdy ]──► RDY
        TG = TRIM.!PD      MK + rhigh ─KO─► N1 | 4 x N2 + NC2   F: N1' vs g N2'+R'
                           S -> 2 inverters  R trimmed, cmim    L: P' vs g_L N2''+2R''
                           sense MS on PB    P1:P2 1:1 (L 4 um) H: VDD - NBG vs |VTP|
                                               │ PB             RDY = F.L.H.!PD
                                               ▼
                               EN0..3 ─► [ poibias_mirror ] ──► IOUT0..IOUT3 (20 uA, gain 2)
                                         steered to pin or VSS
```

## 2. Results

The table below gives every row of the specification and the project's own rows three ways, side
by side: the first-cut schematic, the build with all five blocks drawn, and the build with the trim
code and the enables. "Worst" is the worst over the corners tt (1.2 V, 27 C), slow (ss, wcs,
1.08 V, -20 C) and fast (ff, bcs, 1.32 V, 85 C), and over both temperature ends where the row
asks. The mismatch rows take 30 fixed seeds at each named corner (`rdy_op_mc` 100).

- **With trim, enables and F at g = 0.8:** `.ci/run` on a clean clone of commit 254a37e (a scratch
  folder beside `../shared`, empty HOME, 2026-12-26, this machine), which ran `make test` and with
  it `signoff run` whole on each configuration in `signoff/`. Every block is simulated from its
  extracted netlist (capacitance), with the estimated wires between the blocks of
  `benches/wires.inc` (30 fF each on NBG and PB), EN0 to EN3 high and the default code 18 (the
  power-down rows `pd_pins` and `pd_pins_sch` take both enable states and codes 0, 18 and 31).
  All seven configurations ended SIGNOFF PASS. The change of comparator F (F39) kept the devices
  and their order, so each seed draws the same chip as in the run of 5b0d45f before it, in which
  the mirror's enable drivers had gained eight devices (F38) and moved the draws of earlier runs.
- **Five blocks extracted:** the clean-clone CI run of commit 1f22041, before the modes (the same
  figures as the runs of 30cf5b9 and 2b5283b). The function bench runs at `reltol` 1e-4 with steps
  of at most 0.1 us since that build (section 9).
- **Schematic:** `signoff sim ... --schematic --samples 0` on the sources of commit 32f9b62, one
  run per bench and corner (no mismatch rows).

| row | figure | limit | schematic: tt / worst (where) | five blocks extracted: tt / worst | with trim, enables and F at g = 0.8, extracted: tt / worst | status |
| --- | --- | --- | --- | --- | --- | --- |
| iout_typ | `bias.iout_ua` | 18 to 22 uA at tt | 20.92 uA | 20.53 uA | 20.52 uA | met |
| iout_range | `bias.iout_ua` | 9 to 45 uA | 16.20 to 27.98 / 13.58 (slow, -20 C) to 33.24 (fast, 85 C) | 15.84 to 27.57 / 13.19 (slow, -20 C) to 32.83 (fast, 85 C) | 15.80 to 27.62 / 13.16 (slow, -20 C) to 32.81 (fast, 85 C) | met |
| line | `line.change_pct` | at most 5 % | 1.83 / 2.14 (slow) | 1.91 / 2.38 (slow) | 2.22 / 2.78 (slow) | met |
| wakeup | `function.wake_us` | at most 5 us | 1.42 / 1.74 (slow) | 1.44 / 1.82 (slow) | 1.46 / 1.83 (slow) | met |
| wakeup_2us (stretch) | `function.wake_us` | at most 2 us | 1.42 / 1.74 (slow) | 1.44 / 1.82 (slow) | 1.46 / 1.83 (slow) | met |
| pd_supply | `function.pd_ivdd_na` | at most 100 nA at fast | 45.0 nA | 45.1 nA | 71.2 nA | met |
| mismatch | `bias.pair_pct`, sigma of 30 seeds | at most 2 % at tt | not run | 0.246 % | 0.217 % | met |
| overhead | `bias.ovh_ua` | at most 75 uA at tt | 57.9 uA | 56.8 uA | 57.0 uA | met |
| gm_temp (stretch) | `gm.dev_pct` | at most 15 % | 0.80 / 1.36 (slow) | 1.07 / 1.79 (slow) | 1.21 / 1.93 (slow) | met |
| off_iout | `function.off_na` | at most 10 nA | 0.73 / 2.30 (fast) | 1.00 / 2.45 (fast) | 0.18 / 0.18 (tt) | met |
| off_rdy | `function.off_rdy_pct` | at most 10 % of VDD | 4.7e-6 / 2.3e-5 (fast) | 4.0e-6 / 2.3e-5 (fast) | 4.0e-6 / 2.2e-5 (fast) | met |
| rdy_early | `function.rdy_frac` | at least 0.5 | 0.847 / 0.652 (fast) | 0.848 / 0.633 (fast) | 0.722 / 0.576 (fast) | met |
| rdy_time | `function.rdy_us` | at most 5 us | 1.18 / 1.49 (slow) | 1.29 / 1.64 (slow) | 1.20 / 1.50 (slow) | met |
| startup | `startup.iout_min_ua` | at least 9 uA | 16.20 (-20 C) / 13.58 (slow, -20 C) | 15.84 (-20 C) / 13.19 (slow, -20 C) | 15.80 (-20 C) / 13.16 (slow, -20 C) | met |
| rdy_early_mc | `function.rdy_frac`, 30 seeds | at least 0.5 at tt and slow | not run | 0.816 (tt seed 19); slow 0.869 | 0.681 (tt seed 6); slow 0.644 (seed 17) | met |
| rdy_time_mc | `function.rdy_us`, 30 seeds | at most 5 us at tt and slow | not run | tt 1.68; 2.81 (slow seed 14) | tt 1.28; 1.65 (slow seed 27) | met |
| loop_gain | `loopgain.peak` | below 1 | 0.596 / 0.605 (slow) | 0.600 / 0.610 (slow) | 0.600 / 0.610 (slow) | met |
| kick_leak | `kick.leak_na` | at most 10 nA | 0.015 (-20 C) / 0.087 (fast, 85 C) | 0.015 (-20 C) / 0.086 (fast, 85 C) | 0.015 (-20 C) / 0.086 (fast, 85 C) | met |
| function_tt | `function.errors` | 0 at tt | 0 | 0 | 0 | met |
| function | `function.errors` | 0 | 0 at every corner | 0 at every corner and seed | 0 at every corner and seed | met |
| model | `model.err_pct` | at most 3 % | not run | 0.056 / 0.170 (fast) | 0.078 / 0.168 (fast) | met |
| model_supply (own) | `model.ivdd_err_pct` | at most 5 % | not run | 0.248 / 0.354 (slow) | 0.319 / 0.523 (slow) | met |
| kick_release (own) | `kick.release_share` | 0.10 to 0.60 | 0.43 (-20 C), 0.20 (85 C) / 0.18 (slow, 85 C) to 0.47 (fast, -20 C) | 0.43 (-20 C), 0.20 (85 C) / 0.18 (slow, 85 C) to 0.47 (fast, -20 C) | 0.41 (-20 C), 0.19 (85 C) / 0.16 (slow, 85 C) to 0.44 (fast, -20 C) | met |
| rdy_trip_f (own) | `trip.f_share` | 0.62 to 0.84, s(0.8); 0.80 to 0.92, s(0.9), for the first two columns | 0.858 / 0.854 to 0.860 | 0.866 / 0.860 to 0.871 | 0.712 / 0.708 to 0.712 | met |
| rdy_trip_l (own) | `trip.l_share` | 0.85 to 0.95 | 0.911 / 0.907 to 0.914 | 0.915 / 0.912 to 0.917 | 0.915 / 0.912 to 0.917 | met |
| startup_rdy (own) | `startup.rdy_frac` | at least 0.5 | not run | 0.900 (-20 C), 0.770 (85 C) / 0.671 (fast, 85 C) | 0.870 (-20 C), 0.675 (85 C) / 0.578 (fast, 85 C) | met |
| en_off (own) | `en.off_na` | at most 10 nA | not built | not built | 0.011 / 0.054 (fast) | met |
| en_glitch (own) | `en.glitch_pct` | at most 2 % | not built | not built | 0.65 / 0.91 (slow) | met on the five extracted blocks with estimated wires; on the drawn macro a 2 ns EN edge couples through the adjacent pin tracks into the neighbouring output's pin beyond 2% at the edge (not run by the project's benches) |
| en_rdy (own) | `en.rdy_min_pct` | at least 90 % of VDD | not built | not built | 100.0 / 99.999 (fast) | met |
| trim_iout (own) | `trim.iout_ua` | 19.6 to 20.4 uA | not built | not built | 20.17 (code 17) / 19.89 (fast, code 5) to 20.17 (tt) | met |
| trim_iout_mc (own) | `trim.iout_ua`, 30 seeds | 19.6 to 20.4 uA at tt | not built | not built | 19.79 (seed 7) to 20.22 (seed 6), codes 14 to 19 | met |
| trim_ends (own) | `trim_ends.errors` | 0 at codes 0 and 31, slow and fast, -20 and 85 C | not built | not built | 0 in all 8 runs | met |
| pd_pins_sch (own) | `pd_state.ivdd_sch_na` | at most 100 nA at fast, EN0 to EN3 all low or all high, codes 0, 18, 31 | not built | not built | 72.46 nA (enables high, code 31); enables low 65.37 to 67.04 nA (schematic) | met |
| pd_pins (own) | `pd_state.ivdd_na` | as `pd_pins_sch` | not built | not built | 72.38 nA (enables high, code 31); enables low 65.22 to 66.92 nA | met |

With the trim and the enables every row stays met, but two margins shrank: the line figure grew
from 2.38 to 2.78% at slow and the least output share with RDY high at tt fell from 0.848 to
0.722 (the fast corner's, 0.576, is the row's worst). The causes were not isolated.

A first run of the five-block build missed `rdy_early_mc` in slow seeds 13 and 15: RDY passed
VDD/2 for a few ns at VDD 0.57 V over zero outputs on the 1 us climb after the 200 ns supply
collapse, because the drawn detector's comparator nodes followed VDD up through their wiring. A
cap_cmim to VSS on each of them cleared it (Design failures, F28), and the run named above is
with them. The worst RDY time of the slow seeds grew from 2.01 to 2.81 us with the detector drawn,
within its 5 us.

The drawn blocks and the macro have one row each, judged on the block alone with its next stage as
load, or on the whole drawn macro, by the analog configuration of each (`signoff/poibias_core.toml`
to `signoff/poibias_macro.toml`). Each ended SIGNOFF PASS in the CI run of 254a37e, with DRC,
LVS and the row passing, and the macro's LEF check too. The schematic column is from the
five-block build's sources (1f22041).

| row | figure | limit | schematic | extracted, 1f22041 | extracted, 254a37e | status |
|---|---|---|---|---|---|---|
| core_branch | `core.branch_ua` | 9 to 11 uA at tt | 10.47 uA | 10.28 uA | 10.32 uA | met |
| mirror_gain | `mirror.gain_err_pct` | at most 5 %, every corner, -20 and 85 C | 0.930 % (fast, -20 C) | 0.930 % (fast, -20 C) | 0.920 % (slow, -20 C) | met |
| kick_leak_drawn | `kick.leak_na` | at most 10 nA, every corner, -20 and 85 C | 0.0873 nA (fast, 85 C) | 0.0863 nA (fast, 85 C) | 0.0863 nA (fast, 85 C) | met |
| pd_off_drawn | `pd.off_na` | at most 10 nA, every corner, -20 and 85 C | 1.75 nA (fast, 85 C) | 1.75 nA (fast, 85 C) | 1.75 nA (fast, 85 C) | met |
| rdy_share_drawn | `rdy.share_min` | at least 0.5, every corner | 0.949 (slow) | 0.949 (slow) | 0.948 (slow) | met |
| macro_wakeup | `wake.wake_us` | at most 5 us, every corner | 1.71 us (slow) | 1.81 us (slow) | 1.82 us (slow) | met |
| rdy_op_mc (own) | `rdy_op.rdy_pct`, 100 seeds | at least 50 % of VDD at tt and slow | not run | not run | 100.0 in every seed | met |

The RDY floor (`function.rdy_floor_v`) was 0.05 V, the end of the closing ramp, at tt, slow and
fast and in every seed of the mismatch runs, in all three builds. RDY stayed below VDD/2 all the
way down. The bias bench prints `bias.ovh_ua`, the supply current less the outputs, at every
corner and both temperature ends. Only tt, 27 C is held by the overhead row, and the worst case
and each block's share are in the datasheet (section 7.1). Signoff's `wiring_fF` gives the
extracted wiring of each cell in the CI run of 254a37e: 151.8 fF in the core, 236.7 fF in the
mirror, 30.7 fF in the kick, 74.8 fF in the PD buffer, 458.1 fF in the detector and 1240 fF in the
whole macro.

The crossings of process, passives, supply and temperature (slow and cold, fast and hot at low
supply, slow and hot at low supply, fast and cold at high supply, and ss MOS with bcs passives and
ff MOS with wcs passives at both supply ends) were run once outside CI on the two-block build and
are in `docs/crossings.md`. They were not rerun with all five blocks drawn. No row held at those
points missed. The cascode NC2 is in triode by 77 to 84 mV at 85 C and 1.08 V, and the line row
still holds there (at most 2.38 %).

Faults planted by a patch on a copy, each caught in the CI run of 254a37e:

| fault | patch | caught by |
|---|---|---|
| fault_1 | the kick's sense PMOS with its gate on VDD, in the schematic and the layout alike, so the kick never releases (`signoff/faults/fault_1.patch`) | `spec:model` on `signoff/poibias.toml` |
| fault_2 | the PD buffer's two outputs wired to the wrong pins, in the schematic and the layout alike, so the core never runs with PD low (`signoff/faults/fault_2.patch`) | `spec:iout_typ` on `signoff/poibias.toml` |
| fault_3 | one mirror unit's drain left off its output track in the layout (`signoff/faults/fault_3.patch`) | `lvs:poibias_mirror` |

## 3. Ports

The macro `poibias` has 17 ports.

| port | direction | function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |
| PD | input | power-down, active high, CMOS levels on VDD |
| EN0 to EN3 | input | output k on when high, static CMOS levels on VDD; tie high if unused |
| TRIM0 to TRIM4 | input | resistor code, binary, TRIM4 the MSB, static CMOS levels on VDD; default code 18 (TRIM4 and TRIM1 high) |
| IOUT0 to IOUT3 | output | 20 uA PMOS current sources, into a diode-connected NMOS load |
| RDY | output | high when every enabled output is within use, a logic level on VDD |

With EN0 to EN3 high and the default code the macro is the untrimmed macro of the specification,
and every row of section 2 that the specification gives is judged there. A higher code gives more
current: code 0 gives 0.75 and code 31 1.29 times the default's current, in steps of at most
2.4% (datasheet, section 7.3). The code is set while PD is high.

## 4. Blocks

Each block is one hand-written SPICE subcircuit.

| cell | ports | file | view |
|---|---|---|---|
| `poibias` | VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3 RDY EN0 EN1 EN2 EN3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 | `ip/poibias.sp` | drawn top cell, extracted, LEF |
| `poibias_open` | as `poibias`, with NBD NBG KO for the loop and kick benches before the EN pins | `ip/poibias_open.sp` | level of the top, no element of its own |
| `poibias_core` | VDD VSS NBD NBG PB PDB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 | `ip/poibias_core.sp` | drawn, extracted |
| `poibias_mirror` | VDD PB IOUT0 IOUT1 IOUT2 IOUT3 VSS EN0 EN1 EN2 EN3 PDI | `ip/poibias_mirror.sp` | drawn, extracted |
| `poibias_kick` | VDD VSS PB PDB KO | `ip/poibias_kick.sp` | drawn, extracted |
| `poibias_pd` | VDD VSS PD PDI PDB NBG PB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TG0 TG1 TG2 TG3 TG4 | `ip/poibias_pd.sp` | drawn, extracted |
| `poibias_rdy` | VDD VSS NBG PB PDI PDB RDY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 | `ip/poibias_rdy.sp` | drawn, extracted |

The core's and the detector's TRIM ports take TG0 to TG4 from the PD buffer, which passes the
code with PD low and holds the switches open with PD high (F36).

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
- The trim segments are sized against their switches' on-resistance rather than in plain binary
  (F31), and the kick is unchanged by the code: its release band holds at both end codes (R17).
- Each output's steering node carries a 230 fF NMOS capacitor, emptied in PD by a weak NMOS on
  PDI, against the coupling of the drawn D tracks (F35).
- Each enable driver's pull-down is two NMOS in series, which hold the supply off with the enable
  low while PD is high (F38).
- Comparator F runs at g = 0.8, not 0.9: at 0.9 the core's own offsets, which its replicas do not
  follow, left F without margin at the operating point in a few slow samples (F39).

## 5. Operation

With PD high the PD buffer clamps NBG to VSS and PB to VDD, opens the N2 footer and holds the kick
off, so the outputs carry leakage only. When PD falls, the clamps release about 25 ns later, the
kick pulls NBG up through rhigh until the sense PMOS on PB sees about 0.3 of the final core current,
and the loop settles on its own. RDY rises when three comparators agree. F compares the N1
replica, through a PMOS mirror of gain 1/0.8, with the N2 replica, and trips at 0.62 to 0.84 of
final; at the operating point its margin of 23% covers the offsets of the core and of its replicas
over 6 sigma at slow (F39). L compares one
output-type PMOS with a half-scale N2 replica and holds RDY low while the outputs lag NBG. H holds RDY low while VDD lacks
the outputs' headroom, and in a supply collapse it drops RDY before the outputs halve.

The code sets R in the core, R' in F and 2R'' in L together, with the same segments and switches,
so the detector's trip shares hold at every code. An enable steers its output's current to the
pin or to VSS inside the macro; the units stay saturated either way, so on the five extracted
blocks the other outputs move by under 1% (on the drawn macro, see `en_glitch` in section 2), and
a disabled output still draws its 20 uA from VDD. RDY looks at the core's
replicas, not at the pins, so it counts only the enabled outputs.

RDY is a logic signal on VDD, so the rows judge it against VDD(t)/2 wherever VDD is at or above the
corner's RDY floor. The floor is the lowest supply at which the detector still holds RDY below
VDD/2. Each function run measures it on its closing ramp, VDD falling to 0.05 V over 125 us with
PD low (`poibias/measure.py`). At every corner the detector held RDY low down to the ramp's end,
so the floor is 0.05 V (section 2).

## 6. Model

`model/poibias.va` is a continuous-time Verilog-A model for OpenVAF (`ddt` and smooth functions
only) with the macro's pins. It gives each output's settled current against VDD and temperature, a
first-order wake after a delay from PD falling, the PD-high off state, RDY as a smooth function
of the output share, the trim code (the current as exp(k1 d + k2 d^2), d the code less 18) and the
enables (a disabled output's current goes to VSS; the PD-high current is that with the enables
high). `make model` compiles it. The `model` bench fits its card at each corner from
block runs: the drawn core and mirror on a grid of supply and temperature, and one wake of all
five blocks from PD high, each block on its own supply meter, which gives the wake, the RDY share,
the PD-high current and the supply overhead, and the core and mirror at codes 0, 18 and 31, which
give the code's two terms. It then compares the model with the whole macro in
transistors at three points off the fit grid, on output and on supply current (datasheet,
section 11). `make example` fits the card at typical and runs `model/example.sp`:

```
.lib cornerMOSlv.lib mos_tt
.include build/model/poibias_tt.mod
RPD     PDSRC  PD    10k
VPD     PDSRC  0     pwl(0 0 1u 1.2 20u 1.2 20.002u 0 30u 0 30.002u 1.2 30.2u 1.2 30.202u 0)
NBIAS   VDD    0     PD    IO0   IO1   IO2   IO3   RDY   EN0   EN1   EN2   EN3   TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 poibias_fit
.include benches/enables.inc
.include benches/trim.inc
.include benches/load.inc
```

with `osdi build/model/poibias.osdi` added to the kit's `.spiceinit`. Its first wake lies over the
transistors' wake at typical below (`make example` and the datasheet's wake run on the sources of
commit d2ad0cc): both wake in 1.43 us, and the model raises RDY at 1.29 us against the
transistors' 1.28 us.

![Model against transistors at typical](docs/plots/model_wake.png)

## 7. Layout

Each block is drawn by its own gdstk file in `layout/` (`core.py`, `mirror.py`, `kick.py`,
`pd.py`, `rdy.py` and the top cell's `top.py`), on the small shared primitives of
`primitives.py`. The kit's PCells are placed through KLayout's Python (`$PYTHON_EXE`) one at a
time, and the files draw every wire, ring and label themselves. `make layout` writes the six GDS
files to `build/layout/` and the macro's LEF abstract, which Magic's `lef write` makes from the
top's GDS (`layout/lef.tcl`), to `build/lef/poibias.lef`. `make plots` renders the pictures below.
The sizes and areas are signoff's, from each block's own configuration in the CI run of 254a37e.

| cell | size (um) | area (um2) | devices in LVS | DRC (kit deck) | LVS |
|---|---|---|---|---|---|
| `poibias_core` | 68.74 x 31.38 | 2157.1 | 36 | 0 errors | match, 11 ports |
| `poibias_mirror` | 78.70 x 27.90 | 2234.2 | 68 | 0 errors | match, 12 ports |
| `poibias_kick` | 25.16 x 24.36 | 612.9 | 13 | 0 errors | match, 5 ports |
| `poibias_pd` | 23.80 x 25.30 | 619.9 | 45 | 0 errors | match, 17 ports |
| `poibias_rdy` | 60.60 x 72.50 | 4393.5 | 132 | 0 errors | match, 12 ports |
| `poibias` | 193.32 x 80.50 | 15562 | 294 | 0 errors | match, 17 ports |

![poibias layout](docs/layout_top.png)

The top places the PD buffer (upper left) beside the core, whose gate node and PB it clamps, the
kick below it, the core over the mirror in the middle, and the ready detector to the right of the
core, so that a gradient moves replica and core together. Straight Metal3 tracks run in the two
channels between the columns and Metal4 wires across, dropping onto each block's ports by via
stacks. VDD and VSS are 2 um Metal5 straps along the top and bottom edges, joined to every
block's own supply rings. Every pin of the macro lies on its boundary, labelled on metal (PD and
TRIM0 to TRIM4 on the left, IOUT0 to IOUT3 and EN0 to EN3 on the bottom, RDY on the right; the
datasheet, section 2, gives their positions). The trim gates' outputs run down channel A beside
the PD lines, with the VDD track between them and PB and NBG.

The core places N1 amid the four N2 units in a common centroid, with the matched P1 and P2 units,
the cascode, the footer, the rppd strips in one orientation with a dummy strip at each side, and
the cap_cmim. Dummy devices with tied gates close every array, and wide metal runs from the N2
sources to R. The mirror interleaves the units of its four outputs about one centre, with dummies
at the row ends and a p+ guard ring. The detector matches its replicas as the core matches its
own devices: N1' amid the four N2' units at the core's unit and pitch, R' and 2R'' from the
core's strip in one orientation with dummy strips, F's 8:10 PMOS mirror and L's unit with its
half-scale replica interleaved about their centres, dummies at every array end, and the gates
and inverters in a corner of their own. A cap_cmim on each comparator node, FN and LN, lies over
the resistor strips (F28). The kick and the PD buffer are one PMOS row over one NMOS
row each, with the kick's rhigh strip and the buffer's cap_cmim as the kit's PCells draw them.
The trim segments lie in R's own strip row, in R's width and orientation, with their switches at
its VSS end; R' carries the same segments in the mirror image of R's order, and 2R'' each segment
twice, in a band of its own at the detector's foot. The mirror's steering switches, their drivers
and the D-node capacitors sit in a strip at its right end, one identical lane an output, and the
trim gates in three rows under the PD buffer.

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
their runs and failures, on transistors. The first five have the core and the mirror extracted
and were not rerun with all five blocks drawn, nor with the trim and the enables; `make
records-rdy` ran on the sources of commit eb933ef, every block extracted.

| target | what | result |
|---|---|---|
| `make records-temp` | -20 to 85 C in 5 C steps at each corner | 13.19 to 32.83 uA, +0.54 %/K at typical |
| `make records-vdd` | 1.08 to 1.32 V in 20 mV steps at each corner | 1.83 to 2.38 % over the range |
| `make records-ramp` | supply ramps of 1 us to 10 ms at each corner, PD low | every ramp starts, RDY share at least 0.819 |
| `make records-pd` | PD pulses of 1 ns to 1 us at each corner | every pulse powers down, back within 1.26 to 1.83 us |
| `make records-mc` | 200 seeds at typical | outputs 20.41 uA mean, 0.546 uA sigma; RDY share at least 0.919 |
| `make records-rdy` | comparator F's trip share, 40 seeds at each corner (five blocks extracted); RDY at the operating point, 400 slow seeds (drawn macro, extracted); F at g = 0.8 | share 0.700 mean, 0.035 sigma, 0.598 to 0.784 at slow; F trips below the operating point in every seed; RDY high in all 400 |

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
- `make records` runs the six long records of section 8 (about 32 minutes on three cores for the
  first five, and about 46 minutes for `make records-rdy`).
- `make sizing` regenerates the gm/ID, inverter delay and core-supply tables in `sizing/` from the
  kit's models.

CI on a clean clone of commit 254a37e took 3,432 s (57.2 minutes) on this 8-core machine and 25,013
CPU-s (user 24,868 s, system 145 s, as `time` reports them for `.ci/run`), with every configuration
SIGNOFF PASS, while two long records ran beside it at the lowest priority. The clean-clone run of
eb933ef, which adds only the long record's deck, its collector and their tests, gave the same
values in every configuration and took 28,738 CPU-s (user 28,571 s, system 167 s) and 78.4
minutes, with long records running beside it at normal priority. That is over the CI
budget of 9,000 CPU-s and 30 minutes, and it stands in `signoff/pending` (Design failures, F37).
`make test` took 3,412 s: 3,204 s for `signoff/poibias.toml` (spec check and faults 1 and 2),
112 s for `signoff/poibias_macro.toml` (DRC, LVS, LEF, the wake row and the 200 operating points
of `rdy_op_mc` on the drawn macro), and 6 to 15 s for each of the five block configurations. The
clean-clone runs before it took 27,269 CPU-s and 62.0 minutes (5b0d45f) and 29,763 CPU-s and 67.1
minutes (dc98330, documents only on top), every bench about 1.5 times its time in the run of
d2ad0cc earlier on 2026-12-26 (17,378 CPU-s, 39.5 minutes) on a machine of the same kind; the
function deck at tt, run there one after the other, took 278 CPU-s on the sources of 49c3cf5 and
250 CPU-s on those of 5b0d45f. The earlier clean-clone runs took 15,520 CPU-s (4cae8b3) and 16,975
CPU-s (123c31d); before the trim and the enables, the run of 1f22041 took 6,165 CPU-s and 15.2
minutes, within the budget, and the same sources took 9,378 and 9,764 CPU-s in the runs of
2b5283b and 30cf5b9 on an earlier machine of this kind. The table below gives each bench's runs
and their time in the run of 254a37e, summed over its runs from each run folder's file times,
with signoff running eight at a time. The function bench takes about 280 s a run and seven tenths
of the total.

| configuration | bench | runs | summed time (s) | longest run (s) |
|---|---|---|---|---|
| poibias | function | 63 | 17376 | 334 |
| poibias | trim | 33 | 2364 | 107 |
| poibias | bias | 37 | 1035 | 42 |
| poibias | trim_ends | 8 | 841 | 121 |
| poibias | startup | 6 | 648 | 115 |
| poibias_macro | rdy_op | 200 | 572 | 6 |
| poibias | model | 3 | 529 | 180 |
| poibias | trip | 3 | 422 | 158 |
| poibias_macro | wake | 3 | 281 | 97 |
| poibias | kick | 6 | 268 | 49 |
| poibias | gm | 3 | 215 | 77 |
| poibias | en | 3 | 128 | 44 |
| poibias | line | 3 | 96 | 38 |
| poibias | pd_state | 6 | 43 | 8 |
| poibias_rdy | rdy | 3 | 37 | 13 |
| poibias_kick | kick | 6 | 13 | 3 |
| poibias_mirror | mirror | 6 | 12 | 2 |
| poibias | loopgain | 3 | 10 | 4 |
| poibias_pd | pd | 6 | 7 | 2 |
| poibias_core | core | 1 | 2 | 2 |

Looser step control for the function bench was tried on all 63 of its runs and not taken:
`chgtol` 1e-13 halved a run but stopped 7 runs, and `trtol` 14 cut a run by a quarter but stopped
slow seed 17 (F29). ngspice's `bypass` left a run's time unchanged (F37). Signoff limited to six
runs at a time gave every figure again but took more CPU time (10,426 CPU-s on the earlier
machine), so that setting was dropped too.

`signoff` is a tool this project needs (installed on the project's machines, `signoff help`). It
is the project's sign-off, and only a last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, `signoff/pending`.

## 10. Repository

- `ip/`: one hand-written SPICE subcircuit a file, with the reasons for sizes beside the devices.
- `model/`: the Verilog-A model and its example deck.
- `benches/`: plain ngspice decks (`bias`, `line`, `function`, `startup`, `loopgain`, `kick`, `gm`,
  `trip`, `en`, `trim_ends`; `core`, `mirror`, `kick_drawn`, `pd` and `rdy` for the drawn blocks
  alone and `wake` for the drawn macro; `model_blocks`, `model_wake`, `model_pdwake` and
  `model_va` for the model bench; `trim_point` for the trim search; `pd_state` for the power-down
  bench), sharing the output loads in
  `load.inc`, the wires between blocks in `wires.inc`, and the enables held high and the default
  code in `enables.inc` and `trim.inc`.
  `python3 -m poibias.post BENCH` computes the figures.
- `records/` and `datasheet/`: the decks and scratch configurations of the long records and of the
  datasheet's own runs, kept out of `signoff/` because `make test` runs every configuration there.
- `layout/`: one layout file a block and the top (`core.py`, `mirror.py`, `kick.py`, `pd.py`,
  `rdy.py`, `top.py`) on the shared `primitives.py`, the driver `poibias_layout.py`, the PCell
  helper, the LEF script `lef.tcl` for Magic and the picture renderer.
- `poibias/`: product Python code. `measure.py` holds the figure definitions, `post.py` is the
  bench post-processor, `wave.py` reads waveforms, `rules.py` counts the rule violations of a GDS,
  `fit.py` and `modelbench.py` fit and check the model, `trim.py` is the trim search (and the
  datasheet's code sweep), `pdstate.py` is the power-down bench over the static pin states,
  `records.py` collects the long records,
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
