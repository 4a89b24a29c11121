.. ================================================================================================
.. design_review.rst   review findings and what answers each
.. ================================================================================================

poibias design review
=====================

1. Findings
-----------

The table below answers the findings of the design review of the plan (R1 to R9), of the
second review of the plan (S1, S2), of the review of the built first cut (R10, R11), of the review
of the built macro (R12 to R14), of the review of the plans for the drawn macro and the modes
(R15 to R19) and of the built modes (R20 to R22). Each row
gives the failing case, its severity, the fix and the test or run that covers it. Severity is
*high* where a row of the specification would be judged wrong or fail in use, *medium* where a
margin or a figure's meaning was at stake, and *low* for measurement hygiene. Figures come from the
runs named in the README's results table unless a run is named here.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 33 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Outputs metered at the load diode: after PD rises the 1 pF load drains through the diode
       (30 to 40 nA at 1 us), so off_na fails on a correct macro and rdy_frac reads low at wake.
     - high
     - Every bench meters each output with a 0 V source at the pin; the W 4 / L 1 diode, 1 pF and
       50 fF of wire sit after it (``benches/load.inc``).
     - Every deck in ``benches/``; ``function.off_na``, ``function.rdy_frac``, ``bias.iout_ua``.
   * - R2
     - Supply change at slow and fast, 1.08 to 1.32 V: the core's own share was left out of the
       5% budget (4 to 6% expected).
     - high
     - N2 cascoded by NC2 (Design failures, F1); P1, P2 and the mirror at L 4 um.
     - ``line.change_pct`` at every corner, extracted; ``sizing/core_supply.tsv`` for the core
       alone; NC2's margin at the hot low-supply crossings in ``docs/crossings.md``.
   * - R3
     - A loop break at NBD|NBG with N1's gate on NBG also opens N1's own diode (T of 20 to 40).
     - high
     - N1's gate and drain both on NBD; the probe sits in series from NBD to NBG.
     - ``loopgain.peak`` at every corner.
   * - R4
     - Both planted circuit faults of the plan missed their rows (the sense gate on NBG never
       fired; the PB clamp on the wrong phase left the outputs at nA).
     - medium
     - Fault 1 ties the sense gate to VDD; fault 2 swaps PDI and PDB at the buffer's outputs, so in
       PD the clamps release and the footer conducts.
     - Fault 2: ``signoff/faults/fault_2.patch``, caught by ``spec:off_iout`` (20.9 uA in PD at tt,
       ``signoff sim`` on a patched copy). Fault 1: ``signoff/faults/fault_1.patch``, caught by
       ``spec:model`` (``model.err_pct`` 41.7, 41.4 and 42.4% at tt, slow and fast, ``signoff
       sim`` on a patched copy, against 0.06 to 0.17% unpatched).
   * - R5
     - RDY had no defined low at zero current with PD low: a 1 us ramp or a brown-out could raise
       RDY with the outputs at zero.
     - high
     - Weak sinks from a PDI-switched reference and grounded MOS capacitors on FN and LN; PDI
       resets both nodes.
     - ``function`` (1 us and 1 ms ramps, the brown-outs, the collapse and the sag with PD low):
       ``function.errors``, ``function.rdy_frac``.
   * - R6
     - Quarter-scale replicas gave a trip-share sigma near 10%: rdy_early and rdy_time fail in the
       mismatch tails.
     - high
     - F from the core's own units, g = g_L = 0.9; L on a half-scale replica (S1).
     - ``rdy_early_mc`` and ``rdy_time_mc`` (30 fixed seeds at tt and slow); ``bias.ovh_ua``.
   * - R7
     - Windows and figures undefined at edges (a window that never settles read as a fast wake; an
       empty off window; a value a hair below zero failing a lone max).
     - medium
     - Definitions in ``poibias/measure.py``: finals over the last 5 us, flat within 0.2%; windows
       of 20 us; off windows of 5 us; empty windows fail loudly.
     - ``tests/test_measure.py``, ``tests/test_wave.py``, ``tests/test_post.py``.
   * - R8
     - The kick fired and released in 0.25 to 0.5 us at slow because S carried MK's gate.
     - medium
     - MK's gate driven from S through two small inverters (S carries about 10 fF).
     - ``function.wake_us``; ``kick.release_share``.
   * - R9
     - The kick's release share spread 1.7x at ff, -20 C, 1.32 V; a kick set at 50 to 60% never
       released there.
     - medium
     - Sense of one PMOS unit, pull-down of five W 0.3 / L 10 NMOS in series (F9).
     - Own row ``kick_release`` (0.10 to 0.60 at both temperature ends of every corner);
       ``kick.leak_na``.
   * - S1
     - Comparator L at quarter scale tripped at 0.45 of final; comparator delay hid it in
       transient wakes.
     - high
     - L compares one output-type PMOS, drawn 1/g_L wide, with a half-scale N2 replica.
     - DC trip bench ``trip``: own rows ``rdy_trip_f`` and ``rdy_trip_l`` at every corner.
   * - S2
     - Nothing required RDY to stay high once the outputs had settled.
     - medium
     - RDY low at a settled window's end counts the window's length and an error.
     - ``tests/test_measure.py`` (RDY high only during an overshoot); ``function.errors``,
       ``function.rdy_us``.
   * - R10
     - ff, 85 C, PD low, VDD falling to 0 V in 200 ns: H's replica hung from PB and starved with
       VDD, so RDY stayed above VDD(t)/2 until the outputs were at 0.40 of final.
     - high
     - H reads NBG, which the cap_cmim holds while VDD falls, through a ratioed inverter with a
       1.3 uA sink (VN falls in ns). H falling also resets F and L, so RDY re-qualifies.
     - 200 ns collapse at ff, 85 C, 1.32 V (core and mirror extracted): RDY below VDD(t)/2 at VDD
       0.636 V with the outputs at 0.746 of final; the outputs halve at 0.496 V. One-off run with
       H's input tied off: RDY stays above VDD(t)/2 down to VDD near 0 (F12). The function
       sequence carries the same collapse at every corner and in the 30-seed runs.
   * - R11
     - ``rdy_frac`` judged RDY only above half the nominal VDD, so nothing below VDD 0.66 V was
       judged at fast, and a late RDY in a collapse passed.
     - high
     - RDY is judged against VDD(t)/2 wherever VDD is at or above the corner's RDY floor, measured
       in the same run on a closing ramp of VDD to 0.05 V over 500 us with PD low
       (``poibias/measure.py``). A DC sweep stopped at folds below 0.14 V (Design failures, F15).
       The sequence gains a 200 ns collapse to 0 V and a sag to 0.4 V over 50 us, both with PD
       low, and the climb back is judged the same way.
     - ``function.rdy_frac`` and ``function.rdy_floor_v`` at every corner;
       ``tests/test_measure.py`` (RDY above VDD(t)/2 but below vnom/2 with an output under half
       is early above the floor and not judged below it; floor sweep known answers and
       failures, a sweep that stops above 0.051 V).
   * - R12
     - Supply current was held only at tt, 27 C: the bias bench read 76.7 uA less the outputs at
       tt, 85 C and about 92 uA at fast, and the datasheet gave no worst case or split.
     - low
     - ``bias.ovh_ua`` is printed at every corner and both temperature ends (the bias bench runs
       there for ``iout_range``), and the datasheet gives the worst case and each block's own
       supply current from the model bench's five-block run. Scaling the detector down toward its
       25 uA budget was tried twice and not taken (Design failures, F20): a half-width F tripped
       out of its band, and a half-scale N2 side kept the ratio sigma (1.53 to 1.50% over 30
       seeds) but made RDY later in the mismatch tails (2.21 to 3.29 us at slow).
     - Datasheet section 7 (supply tables generated from the CI run's ``bias`` and ``model``
       runs); F20's runs for the scale-down.
   * - R13
     - The kick's standing draw while running (its sense against the pull-down on S) was neither
       measured nor stated beside its leakage into NBG.
     - low
     - The datasheet states both: the leakage into NBG (``kick.leak_na`` on the macro and
       ``kick_leak_drawn`` on the drawn kick alone) and the kick's own supply current from its
       supply meter in the model bench's block run (``model.ovh_kick_ua``).
     - ``kick.leak_na``, ``model.ovh_kick_ua`` at every corner.
   * - R14
     - The model's ``i_overhead`` and ``i_pd`` were defaults (the model read 13.5% low on supply
       current at tt and 26% at fast), and its RDY share was a default too.
     - low
     - The model bench wakes all five blocks, each on its own supply meter, from PD high
       (``benches/model_wake.sp``) and fits ``i_pd``, ``i_off``, ``i_overhead`` and ``rdy_share``
       from that run (``poibias/fit.py``). It compares the model with the macro on settled supply
       current at its three held-out points, and on PD-high current and RDY delay in one wake at
       the corner's point (``benches/model_pdwake.sp``).
     - Own row ``model_supply`` (``model.ivdd_err_pct`` at most 5% at every corner); figures
       ``model.pd_err_pct`` and ``model.rdy_err_ns``; ``tests/test_fit.py``.
   * - R15
     - An enable that stops an output by a series switch takes its units out of saturation and
       moves PB, and every other output, by 10 to 30% for about 0.5 us.
     - high
     - Current steering in ``ip/poibias_mirror.sp``: two PMOS of one size send each output's
       units to its pin or to VSS, so the units stay saturated and their drain moves by 20 to
       40 mV. The gate drivers are skewed (fast fall, slow rise) and the dump's gate has its own
       high-threshold inverter, so a switch always turns on before the other turns off (Design
       failures, F30). A disabled output still draws its 20 uA from VDD.
     - Own rows ``en_off``, ``en_glitch`` and ``en_rdy`` at every corner (``benches/en.sp``;
       0.90% at slow at worst in the CI run of d2ad0cc); the datasheet's enable run
       (``datasheet/enable.sp``).
   * - R16
     - Seven binary codes could not span +28% in 3.5% steps, steps were uneven, and code 0 gave
       45.6 uA at fast, 85 C.
     - high
     - Five bits, a higher code giving more current. Code 18 is today's R; the segments are
       sized so that each one less its switch's on-resistance counts in binary (plain binary
       segments made the step at code 16 2.5%, F31). Extracted, code 0 gives 0.753 and code 31
       1.282 to 1.289 times the default's current at every corner, in steps of 0.45 to 2.39%;
       code 0 at slow, -20 C gives 9.90 uA and code 31 at fast, 85 C 42.36 uA (the datasheet's
       code sweep, section 7.3). The search (``poibias/trim.py``) predicts the code from one run
       and measures it and its neighbours in one run that steps the code (F34).
     - Own rows ``trim_iout`` (every corner) and ``trim_iout_mc`` (30 seeds at tt) on the
       ``trim`` command bench, ``trim_ends`` at both end codes at slow and fast and both
       temperature ends, all met in the CI run of d2ad0cc; ``tests/test_trim.py``.
   * - R17
     - The kick releases at a fixed current, so its release share goes as 1 / I(code) and
       leaves its window at the lowest-current code (0.60 to 0.67 at ff, -20 C).
     - medium
     - The kick is unchanged, and the release-share row is shown met at both end codes at both
       temperature ends: 0.569 at fast, -20 C, code 0 and 0.134 at slow, 85 C, code 31
       (extracted, the CI run of d2ad0cc), with 0.031 of margin at the top of the band.
     - Own row ``trim_ends`` (its ``release_share`` held within 0.10 to 0.60).
   * - R18
     - The top's schematic held the ideal wire capacitors of ``poibias_open``, which LVS of a
       drawn top refuses.
     - medium
     - The levels above the leaves hold no ideal element. The estimated wires between blocks
       (30 fF on NBG and on PB) are added by ``benches/wires.inc`` in the decks of the leaf-level
       configuration only, and the macro configuration simulates the top's own extraction.
       The top's extraction adds 21.6 fF on NBG and 18.4 fF on PB beyond the leaves' own, both
       under the estimates, which stay.
     - ``lvs:poibias`` and ``spec:macro_wakeup`` in ``signoff/poibias_macro.toml``; the
       capacitance sums from ``signoff extract`` on the top and on each leaf (README, section 7).
   * - R19
     - CI needed 12,930 CPU-s (29.8 min on 8 cores); on a 2-core machine that is about 110
       minutes against a 120-minute limit, before any new configuration.
     - medium
     - The function bench keeps every event and loses its quiet time (the 1 ms ramp moves to the
       start-up bench, where RDY is judged by the own row ``startup_rdy``; the floor ramp is
       125 us; PD-low windows are 21 us), which saved only about 10% because the cost is in the
       events (Design failures, F21). That bench alone then runs at ``reltol`` 1e-4 with steps of
       at most 0.1 us (and ``abstol`` 1e-13, F40), which all 63 of its runs complete. Fault 2 is
       aimed at a single bias run.
       Looser step control stopped seeds and was not taken (F29). The same sources took 9,378
       to 9,764 CPU-s on an earlier machine, over the 9,000, and 6,165 CPU-s on this one. The
       trim search steps the code within one run and the end codes run on a short deck (F34).
       Not met with the modes: the extracted devices of the trim and the enables took CI to
       17,378 CPU-s and 39.5 minutes (15,520 CPU-s and 35.2 minutes in a second run, 27,269
       CPU-s and 62.0 minutes in the run of 5b0d45f with every bench slower, 25,013 CPU-s and
       57.2 minutes in the run of 254a37e), which stands in
       ``signoff/pending`` (F37).
     - The clean-clone CI runs of commit 1f22041 (6,165 CPU-s, 15.2 minutes on 8 cores) and of
       d2ad0cc (17,378 CPU-s, 39.5 minutes), every configuration SIGNOFF PASS; the runs of
       30cf5b9 and 2b5283b on the earlier machine: 9,764 and 9,378 CPU-s (README, section 9).
   * - R20
     - PD high, fast, 85 C, enables low: 100.7 nA at code 31 (schematic; limit 100 nA).
     - medium
     - Enable drivers' pull-downs as series stacks (F38).
     - Own rows ``pd_pins``, ``pd_pins_sch`` (codes 0, 18, 31; enables low and high).
   * - R21
     - Datasheet claimed the enable rows on the drawn macro too.
     - low
     - Section 7.2 and README narrowed to the five-block build; EN drive stated.
     - Documents only; no run.
   * - R22
     - Slow, -20 C: RDY never rises in seeds 13 and 81 of 400 (drawn macro); F's margin 3
       sigma.
     - high
     - F's mirror 8:10, g = 0.8: 6.5 sigma (F39).
     - Own row ``rdy_op_mc``; ``make records-rdy``.
