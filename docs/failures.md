# Design failures met, with cause and fix

Each entry names the run or bench that showed it (block benches were one-off ngspice decks in a scratch
folder; `signoff sim` runs are named by bench and corner). Figures are from the schematic.

## F1. The core moved 2 to 3% with supply on its own (review finding R2)
- **Failed:** in the first core (N2 as four plain units, P1 and P2 at L 4 um), the core current moved
  more than its 2% share over 1.08 to 1.32 V.
- **Cause:** the kit's lv NMOS has a low output resistance even when long. A block bench at 5 uA a
  unit, tt, measured gds/ID of 0.16 /V (W 2 / L 4), 0.20 /V (W 4 / L 4) and 0.13 /V (W 4 / L 8).
  The PMOS at L 4 measured 0.03 /V. N2's drain follows VDD, and the loop passes that change on.
- **Fix:** a cascode NC2 on N2's drain, biased by one PMOS unit from PB into a long NMOS diode.
  Core-only change (the sizing code's core supply run, `sizing/core_supply.tsv`): 1.37% (tt),
  1.58% (slow) and 1.49% (fast) in the PB branch.

## F2. The cascode bias deadlocked start-up
- **Failed:** with the PB-fed cascode bias, a tt wake bench never started. The kick lifted NBG to
  0.37 V, and PB stayed at VDD.
- **Cause:** at zero current PB sits at VDD, so the bias PMOS is off and NCB = 0. NC2 is then off, and
  N2 cannot pull PB down, however high the kick drives NBG. The core's ports can't tell zero current
  from PD, so an always-on bias would have drawn current in PD.
- **Attempts:**
  1. A self-cascode (stacked N units, gates joined). No bias is needed, but the core moved 4 to 10%
     over supply (tt). Dropped.
  2. A level-shift diode NX between P1 and N1, with its top node as the cascode's gate. Its line was
     2.1 to 2.8% over the corners (worse, since P1 lost VSD). It still did not start at slow: NX only
     conducts from NCB down to NBD, so NCB does not follow NBD up. At tt and fast it had started only
     through leakage.
- **Fix:** a start path NS (NMOS from PB to ND2, gate NBG) in parallel with the cascode. With NBG
  lifted and ND2 near 0 it pulls PB down and the bias lights. Running, its VGS is 0.1 to 0.2 V, so it
  is off. In PD NBG = 0. The wake bench then started at tt, slow and fast.

## F3. The kick never released
- **Failed:** tt wake: IOUT0 settled at 34.8 uA (not 21 uA) with MK still on.
- **Cause:** the S pull-down (two W 0.3 / L 8 devices in series) sank about 1.8 uA. The sense
  (W 2 / L 4) carried only 1.3 uA at final.
- **Fix:** the sense is one core PMOS unit (5.2 uA at final, tt), and the pull-down is three
  W 0.3 / L 10 devices in series (1.44 uA at tt, 1.27 uA at slow, 1.44 uA at fast). By block bench,
  the kick releases with the outputs at 0.37 (tt), 0.49 (slow) and 0.25 (fast) of final (R9 asks
  0.10 to 0.60).

## F4. Settled windows read as never settling (measurement)
- **Failed:** `function` at tt printed errors = 3 on outputs that were flat to 1e-6.
- **Cause:** a window ended only when VDD fell below 0.97 of nominal. In a brown-out's 1 us ramp, the
  outputs follow VDD within one 4 ns sample, before that point, so the last 5 us held a 0.25% step.
- **Fix:** VDD is steady from 0.995 of nominal, and every final value, off figure and PD current is
  taken up to 50 ns (END_GUARD) before the PD edge or VDD drop that ends its window
  (`poibias/measure.py`). The same guard ended `off_na`'s stretch at 6.4 nA: that peak fell on the
  PD fall's crossing sample, where the input buffer had already switched.

## F5. Power-down current at fast was over its limit
- **Failed:** `function` at fast: pd_ivdd_na = 167 nA (limit 100 nA). A static PD-high bench split
  it by block: the PD block drew 83 nA, of which 75.5 nA went through the PB clamp.
- **Cause:** in PD, PB sits at VDD and N2's gates at VSS. Even so, the four N2 units (16 um of
  L 2 um lv NMOS) leak about 70 nA at ff, 85 C, and the cascode above them can't block it. The kit's
  lv NMOS leaks 13 nA/um at L 0.5, 8.4 nA/um at L 2 and 1.9 nA/um at L 0.13 (VDS 1.32 V): the halo
  gives the shortest device the highest VT.
- **Attempts:**
  1. NC2 and NS at L 0.13 (W 4 and W 1). Leakage fell to 20 nA, but the core ran at 1.9 uA (tt).
  2. NC2 at W 16 / L 0.13. Slow did not start, the line was 4.7% at tt, and the leak was 44 nA.
- **Fix:** a footer switch NF (W 4 / L 0.13, gate PDB) between PB and the N2 branch, with NS below
  it. This adds a port, PDB, to `poibias_core`. Static PD-high bench at fast: the PB clamp carries
  10.5 nA, and the macro draws about 32 nA in all.

## F6. RDY stayed high through a brown-out with the outputs below half (rdy_early at slow)
- **Failed:** `function` at slow: rdy_frac = 0.463. In the brown-out with PD low (VDD to 0 V in
  1 us), RDY was still above half the nominal VDD at 288.01 us, with the outputs at 0.46 of final.
- **Cause:** F and L compare currents on NBG and PB, which still look right while VDD falls. Neither
  sees an output's own headroom: the outputs sag on their load diodes once
  VDD < V(load) + VSD,sat.
- **Attempts:**
  1. Comparator H as a current comparison: a quarter-unit output replica into a replica load
     diode, with a capacitor that holds its drain as the 1 pF holds an output. It was mirrored
     against a full-headroom quarter unit. It never tripped: the mirror read the held drain
     voltage, not the falling current.
  2. H as a PMOS on the replica's load voltage, against a sink mirrored from the detector's
     PDI-switched reference. It never tripped either: that reference collapses with VDD.
- **Fix:** H is a ratioed inverter on the load replica's voltage HD (PMOS W 1 / L 1, NMOS
  W 0.15 / L 10). Its threshold scales with VDD. DC sweeps with HD held trip it at VDD 0.91 V
  (slow), 0.83 V (tt) and 0.76 V (fast); there the outputs are still above 0.9 of final. RDY is
  F and L and H and not PD. `function` at slow then gave rdy_frac = 0.92 (schematic, nominal run).

## F7. ngspice stopped with "timestep too small" at node VDD
- **Failed:** the function bench stopped at some corners and in up to 27 of 30 mismatch samples at
  slow, with "Timestep too small ... trouble with node vdd".
- **Cause:** the detector's output gate, a NAND4 with four NMOS in series. Every stop fell where RDY
  rose on slow inputs: a comparator node crossing its inverter in a wake, or H's node during the 1 ms
  supply ramp at VDD near 0.8 V. Bisection on four failing runs (tt nominal, three slow samples),
  replacing one block at a time by a smooth behavioural stand-in (diagnostic copies only), cleared
  all four only when the NAND4 was replaced. Replacing the output inverter alone cleared two of four.
  The likely mechanism is the stack's floating mid-nodes at VDS near 0 while its inputs arrive one by
  one at low VDD.
- **Tried first, without effect:**
  - Tolerances (`reltol` 1e-3 to 1e-5, `abstol`, `vntol`, `chgtol`, `trtol`, `gmin`), `itl4`, a
    0.1 us maximum step, KLU, and `cshunt`.
  - A VDD decoupling cap_cmim, and cap_cmim in place of the MOS capacitors on the comparator nodes.
  - `method=trap`: it rang (307 nA in PD), so it was refused.
  - Hysteresis on H by a full-strength PMOS: refused, since it would hold VN up until VDD reached
    about 0.5 V and defeat H.
- **Fix:** RDY = NOR(NAND(F, L), NAND(H, PDB)), with no stack higher than two and about 1 fF of wire
  on each mid-node. With backward Euler (`method=gear maxord=1 reltol=3e-5 itl4=50 rshunt=1e11`) all
  63 runs of the function bench completed (3 corners and 30 seeds at tt and at slow). With the
  default second-order gear, 6 of 60 samples still stopped, so the configuration keeps backward
  Euler. `rshunt` adds 10 pA per volt at every node, which counts against the leakage rows, so it
  errs on the safe side.

## F8. A 3 ns PD pulse left RDY high over collapsed outputs
- **Failed:** in 3 of 6 slow mismatch samples RDY rose 0.5 ns after the 3 ns PD pulse, with the
  outputs at 0.08 of final (rdy_frac 0.084).
- **Cause:** the NBG and PB clamps are strong: a 3 ns PDI pulse discharged NBG (2.9 pF) and the core
  collapsed. The detector's node resets (W 0.3 NMOS on nodes of about 0.2 pF, fighting the F mirror)
  did not finish in the same 3 ns. F and L stayed set, and RDY came back as soon as PDB did.
- **Fix:** the PD buffer holds PDI for a release delay: PDI = NAND(PDN, PDN delayed). PDN is the
  buffered complement of PD, and it is delayed by a weak inverter (NMOS W 0.15 / L 4) into a 150 fF
  cap_cmim, about 25 ns at tt. Assertion is immediate. Every PD pulse lasts at least the delay inside,
  so the resets complete and the kick restarts a stopped core. The wake grows by the delay: the
  function bench read wake_us of 1.37 us at tt (it was 1.34 us).
  At ss, -20 C the delay's set path later proved too weak to catch a 3 ns pulse (F10).

## F9. The kick released late, and later when cold (review finding R9)
- **Failed:** the kick bench, which now wakes the macro from PD and reads the output share at the
  instant MK's gate KG rises through VDD/2, read 0.36 of final at tt, 27 C with the pull-down on S
  made of three W 0.3 / L 10 NMOS in series (the finding asks about 0.25 to 0.30). Cold it rose to
  0.55 (tt, -20 C) and 0.58 (ff, -20 C, 1.32 V); at tt, -20 C, 1.32 V it read 0.64, over the
  finding's 0.60 at the fast cold end.
- **Cause:** the pull-down sank about 1.44 uA at tt, 0.28 of the sense unit's final current (its design note),
  and the two inverters and the release of S add a lag in which the outputs climb further. The release is set by
  the ratio of the pull-down's current to the sense unit's; the runs show the share rising as the
  part gets colder (the mechanism was not taken further).
- **Fix:** five in series (W 0.3 / L 10 each), so S flips at a smaller sense current. Kick bench
  (`signoff sim signoff/poibias.toml kick`, schematic): 0.30 at tt 27 C, 0.20 to 0.43 at tt, 0.18 at
  ss 85 C 1.08 V and 0.47 at ff -20 C 1.32 V; kick leak in PD is unchanged (0.087 nA at most). The
  project's own row `kick_release` holds 0.10 to 0.60 at both temperature ends of every corner. The
  cost is wake time, since the core climbs the last part without the kick: the function bench read
  wake_us 1.44 us at tt (1.37 us before), 1.77 us at slow (1.66 us) and 1.27 us at fast.

## F10. The release delay let a 3 ns PD pulse through unstretched (rdy_early_mc at slow)
- **Failed:** in the clean-clone CI run after F9, slow sample 8 read rdy_frac 0.053: RDY rose for
  about 20 ns, 67 ns after the 3 ns PD pulse, with the outputs at 0.05 of final. The run before F9
  had passed all 30 slow samples with the same PD buffer.
- **Cause:** a diagnostic copy of that run, with the internal nodes saved, showed PDI high for only
  about 4 ns: the PMOS that sets the delay node DA (W 0.5 / L 0.5) could not charge its 150 fF within
  the pulse at ss, -20 C, so PDND never fell and the delay of F8 did not hold PDI. The clamps still
  collapsed the core, the resets of FN and LN did not finish (LN stopped at 0.51 V) and L drifted
  high. With three pull-down devices the kick had fired sooner and lifted NBG before L crossed;
  five (F9) lost that race, which showed the fault.
- **Fix:** the set PMOS is W 2 / L 0.13 (it is on in PD, so its short L adds no PD leakage). In the
  same diagnostic copy PDI then held the pulse for about 35 ns, FN and LN reset to ground, and RDY
  rose 1.3 us later with the outputs at 0.92 of final.

## F11. Comparator H tripped after the outputs had halved at ff, 85 C (design review R10)
- **Failed:** a 200 ns collapse of VDD from 1.32 V to 0 V with PD low at the fast corner (a scratch
  deck through `signoff sim --corner fast`, schematic): RDY fell below VDD(t)/2 at VDD 0.458 V with
  the outputs at 0.412 of final. They had halved at VDD 0.500 V.
- **Cause:** H's load replica (a quarter PMOS unit from PB into a W 0.25 / L 1 diode) starves as VDD
  falls, so its threshold slid down with the supply. Reading NBG instead, with the old weak
  inverter (W 0.15 / L 10 sink), changed nothing: VN follows VDD down and the sink moved it by nA.
- **Fix:** H's inverter reads NBG, which the cap_cmim holds while VDD falls, and its sink is
  W 0.5 / L 2 (N1/8, 1.3 uA at tt) against a W 4 / L 0.5 PMOS, so VN falls within ns once
  VDD - NBG drops below a PMOS threshold. H falling also resets FN and LN. The same collapse with
  the core and mirror extracted: RDY below VDD(t)/2 at VDD 0.636 V, outputs at 0.746 of final.
  In a 200 us sag at slow (extracted core and mirror), H trips at VDD 0.831 V, well under the
  1.08 V corner.

## F12. With H's input tied off, RDY followed VDD down (R10, one-off run)
- **Failed (as intended):** the F11 collapse with the first inverter after VN fed from VDD (so H
  never calls and never resets F and L): RDY stayed above VDD(t)/2 all the way to VDD near 0 V,
  while the outputs halved at VDD 0.496 V.
- **Cause:** F and L compare currents on PB and NBG, which a fast collapse carries down together.
- **Fix:** none needed: the run shows that H alone catches the fast collapse. A first try at
  resetting F and L from H also showed that tying off only H's gate input is not enough, because
  the resets then still act (RDY fell at 0.703 of final).

## F13. Two devices shared one instance name
- **Failed:** after F11, the F and L reset from H was named XLRH, which `poibias_rdy` already used
  for the last strip of 2R''. ngspice gave no error.
- **Cause:** a name chosen by pattern without a search of the file.
- **Fix:** the resets are XHRF and XHRL; the function runs at tt, slow and fast were repeated with
  the renamed cell (errors 0 at each).

## F14. Layout: Via1 at the tie-ring corners and a small Metal2 island (DRC)
- **Failed:** the mirror's first layout had eight V1.b errors at the ring corners; the core's had
  one Metal2 area error under a stacked gate via.
- **Cause:** vias placed on the corner squares of the ring straps, too close to the neighbour
  strap's vias; a via stack's Metal2 landing drawn at the via's own size.
- **Fix:** the corner vias are left out; the landing is widened to the minimum Metal2 area.
  Both layouts then pass the kit's DRC with no violation (`signoff run` on each configuration).

## F15. The DC floor sweep stopped at a fold below 0.14 V
- **Failed:** in the first whole `signoff run` after R11, the floor sweep (`dc vsup` from the
  corner's VDD down to 0.05 V in 5 mV steps, PD low) stopped with "Timestep too small ... trouble
  with node vdd" at 0.100 and 0.105 V in slow samples 21 and 30. signoff counts a stopped analysis
  as a run with no value, so both MC rows erred. The same sweep in 1 mV steps (DC only, one-off
  decks) passed those two samples and stopped in five others, between 0.133 and 0.136 V.
- **Cause:** at VDD near 0.1 V every device is deep in weak inversion and the PD buffer's output
  moved 3.4 mV per 1 mV of VDD before the stop, which points to a fold of the DC solution there. A
  sweep cannot pass a fold. Some starting points also needed ngspice's transient operating point.
- **Fix:** the floor comes from the function run itself. The sequence closes with VDD falling from
  the corner's VDD to 0.05 V over 500 us with PD low, 2.1 to 2.5 mV/us, which is slow against every
  node of the detector, and `poibias.post` reads the floor from that ramp. The measurement fails
  if the ramp stops above 0.051 V or VDD rises in it.

## F16. Slow supply ramps stopped ngspice where a comparator switched
- **Failed:** with the closing floor ramp in place (F15), the function bench at tt, slow and 30
  seeds each stopped with "Timestep too small ... trouble with node vdd" in 4 of the first 44 runs:
  slow nominal and slow samples 3 and 4 at VDD 0.833 to 0.835 V on the closing ramp, and tt sample
  30 at 0.774 V on the 1 ms power-up ramp.
- **Cause:** in each stop a comparator node was crossing its inverter's threshold in a 1.1 to
  2.5 mV/us supply ramp (H's VN on the falls, F's FN on the rise) while ngspice took steps of 0.3
  to 0.5 us, seen by saving every node in one-off copies of the slow and tt 30 runs.
- **Tried first:**
  - 1 fF on VB and HB, `cshunt` 1e-15, `abstol` 1e-11 and `itl4` 200: the slow run still stopped
    at the same point.
  - `reltol` 1e-4 with a 0.25 us step limit: 6 of 63 runs stopped, all at slow.
  - Second-order gear: 5 of the first 9 slow samples stopped.
  - The benches' supply through 1 mohm instead of 1 ohm, settings unchanged: the five runs that
    had stopped passed in one-off copies, but 3 of 63 (slow samples 4, 15 and 18) still stopped
    on the closing ramp. With 10 ohm, two of three one-off slow runs stopped.
- **Fix:** the function bench limits the step to 0.25 us, with the supply through 1 mohm kept in
  every bench. One-off copies of slow samples 4 and 15 then passed. Weak hysteresis on H (a
  switched second N1/8 sink on VN) also let both pass, but it was not taken into the design. The
  full set of 63 with the fix is the run named in the README.

## F17. The model settled 2% low at 1.08 V
- **Failed:** the first fitted model read 1.9% below the macro at 1.08 V, -20 C at every corner
  (`model.err_pct` 2.11% at slow), while its card predicted the macro within 0.1% there.
- **Cause:** the output share relaxed as `enable (1 - share) / tau - (1 - enable) share / t_off`.
  The supply-up logistic (0.9 V, 20 mV wide) left `1 - enable` at 1.2e-4 at 1.08 V, and divided
  by `t_off` (2 ns) against `tau` (0.3 us) that pulled the settled share down to 0.981.
- **Fix:** each state node relaxes towards its target, `(target - node) * rate`, with the fast
  rate only while the node is above its target, so it settles on the target exactly. The
  supply-up logistic is 10 mV wide. `model.err_pct` then read 0.06, 0.08 and 0.17% at tt, slow and
  fast.

## F18. The model's operating point failed with an output left open
- **Failed:** a deck with one output loaded and three left open stopped at its operating point
  ("timestep too small").
- **Cause:** the output compliance was `1 - exp(-max(VDD - V(IOUT), 0) / v_knee)`, flat above VDD,
  so an open output's node had no conductance at all.
- **Fix:** `tanh((VDD - V(IOUT)) / v_knee)`, which conducts both ways like the output PMOS and
  is within 2e-7 of 1 at 0.4 V below VDD.

## F19. The trip bench stopped on a duplicate capacitor name
- **Failed:** `signoff sim ... trip` stopped with "device already exists: cwnbg" once the
  estimated wires between blocks had moved from `poibias_open` into `benches/wires.inc`.
- **Cause:** the trip bench's forced copy of the leaves carries its own wire estimates, named
  CWNBG and CWPB like the ones that `wires.inc` now adds to the reference macro.
- **Fix:** the forced copy's capacitors are CWNBGD and CWPBD, and the reference macro is XDUT, so
  that `wires.inc` reaches its nets by the same names as in every other deck.

## F20. The detector could not be scaled down toward 25 uA without a cost (design review R12)
- **Failed, first attempt:** with N1', the four N2' units and the PMOS mirror of F at half width
  (W 2 um) and R' doubled, F tripped at 0.924 of final at tt (`signoff sim ... trip
  --schematic`), past the 0.92 of its own row, against 0.858 with the core's unit. The overhead
  fell from 57.9 to 46.5 uA.
- **Cause:** a W 2 NMOS is not the core's unit. Its threshold and mobility differ from the W 4
  unit's by the narrow-width effect, so the replica no longer copies N1 and N2 by ratio alone.
- **Second attempt:** N1' kept as one core unit and the N2 side halved instead, two core units on
  2R' (eight strips) against a PMOS mirror of 9 diode and 5 output units (1/(2g)). F tripped at
  0.855 of final and the overhead fell to 52.5 uA at tt (schematic). F's ratio margin at final
  over 30 fixed seeds at tt (a DC deck with NBG and PB held at their final values, schematic)
  was 10.63% with sigma 1.53% before and 10.99% with sigma 1.50% after, so R6's ratio sigma holds.
- **Why it was not taken:** the halved N2 side also halves F's current difference near its trip,
  so FN slews half as fast. In 10 fixed seeds of the function bench at slow (schematic) the
  worst RDY time rose from 2.21 us (seed 6) to 3.29 us; with FN's capacitor halved along with its
  coupling to VDD it was still 2.60 us. The wake to RDY is the figure the macro is chosen for, so
  the detector stays at full scale (30.8 uA at tt), and its 25 uA budget is not met.

## F21. The function bench's cost was in its events, not its quiet time (design review R19)
- **Failed:** the 1 ms ramp left the sequence (the start-up bench has it), the floor ramp went
  from 500 to 125 us and the PD-low windows from 30 to 21 us, so the run fell from 2093.7 to
  549.7 us, yet its Newton iterations fell only 9.4 to 10.6% (about 190 CPU-s a run with all five
  blocks extracted), and the bench still needed about 12,000 of CI's 9,000 CPU-s.
- **Cause:** at `reltol` 3e-5 with backward Euler every wake and supply event takes 1,300 to
  3,600 accepted steps of about 1 ns, and nearly as many rejected ones; the removed ramps held
  about 7,800 of 46,500 points.
- **Tried:** `trtol` 100 ran 3.5 times faster but stopped ("timestep too small" at `xdut.nb`) in
  slow nominal and 6 of 17 slow seeds; `chgtol` 3e-13 ran 2.7 times faster but stopped in 3 of 8
  slow seeds on the sag and the closing ramp (the mechanism of F16).
- **Then failed:** `reltol` 1e-4 alone took 110 s at tt with the same figures (wake 1.451 us,
  off 0.99 nA), but 3 of 30 slow seeds (2, 11, 20) stopped at 454 us, on the closing ramp at VDD
  0.84 V, with "timestep too small" at `xdut.nb`: the mechanism of F16 at the looser tolerance.
  The 30 fast seeds and the tt seeds all ran.
- **Fix:** the function bench alone runs at `reltol` 1e-4 with steps of at most 0.1 us. The three
  seeds that had stopped then ran in 96 to 97 CPU-s each (one-off copies of their decks); a 250 us
  floor ramp or `reltol` 5e-5 also let them run (91 to 98 and 124 to 129 CPU-s).

## F22. Detector layout: FN and LN shorted to VDD (LVS)
- **Failed:** LVS of the first drawn detector merged FN and LN with VDD.
- **Cause:** gate stubs to the top track of the logic's PMOS gate channel touched the N-well tie
  ring, drawn only 0.3 um above that channel.
- **Fix:** the ring sits 0.6 um clear of the last track.

## F23. Detector layout: comparator L tripped at 0.888 of final
- **Failed:** `trip.l_share` fell from 0.918 to 0.888 at tt with the detector extracted.
- **Cause:** XLP was drawn as two 4.44 um fingers, which no longer copy the one-finger W 8 output
  units (a narrow-width shift of the threshold).
- **Fix:** XLP and its dummies are one 8.889 um finger, and the share is back at 0.915.

## F24. Detector layout: RDY high over zero outputs after a fast collapse at slow
- **Failed:** the function bench at slow read errors 1 and `rdy_frac` 0.002: RDY was high for
  70 ns at VDD 0.56 to 0.64 V on the 1 us climb after the 200 ns collapse, with the outputs at 0.
- **Cause:** the first logic layout gave LB, LO, FB and FO 7 to 10 fF of wire each, so LO could
  not be reset before VDD collapsed and then followed VDD up while H was already true. Removing
  only the logic nodes' capacitors from the extracted netlist removed the glitch; removing FN's
  and LN's did not.
- **Fix:** the logic is redrawn in two tiers, NMOS facing PMOS on one Metal2 gate line a pair, so
  the logic nodes carry 3 to 5 fF, and errors are 0 at every corner.

## F25. Detector layout: FN coupled to SF and PF through the mirror's well
- **Failed:** FN's tracks 0.3 um from SF and PF gave 17.9 and 15.8 fF of coupling to nodes that
  follow VDD, which eats into the balance that holds RDY low at zero current (R5).
- **Fix:** the mirror's tracks are spread to 1.25 um, for 8.0 and 8.2 fF.

## F26. Kick layout: narrow NMOS and the rhigh strip (DRC)
- **Failed:** the first kick had Metal1 slivers of 0.07 um and an open at the 0.15 um NMOS, and
  pSD.b at the rhigh strip.
- **Cause:** the strip widening stopped short of the narrow device's contact heads; the rhigh
  PCell's own pSD came within 0.11 um of the substrate ring's.
- **Fix:** the Activ edge is carried out to the heads and the strip redrawn over them (`dogbone`
  in the layout primitives); the rhigh strip moved up 0.5 um.

## F27. Top layout: NBG coupled to PB and PDI in the channel
- **Failed:** in the first top, NBG ran beside PB and PDI in the channel between the left and
  middle columns, with 10.0 fF to PB and 7.4 fF to PDI (3.2 fF each within the leaves).
- **Fix:** the channel's VDD and VSS tracks stand between them, for 6.45 and 1.6 fF.

## F28. RDY passed VDD/2 over zero outputs after a fast collapse, in 2 of 30 slow seeds
- **Failed:** the clean-clone CI run of commit 8c4ff13 (all five blocks extracted) missed
  `rdy_early_mc` in slow seeds 13 and 15 (0.0023 of final): at 282.25 us, on the 1 us climb after
  the 200 ns collapse to 0 V, RDY rose to about VDD/2 for a few ns at VDD 0.57 V with the
  outputs at zero. The nominal corners, the tt seeds and the other 28 slow seeds met the row; the
  schematic detector had met it in every seed.
- **Cause:** a one-off rerun of seed 15 with the detector's nodes saved. Through the 10 us
  outage FN and LN stay at 0.13 and 0.02 V, and on the climb their drawn coupling to the nodes
  that follow VDD (F25) lifts them to 0.26 and 0.12 V. At VDD 0.4 to 0.6 V the squaring
  inverters, whose second stages are skewed high, then pass FO and LO up with VDD, and H's output
  HB rises at 0.52 V, before LO resolves low at 0.62 V.
- **Tried:** the logic redrawn with 3 to 5 fF on its nodes (F24) cleared the nominal corners but
  not these two seeds.
- **Fix:** in the same one-off run, 60 fF on FN and 40 fF on LN to VSS (ideal capacitors added
  to the extracted netlist, diagnostic only) kept RDY at most 0.06 V on the climb. The detector
  now has a cap_cmim of 63 fF on FN and 41 fF on LN to VSS, drawn over the resistor strips (DRC
  and LVS clean). Slow seeds 1 to 15 then ran with errors 0 (`signoff sim ... function --corner
  slow --samples 15`; seeds 13 and 15 at 0.884 and 0.882 of final), and the three nominal corners
  too.

## F29. CI stayed over its CPU budget (design review R19)
- **Failed:** the clean-clone CI runs of commits 30cf5b9 and 2b5283b, every configuration SIGNOFF
  PASS, took 9,764 and 9,378 CPU-s (24.0 and 23.0 minutes on 8 cores) against the 9,000 CPU-s
  that leave room on a 2-core CI machine. The function bench's 63 runs took about 7,700 s of it,
  about 122 s each.
- **Cause:** every one of the 63 runs carries the whole sequence, and every event in it costs
  one to three thousand steps of about 1 ns on a netlist of five extracted blocks (F21). A run's
  time is nine tenths device evaluation (ngspice's `rusage`: 69 of 76 s load time at tt, 125,885
  iterations, 41,517 time points of which 16,882 rejected).
- **Attempts:** (1) the sequence without its quiet time and its 1 ms ramp, about 10% off a run;
  (2) `reltol` 1e-4 with steps of at most 0.1 us for the function bench, from about 190 to about
  122 s a run; (3) signoff limited to six runs at a time, in case eight at once slowed each run:
  the same figures to the last digit, but 10,426 CPU-s and 32.0 minutes, so it was dropped;
  (4) `chgtol` 1e-13 on top of (2): 40 s against 80 s a run at tt, wake 1.449 against 1.439 us,
  but 7 of the 60 seeds stopped with "timestep too small" at `xdut.nb` (slow seeds 8, 13, 15, 20
  and 21 and tt seeds 2 and 29, on the dip, the sag and the closing ramp); (5) `trtol` 14 on top
  of (2): 58 against 80 s a run, but slow seed 17 stopped at 42.02 us, in the first wake.
- **Fix:** none in the design or the bench. The clean-clone CI run of commit 1f22041, the same
  sources as 2b5283b, took 6,165 CPU-s and 15.2 minutes on the machine of this project's later
  sessions, where ngspice ran the function deck about 1.5 times faster (78 against 122 s a run).
  The budget is met there; on the earlier machine it was not.

## F30. An enable moved the other outputs by 2 to 19% (design review R15)
- **Failed:** in one-off schematic runs at tt with output 0 switched off and on while the others
  ran, the other outputs moved by 12.8% (a PMOS pass switch on EN0's inverse and an NMOS dump to
  VSS on the same gate), by 19% (two PMOS switches, the dump's gate driven through a second
  inverter) and by 2.1% (the final pair of PMOS switches with drivers that switched in 0.1 ns).
- **Cause:** with one gate for both switches, D0 swung 0.6 V in 0.3 ns, and the units' channel
  charge turned PB's 2 mV step into a current spike on every output. With the dump gate behind a
  second inverter, the pass switch turned off at about 0.15 V on its gate while the dump turned on
  only at about 0.5 V, so D0 rose to 1.0 V with neither on. With 0.1 ns edges, the moment both
  switches conducted moved D0 by 70 mV in 0.1 ns.
- **Fix:** both switches are PMOS of one size, so D0 sits at the same VSG in either state. Each
  gate driver falls in 0.5 to 2 ns and rises in tens of ns, and the dump's gate comes from its own
  high-threshold inverter on EN, so a switch always turns on before the other turns off. The
  other outputs then moved by at most 1.56% (slow) on the schematic.
- **Then failed:** the power-down supply at fast rose from 45 to 86 nA (limit 100). The dump
  drivers' NMOS, off in PD, leaked 5.5 nA each at L 1 um. At L 0.13 um the halo keeps it at about
  0.6 nA, and its faster fall still left the other outputs within 1.34% (slow, schematic).

## F31. Plain binary trim segments made one step 2.5% (design review R16)
- **Failed:** with the trim segments built from one 197 ohm rppd unit (w 1 um, l 0.5 um) in
  binary counts, the LSB two units in parallel, and 40 um switches, the step from code 15 to 16
  was 2.53% of the current at tt, 27 C (schematic), over the 2.5% per step.
- **Cause:** a closed switch leaves its 24 to 39 ohm in parallel with its segment, so each
  segment takes out less than its value, the small ones most: the LSB counted 76 ohm of its 98,
  and the carry into the MSB took 173 ohm against the LSB's 76.
- **Fix:** each segment is sized so that it less its switch counts in binary (112, 206, 387,
  748 and 1468 ohm, one strip each, the LSB two strips in parallel). The steps are then 1.0 to
  2.3% at tt, 27 C, and 0.66 to 2.4% at slow and fast (schematic).

## F32. The model's power-down current was 76% below the macro's
- **Failed:** with the trim built, the model bench's `pd_err_pct` at tt went from 2.8 to 76%
  (schematic): the macro drew 12.4 nA with PD high, the model 2.9 nA.
- **Cause:** the benches drive the TRIM pins from the supply source through 10 kohm, and the high
  ones feed the gate leakage of 100 um of switch gate each. The macro bench metered the supply
  source, which includes it; the block run that fits the model meters each block's VDD, which
  does not.
- **Fix:** the model bench's wake deck meters the VDD pin alone. The TRIM pins' own leakage is a
  current of the chip's logic and is given in the datasheet. `pd_err_pct` is then 2.1% at tt.
  The specification's power-down row still meters the supply source, so it counts the pins too.

## F33. Detector layout with the trim: a floating string end and two DRC rules
- **Failed:** the first drawn detector with both trimmed strings failed LVS (the far end of
  the LSB pair of 2R'' floated) and then DRC (Gat.b, 5 errors; pSD.j, 20 errors).
- **Cause:** a 0.37 um Metal1 gap between the LSB heads and their VSS drop; the F switches'
  gate poly 0.06 um from the matched row's gate end caps, and then 0.24 um from the band bar's
  pSD (rule 0.30), with about 0.02 um between the two rules.
- **Fix:** a Metal1 join from the heads to the drop; the switches lowered, and the bar and 2R''
  lowered by 0.05 um, leaving 0.34 and 0.21 um.

## F34. The trim search took 30 s a code
- **Failed:** the first trim search reset and re-woke the macro for every code
  (`alterparam`, `reset`, `tran`), about 30 s a code on the schematic with the machine loaded,
  which over 33 cases would have added more than 1,000 CPU-s to CI.
- **Cause:** each code paid for a supply ramp and a wake, the costly part of a run.
- **Fix:** one run wakes once and steps through its codes, 8 us a code, the code driven by
  sources that change between slots. The same seed and devices in every run keep a mismatch
  sample the same (one sample's code 13 read equal to six digits in two runs).

## F35. The enables moved the other outputs by 2.5 to 4.8% once drawn (design review R15)
- **Failed:** `en_glitch` on the extracted macro was 2.53, 4.75 and 2.99% at tt, slow and fast,
  against 1.34% (slow) on the schematic: spikes of 1 to 2 ns on the other outputs at each edge
  of EN0.
- **Cause:** the drawn D0 to D3 tracks run side by side in the mirror's channel, about 4.3 fF
  between neighbours. The 20 to 70 mV steps of D0 in a switch-over reached D1 through it, and
  D1 sits under the pass switch's source, so its current followed. Adding 4.3 fF between
  neighbouring D nodes to the schematic reproduced it (6.4% at slow).
- **Fix:** an NMOS capacitor (W 8 / L 4, about 230 fF) from each Dk to VSS. With the 4.3 fF in
  the schematic the other outputs then moved by at most 0.48% at slow. NMOS, because a PMOS
  capacitor to VDD would leak through its gate into Dk, and so into the pin, with PD high.
- **Then failed:** with PD high the capacitor drained through the pass switch in weak inversion,
  14.2 nA into the pin at fast a microsecond after PD rose (schematic, `off_iout` limit 10 nA).
  An NMOS on PDI from each Dk to VSS at W 0.3 / L 0.13 um emptied it, but so fast that the
  outputs fell below half before RDY did (six windows at fast). At L 4 um its gate leakage added
  19 nA to the power-down supply.
- **Fix:** W 0.15 / L 1 um: Dk empties in about 30 ns, after RDY has fallen; at fast the output
  with PD high was 0.07 nA and the power-down supply 74 nA on the schematic.

## F36. The trim switches' gate leakage broke the power-down supply row
- **Failed:** with the trim built, `function.pd_ivdd_na` at fast was 137 nA (limit 100) on the
  extracted macro, against 64 nA on the schematic before the trim.
- **Cause:** each high TRIM pin drove 100 um of switch gate (W 40, 40 and 20 um, L 0.13 um)
  directly, and thin-oxide gate leakage at ff, 85 C, 1.32 V is about 3 nA/um2 of gate: 39 nA a
  high bit, 78 nA at the default code.
- **Fix:** the PD buffer drives the switch gates, TGk = TRIMk and PDB, so they are low in PD
  and the TRIM pins see one small gate each. Running, the gate leakage comes from VDD.

## F37. The modes more than doubled CI's CPU time (design review R19)
- **Failed:** the clean-clone CI run of commit d2ad0cc, every configuration SIGNOFF PASS, took
  17,378 CPU-s and 39.5 minutes on 8 cores, against 6,165 CPU-s and 15.2 minutes before the
  trim and the enables (1f22041) and a budget of 9,000 CPU-s and 30 minutes (the run of 4cae8b3,
  documents only on top: 15,520 CPU-s and 35.2 minutes, the same figures). The function
  bench's 63 runs took 12,174 s of it (about 193 s a run against 78), the trim search's 33 cases
  1,719 s and the end-code deck 512 s.
- **Cause:** the function bench's cost is device evaluation (ngspice's `rusage` at tt: 149 of
  170 s load time), and its iterations hardly changed (130,178 against 125,885). The extracted
  netlist went from 168 to 302 MOS and from 17 to 47 resistors: the 15 trim switches are drawn
  with 4 fingers each and extracted as 60 devices, the steering 44, the trim gates 30.
- **Tried:** `bypass` 1 (no change: 172.6 against 170.1 s at tt, the same iterations).
- **Open:** fewer extracted devices (the trim switches as one or two fingers, leaner trim gates
  and enable drivers) and the step controls of F21 and F29 are the levers left. It stands in
  `signoff/pending`.
- **Later run:** the clean-clone run of 5b0d45f (310 MOS, F38) took 27,269 CPU-s and 62.0
  minutes, every bench about 1.5 times its time in the run of d2ad0cc, the bias bench as much as
  the function bench; run one after the other on that machine, the function deck at tt took 278
  CPU-s on the sources before F38 and 250 after it.
- **Later run:** the clean-clone run of 254a37e (F39, F40) took 25,013 CPU-s and 57.2 minutes.

## F38. Power-down supply current over 100 nA with the enables low (design review R20)
- **Failed:** PD high at fast, 85 C, EN0 to EN3 low: 99.0, 99.7 and 100.7 nA at codes 0, 18 and
  31 on the schematic, 98.9, 99.5 and 100.6 nA extracted (`signoff sim ... pd_state --corner
  fast`, rows `pd_pins_sch` and `pd_pins`), against the specification's 100 nA. Every bench had
  held the enables high, where the macro drew 73.5 to 75.2 nA.
- **Cause:** with ENk low, EBk and EXk stand at VDD, and their pull-downs, single NMOS of W 0.15
  at L 1 and L 2 um, stand off the whole supply. The lv NMOS has its lowest threshold at long L:
  6.0 and 4.7 nA each at ff, 85 C, 1.32 V, against 0.53 nA at L 0.13 (a one-device deck). PD does
  not gate the drivers.
- **Fix:** each pull-down is two NMOS in series, the upper one held off with a negative VGS: EX's
  L 1.65 over L 0.13 (0.22 nA off), EB's L 0.45 over L 0.45 (2.0 nA off), on one Activ strip each
  in the old footprint. With the enables low the macro then drew 65.2 to 66.9 nA, with them high
  70.7 to 72.4 nA (codes 0, 18, 31, extracted).
- **Tried first:** EB's pull-down as L 0.8 over L 0.13 (0.22 nA off). The L 0.13 device set the
  inverter's threshold, 0.52 V at slow against 0.42, which narrowed the make-before-break:
  `en.glitch_pct` at slow went from 0.90 to 1.23% (extracted, limit 2) and from 0.072 to 0.110%
  on the schematic. L 0.45 over L 0.45 trips at 0.455 V and gave 0.908% extracted.

## F39. RDY never rose in some slow samples: comparator F's margin at the operating point (design review R22)
- **Failed:** the drawn macro, extracted, at slow (-20 C, 1.08 V) with fixed mismatch seeds, PD
  low, the default code and the enables high: RDY stayed at 0 V at the operating point in seeds
  13 and 81 of 400 (bench `rdy_op`, row `rdy_op_mc`), with the outputs at 12.00 and 11.76 uA
  against a mean of 13.07 uA. Such a chip wakes and settles but never raises RDY. The 30-seed rows
  `rdy_early_mc` and `rdy_time_mc` had drawn no such sample.
- **Cause:** F trips where I1'(NBG)/g = I2'(NBG). At the core's operating point its current
  margin is 1/g less two offsets: the core's own, which moves the operating point, and the
  replicas', which do not follow it. With g = 0.9 the margin was 9.4% mean and 3.1% sigma over 200
  slow seeds (a scratch deck with F's output node forced, the detector from its schematic, the
  other blocks extracted), 3.0 sigma; its least sample had 0.1%. Of the sigma, 2.2% came from the
  detector and 2.2% from the rest of the macro. R6's ratio sigma (1.5% at tt, F20) was taken with
  NBG and PB held at their final values, so it left out the core's share.
- **Fix:** g = 0.8. The centre diode unit of F's PMOS mirror is a dummy, so the mirror is 8 diode
  to 10 output units about one centroid, in the same footprint: the outlines, the LEF and the
  extracted device order stay, and each seed draws the same chip. The scratch deck gave 23.0%
  mean, 3.5% sigma and 12.7% least (N1' alone 2.3% of the sigma, the detector's other devices
  1.0%, the rest of the macro 2.5%), and RDY rose in seeds 13 and 81. F's DC trip share fell from
  0.866 to 0.712 at tt, still above the 0.5 of `rdy_early`, and the function bench's least output
  share with RDY high stayed 0.722 / 0.763 / 0.576 (tt / slow / fast): L and the outputs' lag, not
  F, set RDY's rise on a wake. The own row `rdy_trip_f` holds F's share to s(g), 0.62 to 0.84 for
  g = 0.8 (it was 0.80 to 0.92 for g = 0.9).
- **Record:** `make records-rdy` on eb933ef: F's trip share of each seed's own operating point,
  40 seeds a corner, 0.706 / 0.700 / 0.705 mean and 0.025 / 0.035 / 0.018 sigma (tt / slow /
  fast), least 0.597 at slow; F tripped below the operating point in every seed, and RDY was high
  at the operating point of the drawn macro in all 400 slow seeds (Long records, section 7). The
  same share run on 6edff0f (g = 0.9) gave 0.859 / 0.862 / 0.855 mean and 0.027 / 0.038 / 0.019
  sigma, 3.6 sigma from the final at slow, greatest 0.955 (2 of its tt runs timed out at the
  lowest priority beside CI).
- **Weighed, not run:** a larger N1' (four units in series and parallel) cuts only the replica's
  2.3%, and with `rdy_trip_f` kept at 0.80 to 0.92 it would have left about 4 sigma; a larger N1
  in the core means redrawing the core.

## F40. Two slow seeds of the function bench stopped at a wake's clamp release
- **Failed:** the clean-clone CI run of fc19306 (F39's fix): slow seeds 29 and 30 of the function
  bench stopped with "timestep too small ... trouble with node xdut.nb" at 42.0197 and 73.0187 us,
  18 ns into the first and the second wake, so `rdy_early_mc` and `rdy_time_mc` had no value there
  and `signoff/poibias.toml` ended SIGNOFF FAIL. The same seeds had run on the sources before F39.
- **Cause:** not isolated. At the stop the PD buffer's delay node DA was falling by 0.12 V a step
  while its clamp still held NBG within 10 nV of VSS, where the currents at NBG are pA, below the
  default abstol of 1 pA. The change of F39 only moved ngspice's steps there.
- **Fix:** the function bench runs at abstol 1e-13. Both stopped decks, rerun alone to 50 and 80
  us, ran through with it, and also with vntol 1e-7, reltol 5e-5, chgtol 1e-15 or steps of at most
  0.05 us; they stopped again as they were. The function deck at tt took 279 CPU-s at abstol 1e-13
  against 275 as it was. In the clean-clone CI run of 254a37e all 63 runs of the bench completed.
