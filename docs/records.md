# poibias long records

poibias is a power-down-capable constant-gm bias macro for IHP SG13G2. A K = 4 beta-multiplier core
feeds four 20 uA PMOS outputs (IOUT0 to IOUT3), PD powers the macro down, and RDY says when the
outputs can be used. CI judges the macro at three corners. The records below sweep temperature,
supply, supply ramp, PD pulse width and mismatch in finer steps than CI can afford, and each one
comes from a make target that runs outside CI.

## 1. Runs

Every record is a set of `signoff sim` runs of the scratch configuration `records/records.toml`
(configuration name `records`). It includes `signoff/poibias.toml`, and with it the locked limits,
corners, simulator options and benches, and adds three benches of its own (`ramp`, `pulse` and
`wake`, decks in `records/`) with four rows that print a verdict on them. The core and the mirror
are simulated from their extracted netlists (capacitance, extracted by Magic from the layouts of
`make layout`), and the kick, the PD buffer and the ready detector from their schematics. signoff
labels such a run "schematic" because three leaves are not drawn. The collector,
`python3 -m poibias.records`, refuses any run whose netlist lacks either extracted block.

Every deck feeds VDD through 1 mohm and PD through 10 kohm. Each output drives the next stage of the
benches (a diode-connected W 4 / L 1 NMOS with 1 pF and 50 fF), and RDY drives 20 fF. The corners
are those of the locked limits.

| corner | MOS | rppd, cmim | VDD (V) | temp (C) |
|---|---|---|---|---|
| tt   | tt | typical | 1.2  |  27 |
| slow | ss | wcs     | 1.08 | -20 |
| fast | ff | bcs     | 1.32 |  85 |

Each target runs `signoff sim` with `-j 3` into its own folder under `build/records/`, then the
collector, which checks that every expected run is there, finished and printed each figure once as
a finite number, and writes the CSV file. signoff exits with status 1 whenever a row misses. The
locked rows `iout_typ` and `overhead` are held at tt only and miss by design at slow and fast, so
the targets accept that status and leave the verdict to the collector.

The times below were taken with the shell's `time` on the `signoff sim` commands of each target, on
an 8-core machine shared with other work. CPU is user plus system time of signoff and its children
(Magic, ngspice and the post-processors).

| target | runs | output | wall (s) | CPU (s) |
|---|---|---|---|---|
| `make records-temp` | 66 | `build/records/temp.csv` | 155 | 449 |
| `make records-vdd`  | 39 | `build/records/vdd.csv`  |  95 | 242 |
| `make records-ramp` | 15 | `build/records/ramp.csv` | 107 | 240 |
| `make records-pd`   | 30 | `build/records/pd.csv`   | 230 | 663 |
| `make records-mc`   | 203 bias, 200 wake | `build/records/mc.csv` | 1312 | 3873 |
| `make records-rdy`  | 120 fshare, 400 rdy_op | `build/records/rdy-share.csv`, `build/records/rdy-op.csv` | 2738 | 6009 |

The first five targets together took 1899 s of wall time and 5467 s of CPU time in these runs.
`make records-rdy` came later (section 7); its time is that of its two `signoff sim` commands, run
beside a CI run on the same machine. Each target also draws both layouts again, in about 3 s.

## 2. Output current against temperature

The output current was recorded from -20 to 85 C in 5 C steps at each corner's own VDD, with the
`bias` bench:

```
signoff sim records/records.toml bias --corner tt,slow,fast \
  --at temp=-20,-15,-10,-5,0,5,10,15,20,25,30,35,40,45,50,55,60,65,70,75,80,85 \
  --samples 0 -j 3 --out build/records/temp
```

The bench powers VDD up in 10 us with PD low, and each output's value is its mean over the last
5 us of a 60 us run. Every run was flat within 0.2 % there. The four outputs agreed to the six
digits printed in every run, so the table gives one value for each corner and temperature.

| temp (C) | tt, 1.2 V (uA) | slow, 1.08 V (uA) | fast, 1.32 V (uA) |
|---|---|---|---|
| -20 | 15.839 | 13.193 | 19.040 |
| -15 | 16.294 | 13.588 | 19.574 |
| -10 | 16.760 | 13.992 | 20.121 |
|  -5 | 17.236 | 14.404 | 20.680 |
|   0 | 17.722 | 14.824 | 21.252 |
|   5 | 18.219 | 15.254 | 21.836 |
|  10 | 18.727 | 15.692 | 22.433 |
|  15 | 19.245 | 16.139 | 23.042 |
|  20 | 19.773 | 16.594 | 23.663 |
|  25 | 20.311 | 17.059 | 24.297 |
|  30 | 20.861 | 17.532 | 24.943 |
|  35 | 21.420 | 18.013 | 25.602 |
|  40 | 21.990 | 18.504 | 26.272 |
|  45 | 22.570 | 19.003 | 26.955 |
|  50 | 23.160 | 19.511 | 27.650 |
|  55 | 23.760 | 20.027 | 28.356 |
|  60 | 24.370 | 20.551 | 29.074 |
|  65 | 24.990 | 21.083 | 29.803 |
|  70 | 25.620 | 21.623 | 30.544 |
|  75 | 26.259 | 22.169 | 31.296 |
|  80 | 26.908 | 22.722 | 32.059 |
|  85 | 27.567 | 23.279 | 32.832 |

The current rises steadily with temperature, by 0.112 uA/K at tt (0.54 %/K of the 27 C value),
0.096 uA/K at slow and 0.131 uA/K at fast. Over the whole sweep it stays between 13.19 and
32.83 uA.

## 3. Output current against VDD

The output current was recorded from 1.08 to 1.32 V in 0.02 V steps at each corner's process and
temperature, with the `bias` bench and one command per corner:

```
signoff sim records/records.toml bias --corner tt --at vdd=1.08,1.10,...,1.32 --at temp=27 \
  --samples 0 -j 3 --out build/records/vdd-tt
```

slow ran at -20 C and fast at 85 C in the same way. The temperature is given on the command line
because the locked row `iout_range` otherwise adds runs at -20 and 85 C to every point (section 7).
The four outputs again agreed to the digits printed.

| VDD (V) | tt, 27 C (uA) | slow, -20 C (uA) | fast, 85 C (uA) |
|---|---|---|---|
| 1.08 | 20.317 | 13.193 | 32.236 |
| 1.10 | 20.355 | 13.225 | 32.310 |
| 1.12 | 20.392 | 13.255 | 32.373 |
| 1.14 | 20.428 | 13.285 | 32.430 |
| 1.16 | 20.463 | 13.313 | 32.481 |
| 1.18 | 20.497 | 13.341 | 32.531 |
| 1.20 | 20.530 | 13.368 | 32.578 |
| 1.22 | 20.562 | 13.393 | 32.623 |
| 1.24 | 20.593 | 13.419 | 32.667 |
| 1.26 | 20.623 | 13.443 | 32.710 |
| 1.28 | 20.653 | 13.466 | 32.752 |
| 1.30 | 20.682 | 13.489 | 32.792 |
| 1.32 | 20.710 | 13.511 | 32.832 |

From 1.08 to 1.32 V the current rises by 1.91 % (tt), 2.38 % (slow) and 1.83 % (fast) of its
1.2 V value. The curve is smooth and slightly concave at every corner, and the tt and slow ends
agree with the `line` bench figures in the Results section of poibias.

## 4. Supply ramps

The power-up was recorded with linear supply ramps of 1 us, 10 us, 100 us, 1 ms and 10 ms at each
corner, with the deck `records/ramp.sp`:

```
signoff sim records/records.toml ramp --corner tt,slow,fast --at ramp=1u,10u,100u,1m,10m \
  --samples 0 -j 3 --out build/records/ramp
```

VDD rises from 0 V to the corner's VDD over the ramp with PD held low, and the run ends 40 us
after the ramp. The transient step is held to at most 0.25 us throughout, as in the function bench,
because longer steps stopped ngspice where a comparator switched in a slow ramp (Design failures,
F16). Each 10 ms ramp therefore took about 40 500 time points and 51 to 53 s. Every ramp ran in
transistors, and none was left to the model.

The figures are defined as follows. The loop has started when every output's final value (its mean
over the last 5 us) is flat within 0.2 % and lies within 9 to 45 uA. Settling runs from the end of
the ramp to the last instant any output is outside 2 % of its final value. RDY counts as high where
it exceeds VDD(t)/2 with VDD at or above 0.05 V, the RDY floor that the function bench measured at
every corner. rdy_frac is the least output share of final at any instant RDY is high, and the RDY
rise is its last rising crossing, timed from the start of the ramp.

| corner | ramp | loop started | each output (uA) | settling after the ramp (us) | RDY rise (us) | VDD at RDY rise (V) | rdy_frac | RDY high at the end | errors | run (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt   | 1 us   | yes | 20.530 | 1.11  | 1.894 | 1.200 | 0.958 | yes | 0 |  7 |
| tt   | 10 us  | yes | 20.530 | 0     | 7.024 | 0.843 | 0.924 | yes | 0 |  6 |
| tt   | 100 us | yes | 20.530 | 0     | 65.57 | 0.787 | 0.889 | yes | 0 |  6 |
| tt   | 1 ms   | yes | 20.530 | 0     | 649.1 | 0.779 | 0.880 | yes | 0 |  8 |
| tt   | 10 ms  | yes | 20.530 | 0     | 6483  | 0.778 | 0.879 | yes | 0 | 52 |
| slow | 1 us   | yes | 13.193 | 1.48  | 2.283 | 1.080 | 0.964 | yes | 0 |  8 |
| slow | 10 us  | yes | 13.193 | 0     | 8.527 | 0.921 | 0.957 | yes | 0 |  7 |
| slow | 100 us | yes | 13.193 | 0     | 77.84 | 0.841 | 0.961 | yes | 0 |  7 |
| slow | 1 ms   | yes | 13.193 | 0     | 772.0 | 0.834 | 0.958 | yes | 0 |  9 |
| slow | 10 ms  | yes | 13.193 | 0     | 7707  | 0.832 | 0.957 | yes | 0 | 53 |
| fast | 1 us   | yes | 32.832 | 0.918 | 1.673 | 1.320 | 0.946 | yes | 0 |  6 |
| fast | 10 us  | yes | 32.832 | 0     | 6.491 | 0.857 | 0.863 | yes | 0 |  5 |
| fast | 100 us | yes | 32.832 | 0     | 61.50 | 0.812 | 0.826 | yes | 0 |  5 |
| fast | 1 ms   | yes | 32.832 | 0     | 610.8 | 0.806 | 0.819 | yes | 0 |  7 |
| fast | 10 ms  | yes | 32.832 | 0     | 6103  | 0.806 | 0.819 | yes | 0 | 51 |

Every ramp started the loop and ended with RDY high. The least output share while RDY was high was
0.819 (fast, 10 ms), well above the 0.5 of the ready invariant. After a 1 us ramp the outputs settle within 1.5 us of the ramp's end.
On ramps of 10 us and longer the outputs follow the supply and are within 2 % of final when the
ramp ends, and RDY rises during the ramp itself, at 0.78 V (tt), 0.83 V (slow) and 0.81 V (fast)
on the 10 ms ramp.

## 5. PD pulses

PD pulses of 1 ns to 1 us were recorded from a settled PD-low state at each corner, with the deck
`records/pulse.sp`:

```
signoff sim records/records.toml pulse --corner tt,slow,fast \
  --at width=1n,2n,5n,10n,20n,50n,100n,200n,500n,1u --samples 0 -j 3 --out build/records/pd
```

VDD ramps up in 10 us with PD low and the outputs settle until 50 us. PD is then high for the set
width between the midpoints of 100 ps edges at the source, and the run ends 30 us after the pulse.
Every run was settled within 0.2 % before the pulse and at its end. Shares are of the final values
over the last 5 us. The least share is taken while PD is high at the pin (during) and from PD
falling to the end (after), and the greatest share from PD rising to the end. The wake runs from PD
falling at the pin to the last instant any output is outside 2 % of final. The RDY fall is timed
from PD rising and the RDY return (RDY's last rise) from PD falling. rdy_frac is the least output
share at any instant RDY is high from PD rising to the end.

| corner | pulse (ns) | at the pin (ns) | least share during | least share after | greatest share | wake (us) | RDY fall (ns) | RDY back (us) | rdy_frac | errors |
|---|---|---|---|---|---|---|---|---|---|---|
| tt   |    1 |   0.986 | 0.9337    | -0.0035 | 2.694 | 1.438 | 1.23 | 1.136 | 0.934 | 0 |
| tt   |    2 |   1.986 | 0.9337    | -0.0037 | 2.694 | 1.439 | 1.23 | 1.142 | 0.934 | 0 |
| tt   |    5 |   4.985 | 0.07513   | -0.0042 | 2.694 | 1.441 | 1.23 | 1.154 | 0.934 | 0 |
| tt   |   10 |   9.985 | 0.0124    | -0.0046 | 2.694 | 1.443 | 1.23 | 1.170 | 0.934 | 0 |
| tt   |   20 |  19.985 | 0.004894  | -0.0050 | 2.694 | 1.445 | 1.23 | 1.191 | 0.934 | 0 |
| tt   |   50 |  49.985 | 0.001428  | -0.0055 | 2.694 | 1.451 | 1.23 | 1.217 | 0.934 | 0 |
| tt   |  100 |  99.985 | 0.0005857 | -0.0055 | 2.694 | 1.455 | 1.23 | 1.230 | 0.934 | 0 |
| tt   |  200 | 199.985 | 0.0002549 | -0.0052 | 2.694 | 1.459 | 1.23 | 1.237 | 0.934 | 0 |
| tt   |  500 | 499.985 | 9.189e-05 | -0.0049 | 2.694 | 1.461 | 1.23 | 1.240 | 0.934 | 0 |
| tt   | 1000 | 999.985 | 4.417e-05 | -0.0048 | 2.694 | 1.462 | 1.23 | 1.240 | 0.934 | 0 |
| slow |    1 |   0.982 | 0.9945    | -0.0047 | 2.665 | 1.797 | 1.96 | 1.409 | 0.934 | 0 |
| slow |    2 |   1.982 | 0.939     | -0.0054 | 2.678 | 1.806 | 1.88 | 1.418 | 0.934 | 0 |
| slow |    5 |   4.982 | 0.1908    | -0.0057 | 2.678 | 1.808 | 1.88 | 1.420 | 0.934 | 0 |
| slow |   10 |   9.982 | 0.01999   | -0.0060 | 2.678 | 1.810 | 1.88 | 1.422 | 0.934 | 0 |
| slow |   20 |  19.982 | 0.006399  | -0.0064 | 2.678 | 1.813 | 1.88 | 1.425 | 0.934 | 0 |
| slow |   50 |  49.982 | 0.001896  | -0.0070 | 2.678 | 1.819 | 1.88 | 1.431 | 0.934 | 0 |
| slow |  100 |  99.982 | 0.0007829 | -0.0072 | 2.678 | 1.824 | 1.88 | 1.435 | 0.934 | 0 |
| slow |  200 | 199.982 | 0.0003416 | -0.0071 | 2.678 | 1.826 | 1.88 | 1.438 | 0.934 | 0 |
| slow |  500 | 499.982 | 0.0001222 | -0.0069 | 2.678 | 1.830 | 1.88 | 1.441 | 0.934 | 0 |
| slow | 1000 | 999.982 | 5.775e-05 | -0.0068 | 2.678 | 1.831 | 1.88 | 1.442 | 0.934 | 0 |
| fast |    1 |   0.988 | 0.9415    | -0.0038 | 2.527 | 1.258 | 0.89 | 1.013 | 0.942 | 0 |
| fast |    2 |   1.987 | 0.9415    | -0.0039 | 2.527 | 1.259 | 0.89 | 1.013 | 0.942 | 0 |
| fast |    5 |   4.987 | 0.03981   | -0.0040 | 2.527 | 1.260 | 0.89 | 1.015 | 0.942 | 0 |
| fast |   10 |   9.987 | 0.009867  | -0.0041 | 2.527 | 1.262 | 0.89 | 1.017 | 0.942 | 0 |
| fast |   20 |  19.987 | 0.0039    | -0.0040 | 2.527 | 1.266 | 0.89 | 1.020 | 0.942 | 0 |
| fast |   50 |  49.987 | 0.001126  | -0.0037 | 2.527 | 1.272 | 0.89 | 1.027 | 0.942 | 0 |
| fast |  100 |  99.987 | 0.0004785 | -0.0034 | 2.527 | 1.277 | 0.89 | 1.032 | 0.942 | 0 |
| fast |  200 | 199.987 | 0.0002283 | -0.0032 | 2.527 | 1.281 | 0.89 | 1.035 | 0.942 | 0 |
| fast |  500 | 499.987 | 0.0001068 | -0.0032 | 2.527 | 1.283 | 0.89 | 1.038 | 0.942 | 0 |
| fast | 1000 | 999.987 | 7.22e-05  | -0.0032 | 2.527 | 1.284 | 0.89 | 1.038 | 0.942 | 0 |

RDY fell within 2 ns of PD rising on every pulse and came back 1.01 to 1.44 us after PD fell. The
least output share while RDY was high was 0.934 (tt), so every pulse kept the ready invariant.
Even a 1 ns pulse powers the macro down fully, because the PD buffer holds PDI high for about 25 ns
after PD falls (Design failures, F8 and F10). The outputs then reach zero and wake in 1.26 to
1.80 us, within 0.04 us of the wake after a 1 us pulse. Every pulse reaches the pin 12 to 18 ps
shorter than it leaves the source, through the 10 kohm source resistance.

Two transients stand out, both taken from IOUT0 and seen alike on every output.
- Each output spikes to 2.5 to 2.7 times its final value 0.9 to 1.8 ns after PD rises through
  VDD/2 (55 uA peak at tt, 35 uA at slow, 83 uA at fast), staying above 1.1 times final for 2.1 to
  2.6 ns and carrying 32 to 58 fC above final. It shows on every pulse width. The same spike
  (55 uA, about 1.5 ns after PD rises) appears at every PD rise from a running state in the
  `function` run at tt (extracted) that the last `signoff run signoff/poibias.toml` left in
  `build/signoff/poibias`. No row judges it, because the off figures start 1 us after PD rises.
- About 21 ns after PD falls, as the PD buffer releases its clamps, each output current reverses
  for 120 to 380 ns, down to -125 nA (fast, 1 ns pulse). This is the negative least share after
  the pulse. It lies inside the wake, where no row limits the output.

## 6. Monte Carlo at typical

Mismatch was recorded with 200 fixed seeds (seed N for sample N) at tt, with two commands:

```
signoff sim records/records.toml bias --corner tt --samples 200 -j 3 --out build/records/mc-bias
signoff sim records/records.toml wake --corner tt --samples 200 -j 3 --out build/records/mc-wake
```

The first runs the `bias` bench through the locked `mismatch` row, whose 30 samples become 200.
The second runs the deck `records/wake.sp` through the row `records_rdy_early` of
`records/records.toml`, which has 200 samples of its own. The wake deck powers VDD up in 10 us with
PD high, drops PD at 45 us and runs to 75 us. Its figures are those of the function bench applied
to this one wake, with RDY judged above the 0.05 V floor. rdy_frac is the least output share of
final while RDY is high, and rdy_us runs from PD falling at the pin to RDY's last rise. The wake
deck holds the same devices as the bias bench, so a seed draws the same mismatch in both, and the
outputs of the two benches agreed within 0.0005 % for every seed. All 200 samples of both benches
finished, and `build/records/mc.csv` has no blank cell.

The table gives each figure's mean, sample standard deviation and both extremes, with the sample
that gave each extreme.

| figure | samples | mean | sigma | least (sample) | greatest (sample) |
|---|---|---|---|---|---|
| IOUT0 (uA) | 200 | 20.41  | 0.5456  | 18.99 (61)  | 21.74 (148) |
| IOUT1 (uA) | 200 | 20.41  | 0.5478  | 19.04 (63)  | 21.72 (148) |
| IOUT2 (uA) | 200 | 20.41  | 0.5476  | 19.03 (61)  | 21.83 (148) |
| IOUT3 (uA) | 200 | 20.41  | 0.5470  | 18.99 (61)  | 21.74 (148) |
| rdy_frac    | 200 | 0.9586 | 0.01404 | 0.9188 (148) | 0.9951 (165) |
| rdy_us (us) | 200 | 1.281 | 0.1344  | 1.042 (148) | 1.906 (165) |

The worst output over all samples and outputs was 18.99 uA (sample 61) at the low end and
21.83 uA (sample 148) at the high end, so every sample kept every output within the 18 to 22 uA
of `iout_typ`. The outputs move together, because the core sets all four. Within a sample the
largest and the smallest output differ by 0.33 % of their mean on average and by 0.70 % at most.
The `mismatch` row's figure, the sigma of (IOUT0 - IOUT3) over their mean, was 0.223 % over the
200 samples. The worst RDY share was 0.9188
and the slowest RDY 1.906 us, against the 0.5 and 5 us of the ready rows. The wake time itself
(the wake bench's `wake_us`) ranged from 1.413 to 1.533 us with a sigma of 0.0236 us.

## 7. Comparator F under mismatch

`make records-rdy` records comparator F's margin in two runs on the sources of commit eb933ef (F at
g = 0.8, Design failures, F39):

```
signoff sim records/records.toml fshare --corner tt,slow,fast --samples 40 -j 3 --out build/records/rdy-share
signoff sim signoff/poibias_macro.toml rdy_op --corner slow --samples 400 -j 3 --out build/records/rdy-op
python3 -m poibias.records rdy build/records/rdy-share.csv build/records/rdy-op.csv \
  build/records/rdy-share build/records/rdy-op --samples 40 --op-samples 400
```

The first runs the deck `records/fshare.sp` through the row `records_f_share`: the five blocks,
extracted, placed at the top level with NBG forced and swept up from 0 V in 0.1 mV steps, PB left
to the core. Each sample's own operating point is where the current of the forcing source changes
sign for the last time, and F's trip share is IOUT0 where RDY rises (F tripping, L and H high)
over IOUT0 there. The trip bench of CI cannot serve under mismatch: its reference macro draws
another chip than its forced copy. The second runs the CI row `rdy_op_mc`'s deck on the drawn
macro's extraction with 400 seeds: the DC operating point with PD low, then 2 us on from it.

| corner | seeds | F's trip share, mean | sigma | least (seed) | greatest (seed) | (1 - mean) / sigma |
|---|---|---|---|---|---|---|
| tt   | 40 | 0.7058 | 0.0247 | 0.6342 (32) | 0.7647 (31) | 11.9 |
| slow | 40 | 0.6997 | 0.0347 | 0.5975 (32) | 0.7838 (31) | 8.7 |
| fast | 40 | 0.7045 | 0.0175 | 0.6548 (32) | 0.7457 (31) | 16.8 |

F tripped below the operating point in every seed at every corner, and above half of final in
every one. At slow, -20 C, RDY was high (100% of VDD) at the operating point in all 400 seeds,
with the outputs at 11.69 to 14.16 uA.

## 8. Failures

Every run of the records above finished and printed its figures, and no record has a blank cell or
a broken invariant. Three runs of the targets were made and replaced, and they are listed here.

| run | what happened | cost (wall, CPU) | action |
|---|---|---|---|
| first `make records-vdd` | one `signoff sim` with `--corner tt,slow,fast --at vdd=...` ran 117 runs, because `iout_range` added -20 and 85 C to every corner and VDD. The collector found three runs at each corner and VDD and stopped without writing the CSV file. | 246 s, 726 s | the target now runs one corner at a time with `--at temp` at the corner's own temperature |
| first `make records-pd` | finished without error, before the greatest share was added to the pulse figures | 226 s, 670 s | run again, and every figure common to both runs agreed to the digits printed |
| first `make records-rdy` | ran at the lowest priority beside a CI run, and 3 of the 40 tt runs of `fshare` reached signoff's 30-minute limit; the collector stopped on the first of them | 4267 s, 4062 s (`fshare`) | `fshare` run again at normal priority beside the next CI run; the 117 runs common to both agreed to the digits printed |

`signoff sim` exited with status 1 in `make records-temp` and in the slow and fast commands of
`make records-vdd`. In each case the misses were `iout_typ` and `overhead` away from tt, which the
targets accept as described in section 1.
