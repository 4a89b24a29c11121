# Design review: each finding and what answers it

The findings R1 to R9 come from the design review of the plan. S1 and S2 are the cases of the second
review of the plan, taken along with the first cut. Figures are from the schematic, by `signoff run
signoff/poibias.toml` unless a block bench is named; the README's results table gives each with its
run.

| ID | finding (short) | how the design answers it | bench, figure or test that shows it |
|---|---|---|---|
| R1 | output current had no measuring point | every bench meters each output with a 0 V source at the pin; the W 4 / L 1 diode, 1 pF and 50 fF wire load sit after it | all decks in `benches/` (`vm0`..`vm3`); `function.off_na`, `function.rdy_frac`, `bias.iout_ua` use that current |
| R2 | the supply budget left out the core | N2 cascoded (NC2) against the kit's low NMOS output resistance (docs/failures.md F1); P1, P2 and the mirror at L 4 um | `sizing/core_supply.tsv` (core alone, `make sizing`): 1.37 / 1.59 / 1.62 % in the PB branch at tt / slow / fast; `line.change_pct` for the macro |
| R3 | the loop break could open N1's own diode | N1's gate and drain both on NBD; the probe sits in series from NBD to NBG, KO tied to NBG, PD low | `loopgain.peak` (Middlebrook double injection); `ip/poibias_core.sp` (XN1) |
| R4 | both planted circuit faults missed their rows | faults 1 (sense gate to VDD) and 2 (PDI and PDB swapped) as the plan fixed them | not built yet: listed in `signoff/pending` (`fault_1`, `fault_2`); fault 1 needs the model |
| R5 | RDY had no defined low at zero current with PD low | a weak sink and a grounded capacitor on each comparator node. The sinks come from a small reference that PDI switches off (an always-on sink gated by VDD needed about 160 um of gate, whose gate leakage broke the PD budget); PDI resets both nodes | `function` (1 us and 1 ms ramps and both brown-outs with PD low): `function.errors`, `function.rdy_frac`; detector block benches (RDY under 2.3% of VDD in a 1 us ramp with the core held off) |
| R6 | RDY's ratio margin in the mismatch tails, and its current | F from the core's own units, g = g_L = 0.9; L on a half-scale replica (S1) | `rdy_early_mc`, `rdy_time_mc` (30 seeds at tt and slow). The detector draws 29.5 uA at tt, over the plan's 25 uA target; `bias.ovh_ua` holds the 75 uA limit |
| R7 | bench windows and figures undefined at edges | the definitions live in `poibias/measure.py`: finals over the last 5 us (flat within 0.2%), windows of 20 us, off windows of 5 us, pd_ivdd over the last 10 us of a 30 us window; figures print magnitudes; empty or unreadable windows fail loudly | `tests/test_measure.py`, `tests/test_wave.py`, `tests/test_post.py` (known answers, swapped edges, garbled input) |
| R8 | the kick was slow to fire and to release | MK's gate from S through two small inverters; S carries about 2 fF of wire and one small gate | `function.wake_us`; kick bench (wakes from PD): KG's release instant gives `kick.release_share` |
| R9 | the kick's release point spread across corners | sense = one PMOS unit; pull-down on S five W 0.3 / L 10 devices in series (three released late, docs/failures.md F9). Kick bench, output share at release: 0.30 at tt 27 C, 0.18 at ss 85 C 1.08 V, 0.47 at ff -20 C 1.32 V | own row `kick_release` (`kick.release_share`, 0.10 to 0.60 at both temperature ends of every corner); `kick.leak_na` at both temperature ends; `tests/test_measure.py` (release share known answer; never released prints the fail value 99; a kick that never fires or a second PD fall is refused) |
| S1 | comparator L off by a factor of two (quarter-scale replica) | L compares one output-type PMOS (drawn 1/g_L wide) with a half-scale N2 replica (two units on 2R); both carry 5.2 uA at final, tt | `ip/poibias_rdy.sp` (XLP, XL2A/B); DC trip bench `trip` (l_share, f_share); own rows `rdy_trip_f` (0.854 to 0.860) and `rdy_trip_l` (0.907 to 0.914) at every corner |
| S2 | nothing required RDY to stay high once settled | rdy_us runs to the last instant RDY is low in each settled PD-low window; RDY low at a settled window's end counts the window's length and an error | `tests/test_measure.py` (RDY high during an overshoot and low at the end: an error, rdy_us = window length); `function.errors`, `function.rdy_us` |
