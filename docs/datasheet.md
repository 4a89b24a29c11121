# poibias datasheet

poibias is a power-down-capable constant-gm bias macro for IHP SG13G2, built from sg13_lv devices
only. A local K = 4 beta-multiplier sets 10 uA per branch, and a PMOS mirror bank with a gain of 2
delivers four 20 uA currents (IOUT0 to IOUT3) to the current-source arrays and amplifiers of a
data-converter chip. RDY tells the user when the outputs can be used. The selling figure is the
wake-up time, from PD falling to every output within 2% of its final value. A five-bit trim code
sets the resistor for 20 uA within 2% at every corner, and an enable turns each output on or off.

Every figure in this datasheet names the run that made it and its view. All five blocks are drawn
and simulated from their extracted netlists (capacitance only), and the macro is one hard macro,
`poibias`, with a LEF abstract for placement on the chip.

## 1. Description

While PD is high, every output carries leakage only and RDY is low. When PD falls, the start-up
kick lifts the core out of its zero-current state, the loop settles on its own, and RDY rises once
three comparators agree that the outputs are close to final. The ready detector needs no reference
and no timer. It compares replicas of the core's own branches, so it trips at a share of the final
current that is set by device ratios.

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

## 2. Pins

The macro `poibias` has 17 pins.

| pin | direction | type | range |
|---|---|---|---|
| VDD | supply | power | 1.08 to 1.32 V |
| VSS | supply | ground | 0 V |
| PD | input | CMOS logic on VDD, active high | 0 to VDD |
| EN0 to EN3 | input | CMOS logic on VDD, high turns output k on | 0 to VDD, static |
| TRIM0 to TRIM4 | input | CMOS logic on VDD, binary trim code, TRIM4 the MSB | 0 to VDD, static, default code 18 |
| IOUT0 to IOUT3 | output | PMOS current source | 20 uA typical, into a diode-connected NMOS load (section 3) |
| RDY | output | CMOS logic on VDD, high when the enabled outputs can be used | 0 to VDD, 20 fF load |

The default code 18 (TRIM4 and TRIM1 high, the others low) gives the untrimmed macro, at which
every row of section 4 is judged, with EN0 to EN3 high, but for the trim rows and the two
power-down rows over the static pin states (section 7). Each TRIM pin drives one small gate in
the PD buffer, which drives the trim switches with PD low and holds them open with PD high. The
code must be changed while PD is high (section 7.3).

The macro is 193.32 x 80.50 um. Its pins lie on the boundary as below, in um from the lower left
corner, as the LEF abstract `build/lef/poibias.lef` gives them (written by Magic's `lef write`
from the drawn GDS in `make layout`). VDD and VSS are Metal5 straps along the top and bottom
edges, which the chip's grid can tap anywhere along their length. Everything else is covered by
obstructions on every layer up to Metal5, and on TopMetal1 over the core and the PD buffer, where
their cap_cmim plates lie. TopMetal2 is free above the whole macro. The pins on the lower edge are
Metal3 tracks 0.5 um wide that reach up from the edge into the macro, and the TRIM pins Metal3
runs 0.5 um high that reach in from the left edge; the LEF gives each as its whole run.

| pin | layer | edge | x | y |
|---|---|---|---|---|
| VSS | Metal5 | bottom | 0 to 193.32 | 0 to 2.00 |
| VDD | Metal5 | top | 0 to 193.32 | 78.50 to 80.50 |
| PD | Metal3 | left | 0 to 1.00 | 52.91 to 53.41 |
| TRIM0 | Metal3 | left | from 0 | 36.98 to 37.48 |
| TRIM1 | Metal3 | left | from 0 | 35.98 to 36.48 |
| TRIM2 | Metal3 | left | from 0 | 34.98 to 35.48 |
| TRIM3 | Metal3 | left | from 0 | 33.98 to 34.48 |
| TRIM4 | Metal3 | left | from 0 | 32.98 to 33.48 |
| IOUT0 | Metal3 | bottom | 118.22 to 118.72 | from 0 |
| IOUT1 | Metal3 | bottom | 119.22 to 119.72 | from 0 |
| IOUT2 | Metal3 | bottom | 120.22 to 120.72 | from 0 |
| IOUT3 | Metal3 | bottom | 121.22 to 121.72 | from 0 |
| EN0 | Metal3 | bottom | 122.22 to 122.72 | from 0 |
| EN1 | Metal3 | bottom | 123.22 to 123.72 | from 0 |
| EN2 | Metal3 | bottom | 124.22 to 124.72 | from 0 |
| EN3 | Metal3 | bottom | 125.22 to 125.72 | from 0 |
| RDY | Metal3 | right | 192.32 to 193.32 | 38.43 to 38.93 |

## 3. Operating conditions

The macro is specified over the supply and temperature ranges below.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |

The rows of section 4 are judged at the three corners below. Rows that ask for both temperature
ends are also run at -20 C and 85 C at each corner.

| corner | MOS | rppd, cap_cmim | VDD (V) | temperature (C) |
|---|---|---|---|---|
| tt | tt | typical | 1.2 | 27 |
| slow | ss | wcs | 1.08 | -20 |
| fast | ff | bcs | 1.32 | 85 |

Every testbench of the whole macro drives and loads it as in use, with the surroundings below.

| node | surroundings |
|---|---|
| VDD | source with 1 mohm in series |
| PD | source swinging 0 to VDD with 2 ns edges, through 10 kohm |
| each output | 0 V meter, then a diode-connected sg13_lv_nmos (W 4 um, L 1 um), 1 pF and 50 fF of wire |
| RDY | 20 fF |

## 4. Electrical characteristics

Each row below is a row of the specification or one of the project's own, judged by `signoff run`
on `signoff/poibias.toml` (the whole macro on its five extracted blocks, with estimated wires
between them), on the analog configurations of the five drawn blocks, each alone with its next
stage as load, and on `signoff/poibias_macro.toml` (the drawn macro's own extraction). "Worst" is
the value nearest to its limit over every corner, temperature end and mismatch sample that the
row asks for, and the run where it was found. A parenthesis at the end of a parameter names the
view that the specification requires, while the last column names the view that was simulated.
The mismatch rows take 30 fixed seeds at each named corner (`rdy_op_mc` 100). Stretch rows gate
nothing. The values below, and those of sections 5, 6, 7, 7.1, 7.2, 7.3 and 11, come from
`.ci/run` on a clean clone of commit 254a37e, in which every configuration ended SIGNOFF PASS
(README, section 9), unless a datasheet run is named.

<!-- results table: generated, begin -->
The table below was generated by `python3 -m poibias.datasheet` from signoff's values in
`build/signoff/poibias/spec/values.csv`, `build/signoff/poibias_core/spec/values.csv`,
`build/signoff/poibias_mirror/spec/values.csv`, `build/signoff/poibias_kick/spec/values.csv`,
`build/signoff/poibias_pd/spec/values.csv`, `build/signoff/poibias_rdy/spec/values.csv` and
`build/signoff/poibias_macro/spec/values.csv`, and from the rows and limits in
`signoff/poibias.toml`, `signoff/poibias.limits.toml`, `signoff/poibias_core.toml`,
`signoff/poibias_core.limits.toml`, `signoff/poibias_mirror.toml`,
`signoff/poibias_mirror.limits.toml`, `signoff/poibias_kick.toml`,
`signoff/poibias_kick.limits.toml`, `signoff/poibias_pd.toml`, `signoff/poibias_pd.limits.toml`,
`signoff/poibias_rdy.toml`, `signoff/poibias_rdy.limits.toml`, `signoff/poibias_macro.toml` and
`signoff/poibias_macro.limits.toml`.

| parameter | limit | worst (where) | unit | view |
|---|---|---|---|---|
| each output at typical, 1.2 V, 27 C: 20 uA within 10% (extracted) | 18 to 22 | 20.52 (tt) | uA | extracted |
| each output at every corner and both temperature ends, untrimmed (extracted) | 9 to 45 | 13.16 (slow, -20 C) | uA | extracted |
| output change from VDD 1.08 V to 1.32 V, as a share of the output at 1.2 V (extracted) | at most 5 | 2.778 (slow) | % | extracted |
| PD falling at the pin to all outputs within 2% of final (extracted) | at most 5 | 1.83 (slow) | us | extracted |
| supply current while PD is high (schematic) | at most 100 | 71.2 (fast) | nA | extracted |
| sigma of (IOUT0 - IOUT3) over their mean (schematic) | at most 2 | 0.2165 (tt, sigma of 30 samples) | % | extracted |
| supply current less the four delivered outputs (schematic) | at most 75 | 57.03 (tt) | uA | extracted |
| stretch: wake-up of at most 2 us | at most 2 | 1.83 (slow) | us | extracted |
| stretch: gm of a replica NMOS within 15% of its 27 C value from -20 C to 85 C | at most 15 | 1.929 (slow) | % | extracted |
| while PD is high, every output carries under 10 nA | at most 10 | 0.1834 (tt) | nA | extracted |
| while PD is high, RDY is low | at most 10 | 2.249e-05 (fast) | % of VDD | extracted |
| RDY never rises while any output is below half its final value | at least 0.5 | 0.5757 (fast) | of final | extracted |
| RDY rises within the wake-up limit after PD falls | at most 5 | 1.501 (slow) | us | extracted |
| after a supply ramp or PD falling, the loop leaves the zero-current state | at least 9 | 13.16 (slow, -20 C) | uA | extracted |
| RDY never rises while any output is below half its final value, under mismatch | at least 0.5 | 0.6438 (slow, sample 17) | of final | extracted |
| RDY rises within the wake-up limit, under mismatch | at most 5 | 1.652 (slow, sample 27) | us | extracted |
| beta-multiplier loop opened at the gate node: peak loop-gain magnitude below unity | at most 1 | 0.6105 (slow) | linear | extracted |
| start-up kick leakage into the gate node once running | at most 10 | 0.08642 (fast, 85 C) | nA | extracted |
| the power-down, wake, ready and power-up sequence at typical: broken invariants | at most 0 | 0 (tt) | count | extracted |
| the power-down, wake, ready and power-up sequence at every corner: broken invariants | at most 0 | 0 (tt; slow; fast) | count | extracted |
| Verilog-A model against the transistors: settled output current at held-out points | at most 3 | 0.1681 (fast) | % | model against transistors |
| model against the transistors: settled supply current at the model's held-out points | at most 5 | 0.5229 (slow) | % | model against transistors |
| output share when the kick releases on a wake (MK's gate KG rising through VDD/2) | 0.1 to 0.6 | 0.1646 (slow, 85 C) | of final | extracted |
| output share when comparator F trips, NBG swept with PB following (DC) | 0.62 to 0.84 | 0.7078 (slow) | of final | extracted |
| output share when comparator L trips, NBG at final and PB swept down (PB lagging, DC) | 0.85 to 0.95 | 0.9169 (fast) | of final | extracted |
| RDY never rises while any output is below half its final value, on the start-up bench's 1 us and 1 ms ramps | at least 0.5 | 0.5782 (fast, 85 C) | of final | extracted |
| a disabled output at its pin, the others running | at most 10 | 0.0542 (fast) | nA | extracted |
| the other outputs' largest deviation while one output is switched off and on again | at most 2 | 0.9076 (slow) | % | extracted |
| RDY stays high while one output is switched off and on again | at least 90 | 100 (fast) | % of VDD | extracted |
| each output at the code that the trim search chooses, at 27 C | 19.6 to 20.4 | 20.17 (tt) | uA | extracted |
| each output at the code that the trim search chooses, at 27 C, under mismatch | 19.6 to 20.4 | 20.22 (tt, sample 6) | uA | extracted |
| start-up, wake and a PD pulse at both end codes: invariants, wake, output range and kick release | at most 0 | 0 (all 8 runs) | count | extracted |
| supply current while PD is high, EN0 to EN3 all low or all high, codes 0, 18 and 31 (schematic) | at most 100 | 72.46 (fast, code 31, enables high) | nA | schematic |
| supply current while PD is high, EN0 to EN3 all low or all high, codes 0, 18 and 31 (extracted) | at most 100 | 72.38 (fast, code 31, enables high) | nA | extracted |
| N2 branch current of the drawn core alone at typical, 1.2 V, 27 C (extracted) | 9 to 11 | 10.32 (tt) | uA | extracted |
| worst output of the drawn mirror against 2 x its 10 uA reference, each corner and both temperature ends (extracted) | at most 5 | 0.9196 (slow, -20 C) | % | extracted |
| current from the drawn kick into NBG once the core runs, each corner and both temperature ends (extracted) | at most 10 | 0.08632 (fast, 85 C) | nA | extracted |
| current of one output's PMOS units on PB clamped by the drawn PD buffer, PD high, each corner and both temperature ends (extracted) | at most 10 | 1.75 (fast, 85 C) | nA | extracted |
| least output share of final at which the drawn detector raises RDY, each corner (extracted) | at least 0.5 | 0.9483 (slow) | of final | extracted |
| PD falling at the pin to every output within 2% of final, the whole drawn macro, each corner (extracted) | at most 5 | 1.818 (slow) | us | extracted |
| RDY at the settled operating point, PD low, under mismatch (drawn macro, extracted) | at least 50 | 100 (tt, sample 1) | % of VDD | extracted |
<!-- results table: generated, end -->

## 5. Wake-up and RDY timing

A wake is timed from PD crossing VDD/2 at the pin. The PD buffer releases its clamps about 25 ns
after PD falls, and the kick pulls the gate node up until a sense of the core current turns it off
at about 0.3 of final at tt. The loop then settles by itself. Wake-up ends at the last instant that
any output lies outside 2% of its final value, which is the mean of the last 5 us of a window of at
least 20 us. RDY rises when comparator F finds the N1 replica above 0.8 of the N2 replica, L finds
the output-type PMOS caught up with a half-scale N2 replica, and H finds enough supply headroom for
the outputs. RDY was never high while an output was below the share in the last column.

Under mismatch comparator F trips at 0.70 of its own chip's final output on average (DC, 40
seeds at each corner, five blocks extracted), with a sigma of 0.035 at slow, -20 C, where the
final lies 8.7 sigma away, and the least share was 0.597 (Long records, section 7). RDY was high at the
operating point of the drawn macro in all 100 seeds at tt and at slow of `rdy_op_mc` and in all
400 slow seeds of that record.

About 21 ns after PD falls, as the clamps release, each output briefly carries a reverse current of
60 to 125 nA for 120 to 380 ns (Long records, section 5), which the load must tolerate.

The figures below are the worst over every wake of the function bench in the same `signoff run`,
at each corner without mismatch. The mismatch rows of section 4 give the same figures over 30
seeds.

<!-- timing table: generated, begin -->
The table below was generated by `python3 -m poibias.datasheet` from
`build/signoff/poibias/spec/values.csv`.

| corner | wake-up (us) | PD to RDY (us) | least output share while RDY is high |
|---|---|---|---|
| tt | 1.46 | 1.20 | 0.722 |
| slow | 1.83 | 1.50 | 0.763 |
| fast | 1.29 | 1.01 | 0.576 |
<!-- timing table: generated, end -->

Section 10 shows a wake at tt and at slow.

## 6. RDY validity floor

RDY is a logic signal on VDD. It is valid, that is held low whenever the detector calls for low,
down to the RDY floor, the lowest supply at which the detector still holds RDY below VDD/2. Below
the floor no logic on that supply has a meaning. Each function run measures the floor on its
closing ramp, VDD falling to 0.05 V over 125 us with PD low. A floor of 0.05 V means that RDY
stayed low to the end of the ramp.

<!-- floor table: generated, begin -->
The table below was generated by `python3 -m poibias.datasheet` from the function runs' `post.log`
in `build/signoff/poibias/spec/function/`.

| corner | RDY floor (V) | mismatch samples | highest floor of the samples (V) |
|---|---|---|---|
| tt | 0.05 | 30 | 0.05 |
| slow | 0.05 | 30 | 0.05 |
| fast | 0.05 | 0 | none run |
<!-- floor table: generated, end -->

## 7. Power-down and modes

PD high clamps the core's gate node NBG to VSS and the mirror gate PB to VDD, opens the N2 footer,
holds the kick off and resets both comparators, so every output carries leakage only and RDY is
low. The rows "while PD is high" and "supply current while PD is high" in section 4 give the
limits and the worst values. PD acts at once, and its release is delayed by about 25 ns inside the
PD buffer, so that any PD pulse, even one of 3 ns, lasts long enough for the clamps and the
detector resets. The function bench applies PD pulses of 3, 20 and 200 ns and raises PD again
during a wake before the kick releases, at RDY and at 90% settled. The function rows of section 4
count no broken invariant in any of these cases at any corner.

The power-down supply current depends on the static pins. The table below gives it at the fast
corner, 85 C, where the specification holds it (100 nA), with EN0 to EN3 all low or all high and
at codes 0, 18 and 31, from the `pd_state` runs (rows `pd_pins` and `pd_pins_sch`) of the CI run
named in section 4: PD high from the start, the supply ramped in 10 us, the mean over 90 to
100 us, with each EN and TRIM pin driven through 10 kohm from the supply or from ground.

| EN0 to EN3 | code 0 (nA) | code 18 (nA) | code 31 (nA) | view |
|---|---|---|---|---|
| all low | 65.2 | 65.9 | 66.9 | extracted |
| all high | 70.7 | 71.4 | 72.4 | extracted |
| all low | 65.4 | 66.0 | 67.0 | schematic |
| all high | 70.8 | 71.5 | 72.5 | schematic |

Each high TRIM bit adds about 0.3 nA, and each disabled output takes about 1.4 nA off. Mixed enable
states were not run; each output has its own drivers, so their current is expected between the two
lines.

### 7.1 Supply current

The specification holds the supply current less the delivered outputs at tt, 27 C (75 uA). It
grows with the outputs when hot and at the fast corner, so the table below gives it at every
corner and both temperature ends, from the `bias` runs of the same CI run (the bench runs there
for the output-range row), with the four outputs added for the supply current in all. The block
split and the model's card come from the model bench's block run, in which each of the five
blocks has its own supply meter.

<!-- supply table: generated, begin -->
The tables below were generated by `python3 -m poibias.datasheet` from the `bias` runs' `post.log`
and the `model` bench's `command.log` in `build/signoff/poibias/spec/`. The worst supply current
less the outputs is 91.5 uA (222.8 uA in all) at fast, 85 C.

| corner | temperature (C) | supply less outputs (uA) | supply in all (uA) |
|---|---|---|---|
| tt | 27 | 57.0 | 139.1 |
| tt | -20 | 44.5 | 107.7 |
| tt | 85 | 76.1 | 186.6 |
| slow | -20 | 36.7 | 89.3 |
| slow | 85 | 63.9 | 157.2 |
| fast | -20 | 54.1 | 129.8 |
| fast | 85 | 91.5 | 222.8 |

Each block's own supply current, settled with PD low at the corner's own point (the model bench's
block run):

| corner | core (uA) | detector (uA) | kick (uA) | PD buffer (uA) | sum (uA) |
|---|---|---|---|---|---|
| tt | 25.72 | 30.32 | 0.97 | 0.01 | 57.03 |
| slow | 16.57 | 19.33 | 0.81 | 0.00 | 36.71 |
| fast | 41.02 | 49.28 | 1.04 | 0.14 | 91.48 |

The model's supply card, fitted from the same block run, and its agreement with the macro:

| corner | i_overhead (uA) | i_pd (nA) | i_off (nA) | rdy_share | supply, model against macro (%) | PD current, model against macro (%) | RDY delay, model less macro (ns) |
|---|---|---|---|---|---|---|---|
| tt | 57.03 | 3.66 | 0.000 | 0.9533 | 0.319 | 1.68 | 12.4 |
| slow | 48.69 | 1.57 | 0.000 | 0.9497 | 0.523 | 3.51 | 14.7 |
| fast | 67.49 | 59.20 | 0.031 | 0.9444 | 0.262 | 0.11 | 9.3 |
<!-- supply table: generated, end -->

The detector takes about half of the overhead, 30.2 uA at tt, most of it in comparator F's
full-scale N2 replica. A smaller F was tried and not taken: a half-width replica tripped out
of its band, and a half-scale N2 side, which kept the ratio's mismatch, made RDY up to 1.1 us later
in the slow mismatch tails (Design failures, F20).

The kick's leakage into the core's gate node is the specification's kick row (section 4, under
10 nA; `kick.leak_na` on the macro and `kick_leak_drawn` on the drawn kick alone). Its own supply
current while the core runs is a separate figure, about 1 uA (the kick column above): the sense
PMOS on PB works against the five-device pull-down on S for as long as the core runs. Both are
measured, and only the leakage has a limit.

### 7.2 Per-output enables

EN0 to EN3 each steer one output's current, to its pin when high and to VSS inside the macro when
low. The output's four units drain into a node Dk that two PMOS of one size switch between the two,
so the units stay saturated in either state and Dk moves by only 20 to 40 mV. The gate drivers turn
a switch on in 0.5 to 2 ns and off in tens of ns, so one switch is always on. A 230 fF capacitor on
each Dk keeps a switch-over from reaching the other outputs through the drawn tracks. A disabled
output therefore still draws its 20 uA from VDD, and while PD is low the macro's supply current
does not change with the enables. While PD is high it does, by a few nA: the power-down table in
section 7 gives it with the enables low and high. PD turns every output off whatever the enables.
RDY looks at the core's replicas, not at the pins, so it counts only the enabled outputs.

The table below gives the project's own enable rows from `benches/en.sp` (output 0 switched off
at 35 us and on at 55 us, the others running), in the CI run named in section 4. Every figure in
this section assumes each EN pin driven as PD is: a source with 2 ns edges through 10 kohm. The
rows run on the five extracted blocks with estimated wires between them, which hold none of the
top cell's pin tracks.

| corner | `en_off`: disabled output (nA) | `en_glitch`: other outputs' largest move (%) | `en_rdy`: RDY's lowest (% of VDD) | turn-off (ns) | turn-on (ns) |
|---|---|---|---|---|---|
| tt | 0.011 | 0.65 | 100.0 | 3.0 | 20.7 |
| slow | 0.008 | 0.91 | 100.0 | 3.9 | 24.9 |
| fast | 0.054 | 0.56 | 100.0 | 2.4 | 16.1 |

The limits are 10 nA, 2% and 90% of VDD, and on the five extracted blocks all three rows are met at
every corner. On the drawn macro, a 2 ns EN edge couples through the adjacent pin tracks into the
neighbouring output's pin beyond 2% at the edge (EN0's track runs beside IOUT3's on the lower
edge); the project's benches do not switch the enables on the drawn macro's extraction. Turn-off
and turn-on run from EN0 crossing VDD/2 to the last instant the output is outside 2% of zero or of
its value before the switch-over.

The datasheet run `datasheet/enable.sp` (`signoff sim datasheet/datasheet.toml enable` at tt on the
sources of commit 5b0d45f, extracted) shows the remaining cases.

- All four outputs disabled at 35 us and enabled at 45 us: each fell to 2% of its value 3 ns
  after EN crossed VDD/2 and carried under 0.2 nA from 36 us on, the supply current stayed at
  139.1 uA, RDY stayed high, and each output was back within 2% 21 ns after the enables rose.
- EN1 low from 60.5 to 61.5 us, during a wake from PD at 60 us: the other outputs woke as usual,
  RDY rose 1.26 us after PD fell with IOUT1 at zero, and IOUT1 came on within 2% when EN1 rose.
- EN2 low from 85 to 95 us, during a supply collapse (VDD to 0 V from 80 to 81 us, back from 91
  to 92 us): RDY rose 0.90 us after the supply returned with IOUT2 at zero, the other outputs
  were within 2% 1.04 us after it, and IOUT2 came on when EN2 rose, moving IOUT1 by 1.67% for a
  few ns.

### 7.3 Trim code

TRIM4 to TRIM0 set a binary code that shorts segments of R in the core and, with the same
segments and switches, of R' in comparator F and 2R'' in comparator L, so the detector's trip
shares do not move with the code. A higher code gives more current. The default code 18 gives
today's R (8.46 kohm), and every row of section 4 is judged there. The switches sit at R's VSS
end with VDD on their gates: 24 to 39 ohm each (ss, 85 C the highest), +0.3 %/K, and each
segment is sized so that it less its switch counts in binary. The PD buffer passes the code to
the switches only while PD is low, so the TRIM pins carry one small gate each and the switches'
gate leakage (about 39 nA a high bit at ff, 85 C) never reaches the power-down supply.

The table below gives the mean output current at a few codes at 27 C and each corner's supply,
from `signoff sim datasheet/datasheet.toml codes` on the sources of commit d2ad0cc (extracted, one
run a corner and temperature that steps through all 32 codes), and the plot gives all 32 codes
at -20, 27 and 85 C.

| corner | code 0 | 4 | 8 | 12 | 16 | 18 (default) | 20 | 24 | 28 | 31 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (1.2 V) | 15.46 | 16.40 | 17.41 | 18.58 | 19.79 | 20.52 | 21.25 | 22.85 | 24.73 | 26.38 |
| slow (ss, 1.08 V) | 12.99 | 13.77 | 14.63 | 15.60 | 16.65 | 17.24 | 17.86 | 19.21 | 20.77 | 22.11 |
| fast (ff, 1.32 V) | 18.43 | 19.56 | 20.76 | 22.17 | 23.58 | 24.47 | 25.34 | 27.23 | 29.51 | 31.56 |

Currents in uA.

![Output current against trim code](plots/trim_codes.png)

Code 0 gives 0.753 times and code 31 1.282 to 1.289 times the default's current at every corner,
within the 0.72 and 1.30 that keep the ends inside 9 to 45 uA: 9.90 uA at slow, -20 C, code 0
and 42.36 uA at fast, 85 C, code 31. Every step of one code is 0.45 to 2.39% of the current over
all nine corner and temperature points, the largest from code 30 to 31. The code hardly touches
the temperature slope: from -20 to 85 C the current rises by 0.529, 0.534 and 0.534 %/K at
codes 0, 18 and 31 at tt (0.518 to 0.547 %/K over the corners). gm over temperature was run at
the default code only (section 4, `gm_temp`), and not at the end codes.

The code must be changed while PD is high. A change while running is safe, as the run below
shows: `datasheet/codestep.sp` at tt (extracted, on the sources of commit d2ad0cc) steps the code
from 18 to 31 at 35 us and to 0 at 50 us with PD low. The outputs went from 20.52 to 26.38 uA and then to 15.46 uA, each within 2% of its new
value 0.60 and 0.90 us after the step, and RDY stayed high throughout: the detector's replicas
follow the code, so it does not drop and re-qualify.

The trim search (`python3 -m poibias.trim`, the `trim` bench) runs at the corner's process and
supply and 27 C. It settles the macro at the default code, predicts the code for 20 uA from the
resistor law, and settles that code and its neighbours in one run that steps the code from slot
to slot, walking on until the best code measured is flanked by worse ones. It picks the code
whose worst output is nearest 20 uA.

The table below gives the trim search's result at each corner in the CI run named in section 4
(`trim_iout`), and over 30 fixed seeds at tt (`trim_iout_mc`), against 19.6 to 20.4 uA.

| case | chosen code | trimmed outputs (uA) | worst error (%) | codes settled |
|---|---|---|---|---|
| tt | 17 | 20.17 | 0.83 | 4 |
| slow (ss, 1.08 V) | 26 | 19.97 | 0.15 | 6 |
| fast (ff, 1.32 V) | 5 | 19.89 | 0.53 | 4 |
| tt, 30 seeds | 14 to 19 | 19.79 to 20.22 | 1.08 at most | 3 to 6 |

The end codes hold the macro's rows at the outer corners too: `trim_ends` counted no broken
invariant, wake, output range or kick release at codes 0 and 31 at slow and fast, each at -20
and 85 C (8 runs, the CI run of section 4). The outputs there ran from 9.90 uA (slow, -20 C,
code 0) to 42.36 uA (fast, 85 C, code 31), within 9 to 45 uA, and the kick released at 0.134
(slow, 85 C, code 31) to 0.569 (fast, -20 C, code 0) of final, within 0.10 to 0.60 (design review
R17). The cascode NC2 keeps 43 mV of VDS at slow, 85 C, code 31, the highest current at the lowest
headroom, against 169 mV at code 0 (the design review gives 66 mV at the default code). It is close
to the edge of saturation at that one point, and every row still holds there.

## 8. Charge delivered when PD rises

When PD rises, each output first delivers a short current spike and then falls to leakage. The
spike begins about 1.2 ns after the PD crossing at tt, when the PD buffer switches, and whatever
the output feeds receives its charge. The deck `datasheet/pdcharge.sp` settles the macro with PD
low for 30 us after the supply ramp and then raises PD through 10 kohm with a 2 ns edge. Each
output's current is integrated from the PD crossing at VDD/2 until it falls below 1% of its final
value. The peak is given as a multiple of the final current, the spike width is the time above 110%
of final, and the duration runs to the 1% point. The figures are the largest of the four outputs.
The runs are transistor-level, with all five blocks extracted.

<!-- charge table: generated, begin -->
The table below was generated by `python3 -m poibias.datasheet` from the waveforms in
`build/signoff/datasheet.sim.pdcharge/spec/pdcharge/`, written by `signoff sim
datasheet/datasheet.toml pdcharge --corner tt,slow,fast`.

| corner | final (uA) | charge (fC) | peak (x final) | spike width (ns) | duration (ns) |
|---|---|---|---|---|---|
| tt | 20.52 | 99 | 1.22 | 1.26 | 7.7 |
| slow | 13.16 | 74 | 1.09 | 0.00 | 9.0 |
| fast | 32.81 | 155 | 1.37 | 1.62 | 7.8 |
<!-- charge table: generated, end -->

PB rises monotonically throughout the spike (a one-off run of the same deck at tt with PB probed),
so the spike is no mirror current. It is the channel charge of the output units, which leaves
partly through their drains while the clamp pulls PB up. The tail below about a quarter of final
is the output units in weak inversion as PB approaches VDD.

## 9. Area

Every block is drawn, and each area is the bounding box reported by that block's own signoff run
(`CELL.area_um2`). The macro's is that of the drawn top cell, with its five blocks, the channels
between them and the VDD and VSS straps. A device's footprint is its drawn size grown by its
overheads: 0.6 um on the width and 1.0 um on the length of a MOS (contacts and active overlap),
0.6 um and 1.6 um on a poly resistor (its heads), and 1.2 um each way on a MIM capacitor (plate
enclosure). The core's ratio of area to footprint is the lowest, because most of its footprint is
its 30 x 30 um MIM capacitor, drawn over the devices.

<!-- area table: generated, begin -->
The table below was generated by `python3 -m poibias.datasheet` from the device sizes in `ip/` and
the area figure of each block's own signoff run (`build/signoff/CONFIGURATION/report.json`).

| block | devices | footprint (um2) | area (um2) | source |
|---|---|---|---|---|
| `poibias_core` | 36 | 1763 | 2157 | drawn (1.22 x footprint) |
| `poibias_mirror` | 68 | 1131 | 2234 | drawn (1.98 x footprint) |
| `poibias_kick` | 13 | 127 | 613 | drawn (4.84 x footprint) |
| `poibias_pd` | 45 | 209 | 620 | drawn (2.97 x footprint) |
| `poibias_rdy` | 132 | 1983 | 4394 | drawn (2.22 x footprint) |
| `poibias` |  |  | 15562 | drawn, five blocks and wires |
<!-- area table: generated, end -->

## 10. Plots

The plots are drawn by `python3 -m poibias.plots` (`make datasheet`) into `docs/plots/`. In the
sweeps each line is the mean of the four outputs, and a shaded band spans them. Without mismatch
the band is narrower than the line.

![Output current against temperature](plots/iout_temp.png)

The sweeps and the Monte Carlo spread below are the long records of the build with the core and
the mirror drawn, before the kick, the PD buffer and the detector were drawn (Long records). They
were not rerun with all five blocks extracted. The output current is set by the core and the
mirror alone, whose drawings did not change, and the CI run's extracted figures of section 4
agree with them at the corners.

*Output current against temperature at each corner's VDD. Run: `make records-temp`, which runs
`signoff sim records/records.toml bias` at tt, slow and fast from -20 to 85 C in steps of 5 C,
transistors with the core and the mirror extracted.*

![Output current against VDD](plots/iout_vdd.png)

*Output current against VDD at each corner's temperature. Run: `make records-vdd`, which runs
`signoff sim records/records.toml bias` at tt, slow and fast from 1.08 to 1.32 V in steps of
20 mV, transistors with the core and the mirror extracted.*

![Wake at tt](plots/wake_tt.png)

![Wake at slow](plots/wake_slow.png)

*A wake with RDY at tt and at slow. The dashed lines mark wake-up (all outputs within 2% of final)
and RDY rising. Run: `signoff sim datasheet/datasheet.toml wake --corner tt,slow` (deck
`datasheet/wake.sp`), transistors with all five blocks extracted.*

![Monte Carlo spread](plots/mc.png)

*Monte Carlo spread at tt of the four outputs (left, stacked) and of the least output share while
RDY is high on one wake after power-up (right). Run: `make records-mc`, which runs the `bias` and
`wake` benches of `records/records.toml` at tt with 200 fixed-seed samples, transistors with the
core and the mirror extracted. The function bench of section 5 takes the least share over every
event of its sequence, which is why its figure is lower.*

The layout pictures come from `make plots`, rendered from the GDS files that `make layout` draws.

![poibias layout](layout_top.png)

*The macro: the PD buffer (upper left) and the kick (lower left), the core (upper middle) over the
mirror, and the ready detector (right), with the Metal5 VDD strap along the top and VSS along the
bottom.*

![poibias_core layout](layout_core.png)

![poibias_mirror layout](layout_mirror.png)

![poibias_rdy layout](layout_rdy.png)

![poibias_kick layout](layout_kick.png)

![poibias_pd layout](layout_pd.png)

## 11. Model view

The behavioural view is `model/poibias.va`, a continuous-time Verilog-A model for OpenVAF that uses
`ddt` and smooth functions only. `make model` compiles it to `build/model/poibias.osdi`, which
ngspice loads with `osdi` in its `.spiceinit`. The module `poibias` has the macro's 17 pins in
the macro's order. Each output's settled current is

```
I(VDD, T, c) = iout_nom (1 + tc1 dT + tc2 dT^2 + line dV + line_tc dV dT) exp(code_k1 dc + code_k2 dc^2)
dV = VDD - 1.2 V, dT = T - 27 C, dc = c - 18
```

with c the code that the TRIM pins give. A disabled output (ENk low) carries only `i_off`, and its
current goes to VSS inside the model, so the supply current does not change. With PD high the
model draws `i_pd`, fitted with the enables high, whatever the enables; the macro draws about
5.5 nA less with all four low at fast, 85 C (section 7).

multiplied by the output share, a state that follows a first-order rise with time constant `tau`
after a delay `t_delay` from PD falling, and falls within `t_off` (2 ns) when PD rises. Each output
is a current source from VDD with a soft compliance knee (`v_knee`, 50 mV) below VDD. RDY is VDD
times a logistic of the share about `rdy_share`, through `r_rdy`, and is low while PD is high or
VDD is below `vdd_min`.

The `model` bench (`python3 -m poibias.modelbench`, a command bench of `signoff/poibias.toml`)
makes the card at each corner from block runs only. The core feeding the mirror
(`benches/model_blocks.sp`) settles at VDD 1.10 and 1.30 V and at -15, 10, 45 and 80 C, and
`poibias.fit` fits the five current terms to those eight points by least squares. All five blocks,
each on its own supply meter (`benches/model_wake.sp`), then wake once from PD high at the
corner's own VDD and temperature. `t_delay` and `tau` place a first-order rise through the
instants at which the outputs pass 0.5 and 0.98 of final, so the model's wake-up time is that
run's. `rdy_share` is that rise's share at the instant RDY rises in the run, so the model's RDY
delay is the run's too. `i_pd` and `i_off` are the supply and output currents over the last 10 us
of PD high, and `i_overhead` the settled supply current less the outputs and `i_pd`, scaled to
1.2 V and 27 C. The bench then settles the whole macro in transistors (`benches/bias.sp`) and the
fitted model (`benches/model_va.sp`) at 1.08 V and -20 C, 1.2 V and 27 C, and 1.32 V and 85 C,
off the fit grid, and reports the largest difference of any output as `model.err_pct` and of the
supply current as `model.ivdd_err_pct`. Both also wake once from PD high at the corner's point
(`benches/model_pdwake.sp`), for the PD-high current at the VDD pin (`model.pd_err_pct`) and the
RDY delay (`model.rdy_err_ns`). The fitted supply card and these figures are in section 7.1.
`code_k1` and `code_k2` come from the core and mirror settled at codes 0, 18 and 31 at the
corner's supply and 27 C, and the bench settles the macro (`benches/trim_point.sp`) and the model
at codes 0 and 31 there. The largest difference of any output, `model.code_err_pct`, was 0.065,
0.025 and 0.089% at tt, slow and fast in the CI run named in section 4, with `code_k1` 0.0178,
0.0177 and 0.0180 and `code_k2` 1.16e-4, 1.09e-4 and 1.22e-4.

<!-- model table: generated, begin -->
The table below was generated by `python3 -m poibias.datasheet` from the `model` bench's figures in
`build/signoff/poibias/spec/model/CORNER/command.log`.

| corner | iout_nom (uA) | tc1 (ppm/K) | tc2 (ppm/K2) | line (%/V) | line_tc (ppm/(V K)) | t_delay (ns) | tau (ns) | fit residual (%) | model against macro (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 20.508 | 5381 | 10.15 | 9.44 | 444 | 280 | 297 | 0.031 | 0.078 |
| slow | 17.470 | 5498 | 10.20 | 10.69 | 469 | 471 | 344 | 0.033 | 0.103 |
| fast | 24.250 | 5308 | 10.18 | 8.46 | 421 | 252 | 263 | 0.032 | 0.168 |
<!-- model table: generated, end -->

The parameters that no block run can fit keep the defaults below.

| parameter | default | meaning |
|---|---|---|
| `vdd_min` | 0.9 V | below this VDD the model's loop is stopped and RDY is low |
| `t_off` | 2 ns | fall of the outputs and of the wake delay when PD rises |
| `v_knee` | 50 mV | output compliance knee below VDD |
| `r_rdy` | 1 kohm | RDY driver |

In the plot below, on the card fitted at tt (`make example` and `signoff sim
datasheet/datasheet.toml wake` on the sources of commit d2ad0cc), the model wakes in 1.43 us and
raises RDY at 1.29 us, as the transistors do (1.43 and 1.28 us), since the block run that sets both now holds
the ready detector and its load on PB and NBG. The model leaves out the charge spike of section 8
and the brief reverse current of the outputs after PD falls (Long records, section 5). Its output
has no output resistance beyond its knee. It holds for loads like the benches' diode-connected
NMOS.

![Model against transistors](plots/model_wake.png)

*The first wake of the example deck `model/example.sp` on the card fitted at tt (`make example`,
which runs `signoff sim signoff/poibias.toml model --corner tt`), against the transistors' wake of
`datasheet/wake.sp` at tt (all five blocks extracted). Both decks hold PD high through a 10 us
supply ramp and drop it at 20 us through 10 kohm.*

## 12. Regeneration

`make datasheet` reruns the charge and wake decks through `signoff sim
datasheet/datasheet.toml`, redraws every plot, and rewrites each generated table with `python3 -m
poibias.datasheet`. It reads the results of the last `make signoff` and the records of `make
records`, and it stops with an error when any of them is missing.
