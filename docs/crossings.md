# poibias at the crossings of process, passives, supply and temperature

The locked corners of poibias move everything one way. The slow corner is ss MOS with wcs rppd,
cmim and HBT models at 1.08 V and -20 C, and the fast corner is ff with bcs at 1.32 V and 85 C. The
crossings take the same ends apart, so that the current set by the rppd resistor, the headroom under
the PMOS diode and the leakage at 85 C each meet their worst case alone. The specification (Rules of
work and style) asks for each block's shortest bench once at these crossings before the corners
count as closed. Every run below is a single `signoff sim` run outside CI, with no mismatch.

## 1. Crossings

Eight cases were run. Cases 1 to 4 use the locked corners with VDD or temperature moved. Cases 5
to 8 use two scratch corners, ssbcs and ffwcs, that pair the MOS of one end with the passives of the
other.

| case | corner | MOS | res, cap, hbt | VDD (V) | temp (C) | why |
|---|---|---|---|---|---|---|
| 1 | slow  | ss | wcs | 1.08 | -20 | slow and cold, the slow corner itself |
| 2 | fast  | ff | bcs | 1.08 |  85 | fast and hot at low supply |
| 3 | slow  | ss | wcs | 1.08 |  85 | slow and hot at low supply |
| 4 | fast  | ff | bcs | 1.32 | -20 | fast and cold at high supply |
| 5 | ssbcs | ss | bcs | 1.08 | -20 | slow MOS, fast passives, cold, low supply |
| 6 | ssbcs | ss | bcs | 1.32 | -20 | slow MOS, fast passives, cold, high supply |
| 7 | ffwcs | ff | wcs | 1.08 |  85 | fast MOS, slow passives, hot, low supply |
| 8 | ffwcs | ff | wcs | 1.32 |  85 | fast MOS, slow passives, hot, high supply |

## 2. Runs

Each figure comes from one command of this form, run from the repository root:

```
signoff sim CONFIG BENCH --corner CORNER --at vdd=VDD --at temp=TEMP --samples 0 -j 1
```

CONFIG is a scratch configuration that includes `signoff/poibias.toml`, `signoff/poibias_core.toml`
or `signoff/poibias_mirror.toml` and adds the corners ssbcs and ffwcs of section 1. The scratch
configurations were checked with `signoff validate` and are not part of the repository. The tables
call the three the macro, core and mirror configurations. Both VDD and temperature are given on
every run because a row with a temperature list (for example `iout_range`) otherwise runs at both
ends, and each case must be exactly one point.

The netlists follow the configurations. The core and mirror benches simulate the extracted core and
mirror (parasitic capacitance). The macro benches simulate the extracted core and mirror with the
kick, the PD buffer and the ready detector as schematics. The signoff log names those three as
schematics and labels the macro figures "schematic". In the tables, "extracted" means the block
alone and "mixed" means the macro.

The benches `core`, `mirror`, `bias`, `line`, `startup`, `loopgain`, `kick`, `trip` and `function`
were each run once in each case (72 runs). Every run finished and printed its figures. The `gm`
bench and every row with samples (`mismatch`, `rdy_early_mc`, `rdy_time_mc`) were not run at the
crossings.

The figures come from the benches as they stand after the fixes F15 and F16 of Design
failures met, with cause and fix.
Every bench feeds VDD through 1 mohm, which keeps the supply stiff. The function bench limits its
transient step to 0.25 us and reads the RDY floor from the closing ramp of its sequence, which
takes VDD to 0.05 V over 500 us and ends at 2093.723 us. The simulator options are those of
the project configuration (first-order gear, reltol 3e-5).

Each table gives the limit of every row on its figure, and says where the locked configuration
holds that row. A limit held at other corners only is applied here as a figure, not as a row.

## 3. Core block

The N2 branch current of the drawn core alone came from the core configuration, bench `core`,
extracted.

| case | run (corner, VDD, temp) | branch_ua (uA) |
|---|---|---|
| limit | | 9 to 11 (core_branch, row held at tt only) |
| 1 | slow, 1.08 V, -20 C  |  6.605 |
| 2 | fast, 1.08 V, 85 C   | 16.18  |
| 3 | slow, 1.08 V, 85 C   | 11.66  |
| 4 | fast, 1.32 V, -20 C  |  9.531 |
| 5 | ssbcs, 1.08 V, -20 C |  9.068 |
| 6 | ssbcs, 1.32 V, -20 C |  9.275 |
| 7 | ffwcs, 1.08 V, 85 C  | 11.84  |
| 8 | ffwcs, 1.32 V, 85 C  | 12.03  |

## 4. Mirror block

The worst output of the drawn mirror against twice its 10 uA reference came from the mirror
configuration, bench `mirror`, extracted. The bench also prints the four output currents, which
were equal to the digits shown in every run.

| case | run (corner, VDD, temp) | gain_err_pct (%) | each output (uA) |
|---|---|---|---|
| limit | | at most 5 (mirror_gain, every corner, -20 and 85 C) | |
| 1 | slow, 1.08 V, -20 C  | 0.0679 | 19.99 |
| 2 | fast, 1.08 V, 85 C   | 0.4714 | 20.09 |
| 3 | slow, 1.08 V, 85 C   | 0.0241 | 20.00 |
| 4 | fast, 1.32 V, -20 C  | 0.9303 | 20.19 |
| 5 | ssbcs, 1.08 V, -20 C | 0.0679 | 19.99 |
| 6 | ssbcs, 1.32 V, -20 C | 0.4801 | 20.10 |
| 7 | ffwcs, 1.08 V, 85 C  | 0.4714 | 20.09 |
| 8 | ffwcs, 1.32 V, 85 C  | 0.8630 | 20.17 |

The mirror bench holds no resistor or capacitor model of the kit, so cases 5 and 7 repeat cases 1
and 2 exactly.

## 5. Output current, supply, start-up and loop gain

The settled macro figures came from the macro configuration, mixed, with benches `bias`, `line`,
`startup` and `loopgain`. With no mismatch drawn, `pair_pct` is numerical noise and is not the
mismatch figure. `settled` is 1 when every output was flat at the end of the run.

| case | run (corner, VDD, temp) | bias iout_ua (uA) | bias ovh_ua (uA) | bias pair_pct (%) | bias settled | line change_pct (%) | startup iout_min_ua (uA) | loopgain core_ua (uA) | loopgain iout0_ua (uA) | loopgain peak |
|---|---|---|---|---|---|---|---|---|---|---|
| limit | | 18 to 22 (iout_typ, row held at tt only) and 9 to 45 (iout_range, every corner, -20 and 85 C) | at most 75 (overhead, row held at tt only) | no row at samples 0 | no row | at most 5 (line, every corner) | at least 9 (startup, every corner, -20 and 85 C) | no row | no row | below 1 (loop_gain, every corner) |
| 1 | slow, 1.08 V, -20 C  | 13.19 | 36.65 | -4.5e-11 | 1 | 2.381 | 13.19 | 36.65 | 13.19 | 0.6104 |
| 2 | fast, 1.08 V, 85 C   | 32.24 | 89.07 |  1.1e-11 | 1 | 1.830 | 32.24 | 89.07 | 32.24 | 0.5949 |
| 3 | slow, 1.08 V, 85 C   | 23.28 | 63.55 | -5.1e-12 | 1 | 2.088 | 23.28 | 63.55 | 23.28 | 0.5996 |
| 4 | fast, 1.32 V, -20 C  | 19.04 | 54.21 |  7.9e-12 | 1 | 1.849 | 19.04 | 54.21 | 19.04 | 0.5974 |
| 5 | ssbcs, 1.08 V, -20 C | 18.11 | 49.89 |  1.0e-11 | 1 | 2.299 | 18.11 | 49.89 | 18.11 | 0.6174 |
| 6 | ssbcs, 1.32 V, -20 C | 18.53 | 51.77 | -1.5e-11 | 1 | 2.299 | 18.53 | 51.77 | 18.53 | 0.6157 |
| 7 | ffwcs, 1.08 V, 85 C  | 23.58 | 65.43 |  1.6e-11 | 1 | 1.637 | 23.58 | 65.43 | 23.58 | 0.5887 |
| 8 | ffwcs, 1.32 V, 85 C  | 23.97 | 67.27 |  1.4e-11 | 1 | 1.637 | 23.97 | 67.27 | 23.97 | 0.5880 |

The `line` bench steps VDD through 1.08, 1.2 and 1.32 V on its own, and the corner's VDD sets only
the power-up. Cases 5 and 6, and cases 7 and 8, therefore give the same line figure.

## 6. Kick and ready detector

The kick's leakage and release share came from the macro configuration, bench `kick`, and the
detector's DC trip shares from bench `trip`, both mixed.

| case | run (corner, VDD, temp) | kick leak_na (nA) | kick release_share | trip f_share | trip l_share |
|---|---|---|---|---|---|
| limit | | at most 10 (kick_leak, every corner, -20 and 85 C) | 0.10 to 0.60 (kick_release, every corner, -20 and 85 C) | 0.80 to 0.92 (rdy_trip_f, every corner) | 0.85 to 0.95 (rdy_trip_l, every corner) |
| 1 | slow, 1.08 V, -20 C  | 0.0162  | 0.3717 | 0.8755 | 0.9176 |
| 2 | fast, 1.08 V, 85 C   | 0.0850  | 0.1563 | 0.8703 | 0.9184 |
| 3 | slow, 1.08 V, 85 C   | 0.00761 | 0.1742 | 0.8753 | 0.9133 |
| 4 | fast, 1.32 V, -20 C  | 0.0124  | 0.4634 | 0.8699 | 0.9336 |
| 5 | ssbcs, 1.08 V, -20 C | 0.0171  | 0.2956 | 0.8713 | 0.9163 |
| 6 | ssbcs, 1.32 V, -20 C | 0.0172  | 0.4224 | 0.8610 | 0.9167 |
| 7 | ffwcs, 1.08 V, 85 C  | 0.0869  | 0.1972 | 0.8715 | 0.9195 |
| 8 | ffwcs, 1.32 V, 85 C  | 0.0895  | 0.2644 | 0.8658 | 0.9222 |

These runs had comparator F at g = 0.9, whose row then read 0.80 to 0.92. F is now at g = 0.8,
with the row at 0.62 to 0.84 (Design failures, F39), and the crossings were not rerun with it.

## 7. Function sequence

The power-down, wake, ready and supply sequence came from the macro configuration, bench
`function`, mixed. It is the only bench that exercises the PD buffer and the whole sequence.

| case | run (corner, VDD, temp) | errors | wake_us (us) | rdy_us (us) | rdy_frac | off_na (nA) | off_rdy_pct (% of VDD) | pd_ivdd_na (nA) | rdy_floor_v (V) |
|---|---|---|---|---|---|---|---|---|---|
| limit | | 0 (function, every corner, and function_tt, row held at tt only) | at most 5 (wakeup, every corner) and at most 2 (wakeup_2us, stretch) | at most 5 (rdy_time, every corner) | at least 0.5 (rdy_early, every corner) | at most 10 (off_iout, every corner) | at most 10 (off_rdy, every corner) | at most 100 (pd_supply, row held at fast only) | no row |
| 1 | slow, 1.08 V, -20 C  | 0 | 1.836 | 1.641 | 0.8733 | 0.830 | 4.6e-6 |  0.916 | 0.05 |
| 2 | fast, 1.08 V, 85 C   | 0 | 1.410 | 1.147 | 0.6604 | 2.328 | 2.7e-5 | 38.01  | 0.05 |
| 3 | slow, 1.08 V, 85 C   | 0 | 1.783 | 1.507 | 0.8162 | 1.408 | 9.5e-6 |  3.446 | 0.05 |
| 4 | fast, 1.32 V, -20 C  | 0 | 1.150 | 1.051 | 0.8214 | 0.826 | 5.3e-6 |  3.961 | 0.05 |
| 5 | ssbcs, 1.08 V, -20 C | 0 | 1.588 | 1.375 | 0.8991 | 0.831 | 4.6e-6 |  0.916 | 0.05 |
| 6 | ssbcs, 1.32 V, -20 C | 0 | 1.298 | 1.025 | 0.8488 | 0.809 | 2.7e-6 |  1.238 | 0.05 |
| 7 | ffwcs, 1.08 V, 85 C  | 0 | 1.585 | 1.312 | 0.6840 | 2.326 | 2.7e-5 | 38.01  | 0.05 |
| 8 | ffwcs, 1.32 V, 85 C  | 0 | 1.431 | 1.198 | 0.6532 | 2.434 | 2.3e-5 | 44.24  | 0.05 |

In every case the detector held RDY below half of VDD down to 0.05 V, the end of the closing ramp.

## 8. Cascode NC2 margin

The cascode NC2 sits on the drains of the four N2 units with NCB on its gate. NC2, N2 and the
resistor share PB less the footer's drop (about 15 mV here). The operating point of NC2 at 85 C and
1.08 V was read at the end of a 60 us power-up in the surroundings of the `bias` bench (PD low, the
outputs loaded as in use), from one ngspice deck per corner on the **schematic** netlist of the
whole macro. Like the benches, each deck feeds VDD through 1 mohm. The MOS corner was paired with
its locked passives (tt with typical, ss with wcs, ff with bcs). VDS and VDSAT are the PSP model's
own operating-point values of the device inside each `sg13_lv_nmos`, reached as
`@n.xdut.xopen.xcore.xnc2.nsg13_lv_nmos[vds]` and `[vdss]` (the model's `[vsat]` equals their
difference). The N2 unit is XN2A, one of the four under NC2.

The table gives both devices and the nodes that set their headroom. IOUT0 is the settled output
of the same run.

| corner (85 C, 1.08 V) | IOUT0 (uA) | NC2 VDS (mV) | NC2 VDSAT (mV) | NC2 VDS - VDSAT (mV) | N2 VDS (mV) | N2 VDSAT (mV) | N2 VDS - VDSAT (mV) | PB (mV) | NCB (mV) | ND2 (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, typical | 27.61 | 67.0 | 147.0 | -80.0 | 254.1 | 168.6 | +85.4 | 454.0 | 651.3 | 372.5 |
| ss, wcs     | 23.64 | 66.2 | 143.2 | -77.0 | 236.1 | 164.5 | +71.6 | 428.5 | 663.5 | 347.4 |
| ff, bcs     | 32.58 | 65.8 | 150.0 | -84.2 | 272.4 | 173.0 | +99.4 | 478.5 | 644.5 | 398.5 |

NC2 is in triode by 77 to 84 mV at all three corners, and N2 is saturated with 72 to 99 mV to
spare. Summed over the two devices, VDS exceeds VDSAT by +5.4 mV (tt), -5.3 mV (ss) and +15.2 mV
(ff). For comparison, the mixed `bias` runs of section 5 give IOUT0 of 23.28 uA (case 3) and
32.24 uA (case 2) at the ss and ff points of this table.

NC2 therefore has no saturation margin left at 85 C and 1.08 V. The two VDS together exceed the two
VDSAT by 15 mV at most (ff) and fall 5.3 mV short at ss, so moving NCB alone can share out no more
than that. The cost is output resistance, which the line row measures: 2.088 % (case 3) and 1.830 %
(case 2) against the 5 % limit, and 2.381 % at worst over all eight cases (case 1). The row is met,
so the cascode was left as drawn.

## 9. Misses

No run failed, and no figure missed a row that the locked configurations hold at these corners.
The stretch row `wakeup_2us` was met in every case (1.836 us at most, case 1).

Eleven figures lie outside the limit of a row that is held at tt only. They are listed below
against that limit. `signoff sim` judges every row at the corner it is given, so it exits with
status 1 on the ten runs that printed them.

| figure | run (config, bench, netlist) | case | value | limit (row) |
|---|---|---|---|---|
| branch_ua   | core, core, extracted | 1 | 6.605 uA | 9 to 11 uA (core_branch, tt only) |
| branch_ua   | core, core, extracted | 2 | 16.18 uA | 9 to 11 uA (core_branch, tt only) |
| branch_ua   | core, core, extracted | 3 | 11.66 uA | 9 to 11 uA (core_branch, tt only) |
| branch_ua   | core, core, extracted | 7 | 11.84 uA | 9 to 11 uA (core_branch, tt only) |
| branch_ua   | core, core, extracted | 8 | 12.03 uA | 9 to 11 uA (core_branch, tt only) |
| iout_ua     | macro, bias, mixed    | 1 | 13.19 uA | 18 to 22 uA (iout_typ, tt only) |
| iout_ua     | macro, bias, mixed    | 2 | 32.24 uA | 18 to 22 uA (iout_typ, tt only) |
| iout_ua     | macro, bias, mixed    | 3 | 23.28 uA | 18 to 22 uA (iout_typ, tt only) |
| iout_ua     | macro, bias, mixed    | 7 | 23.58 uA | 18 to 22 uA (iout_typ, tt only) |
| iout_ua     | macro, bias, mixed    | 8 | 23.97 uA | 18 to 22 uA (iout_typ, tt only) |
| ovh_ua      | macro, bias, mixed    | 2 | 89.07 uA | at most 75 uA (overhead, tt only) |

The NC2 operating point of section 8 is not a row. It is listed here because NC2 is out of
saturation at every corner that was tried at 85 C and 1.08 V.
