# poibias

poibias is a power-down-capable constant-gm bias macro for IHP SG13G2 (sg13_lv devices only,
VDD 1.08 to 1.32 V, -20 to 85 C). A local K = 4 beta-multiplier replaces a long bias line from the
chip's main reference. It feeds four 20 uA PMOS outputs (IOUT0 to IOUT3) to the current-source arrays
and amplifiers of a data-converter chip, and RDY says when they can be used. While PD is high, every
output carries under 10 nA and RDY is low. Its selling figure is wake-up time: PD falling to all outputs
within 2% of final. RDY needs no reference and no timer: it reads the core's own equilibrium (F), the
outputs' PMOS lag (L) and the outputs' headroom (H).

This is the first cut (schematic level). The layout of the core and the mirror, the extracted runs, the
Verilog-A model, the planted faults and the datasheet are not built yet; `signoff/pending` lists them
and every unmet row.

## Block diagram

```
            VDD ───────────────────────────────────────────────────────────┐
 PD ──►[ poibias_pd ]──PDI/PDB──┬─────────────┬───────────────┬──────────┐   │
        buffer + ~25 ns release  │             │ PDB (footer)  │          │   │
        delay; clamps NBG->VSS,  ▼             ▼               ▼          │   │
        PB->VDD           [ poibias_kick ] [ poibias_core ] [ poibias_rdy ]──► RDY
                           MK + rhigh ─KO─► N1 | 4 x N2 + NC2   F: N1' vs g N2'+R'
                           S -> 2 inverters  rppd 8.5 k, cmim   L: P' vs g_L N2''+2R''
                           sense MS on PB    P1:P2 1:1 (L 4 um) H: VDD vs load replica
                                               │ PB             RDY = F.L.H.!PD
                                               ▼
                                        [ poibias_mirror ] ──► IOUT0..IOUT3 (20 uA, gain 2)
```

| cell | ports | file |
|---|---|---|
| `poibias` | VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3 RDY | `ip/poibias.sp` |
| `poibias_open` | VDD VSS PD IOUT0..3 RDY NBD NBG KO | `ip/poibias_open.sp` |
| `poibias_core` | VDD VSS NBD NBG PB PDB | `ip/poibias_core.sp` |
| `poibias_kick` | VDD VSS PB PDB KO | `ip/poibias_kick.sp` |
| `poibias_pd` | VDD VSS PD PDI PDB NBG PB | `ip/poibias_pd.sp` |
| `poibias_mirror` | VDD PB IOUT0 IOUT1 IOUT2 IOUT3 | `ip/poibias_mirror.sp` |
| `poibias_rdy` | VDD VSS NBG PB PDI PDB RDY | `ip/poibias_rdy.sp` |

The design departs from the plan in these places, each with its reason in `docs/failures.md`:
- `poibias_core` has a sixth port, PDB: a footer switch cuts the N2 branch in PD (F5).
- N2 is cascoded, with a start path NS past the cascode (F1, F2).
- The detector has a third comparator, H, for output headroom in a brown-out (F6).
- The detector's gate is NAND2s and a NOR2 (F7).
- The PD buffer holds PDI high for about 25 ns after PD falls, even after a 3 ns PD pulse (F8, F10).
- Comparator L uses a half-scale N2 replica, following the second review (`docs/review.md`, S1).
- The detector's weak sinks come from a small reference that PDI switches off, not an always-on
  sink (`docs/review.md`, R5): an always-on sink gated by VDD broke the PD budget by gate leakage.
- The kick's pull-down on S is five long NMOS in series, so that it releases at about 0.30 of final
  at tt (F9); the project's own row `kick_release` holds the release band of finding R9.

## Results

Made by `signoff run signoff/poibias.toml` (the run named below the table), all from the
**schematic** with estimated wire loads. No row is extracted yet and there is no model yet. "Worst"
is the worst over the corners tt, slow (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, 85 C), and over
both temperature ends where the row asks. For the mismatch rows it is the worst of 30 fixed seeds at
each named corner.

| row | figure | at tt | worst (where) | limit | status |
|---|---|---|---|---|---|
| iout_typ | `bias.iout_ua` | 20.92 uA | 20.92 uA (tt only) | 18 to 22 uA | met (schematic; asked extracted: pending) |
| iout_range | `bias.iout_ua` | 16.20 (-20 C) to 27.97 (85 C) uA | 13.58 uA (slow, -20 C); highest 33.24 uA (fast) | 9 to 45 uA | met (schematic; asked extracted: pending) |
| line | `line.change_pct` | 1.83 % | 2.14 % (slow) | at most 5 % | met (schematic; asked extracted: pending) |
| wakeup | `function.wake_us` | 1.44 us | 1.77 us (slow) | at most 5 us | met (schematic; asked extracted: pending) |
| wakeup_2us (stretch) | `function.wake_us` | 1.44 us | 1.77 us (slow) | at most 2 us | met (schematic) |
| pd_supply | `function.pd_ivdd_na` | 2.06 nA (`signoff sim`, tt) | 41.3 nA (fast, the row's corner) | at most 100 nA | met (schematic) |
| mismatch | `bias.pair_pct` | sigma 0.20 % (30 seeds) | same (tt only) | at most 2 % | met (schematic) |
| overhead | `bias.ovh_ua` | 58.1 uA | same (tt only) | at most 75 uA | met (schematic) |
| gm_temp (stretch) | `gm.dev_pct` | 0.79 % | 1.36 % (slow) | at most 15 % | met (schematic) |
| off_iout | `function.off_na` | 1.06 nA | 2.59 nA (fast) | at most 10 nA | met (schematic) |
| off_rdy | `function.off_rdy_pct` | 5e-6 % | 2.3e-5 % (fast) | at most 10 % of VDD | met (schematic) |
| rdy_early | `function.rdy_frac` | 0.871 | 0.654 (fast) | at least 0.5 | met (schematic) |
| rdy_time | `function.rdy_us` | 1.19 us | 1.51 us (slow) | at most 5 us | met (schematic) |
| startup | `startup.iout_min_ua` | 16.20 uA (-20 C) | 13.58 uA (slow, -20 C) | at least 9 uA | met (schematic) |
| rdy_early_mc | `function.rdy_frac`, 30 seeds | 0.840 (tt sample 17) | 0.840 (slow: 0.900, sample 24) | at least 0.5 | met (schematic) |
| rdy_time_mc | `function.rdy_us`, 30 seeds | up to 1.46 us | 2.06 us (slow sample 16) | at most 5 us | met (schematic) |
| loop_gain | `loopgain.peak` | 0.596 | 0.605 (slow) | below 1 | met (schematic) |
| kick_leak | `kick.leak_na` | 0.015 nA (-20 C) | 0.087 nA (fast, 85 C) | at most 10 nA | met (schematic) |
| function_tt | `function.errors` | 0 | 0 (tt only) | 0 | met (schematic) |
| function | `function.errors` | 0 | 0 at every corner | 0 | met (schematic) |
| model | `model.err_pct` | - | - | at most 3 % | pending: no model yet |
| rdy_trip_f (own row) | `trip.f_share` | 0.858 | 0.854 to 0.860 | 0.80 to 0.92 | met (schematic) |
| rdy_trip_l (own row) | `trip.l_share` | 0.911 | 0.907 to 0.914 | 0.85 to 0.95 | met (schematic) |
| kick_release (own row) | `kick.release_share` | 0.30 (27 C, `signoff sim --at temp=27`); 0.20 (85 C) to 0.43 (-20 C) | 0.18 (slow, 85 C); highest 0.47 (fast, -20 C) | 0.10 to 0.60 | met (schematic) |

Every row above comes from `.ci/run` on a clean clone, which ran `signoff run
signoff/poibias.toml` whole (2026-12-25, this machine; SIGNOFF OPEN, with only `model` failing, as
listed). It ran twice, on the commit that fixed the PD release delay (F10) and on the commit that
tidied the measurement code and CI after it, and gave the same figures both times. The figures at tt that the run does not make (pd_supply
at tt, kick_release at 27 C) come from `signoff sim signoff/poibias.toml function --corner tt` and
`signoff sim signoff/poibias.toml kick --corner tt --at temp=27`, as marked. All figures are
schematic simulations; the model and the extracted layout do not exist yet.

## Commands

- `make` builds the Python environment (`.venv`, pinned in `requirements.txt`) and simulates the macro
  at typical (`bias` and `function` benches through `signoff sim`) on a fresh machine.
- `make test` is what CI runs (`.ci/run`): pytest on the product's Python code, then `signoff run`
  whole on each configuration in `signoff/`. It prints `signoff/pending` first.
- `make sizing` regenerates the gm/ID, inverter delay and core-supply tables in `sizing/` from the
  kit's models.

`signoff` is a tool this project needs (it is installed on the project's machines; `signoff help`).
It is the project's sign-off: only a last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list, `signoff/pending`.

## Layout of the repository

- `ip/`: one hand-written SPICE subcircuit a file, with the reasons for sizes beside the devices.
- `benches/`: plain ngspice decks (`bias`, `line`, `function`, `startup`, `loopgain`, `kick`, `gm`,
  `trip`). They write only the waveforms that a figure needs. `python3 -m poibias.post BENCH` computes
  the figures.
- `poibias/`: product Python code. `wave.py` reads waveforms. `measure.py` holds the figure
  definitions: windows, wake, RDY, off, supply, trip shares. `post.py` is the bench post-processor.
  `sizing.py` and `spice.py` make the sizing tables.
- `tests/`: pytest cases (known-answer waveforms, swapped edges, garbled input); inputs in
  `tests/cases/`.
- `sizing/`: generated tables (by `make sizing`; each says what made it).
- `signoff/`: `poibias.toml` (the configuration), `poibias.limits.toml` (an equal copy of the
  locked limits), `pending` (what is not met or not built, with reasons).
- `docs/`: `review.md` (each design-review finding and what answers it) and `failures.md` (design
  failures: cause and fix).
