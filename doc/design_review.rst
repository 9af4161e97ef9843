Design review
=============

The plan was reviewed twice before the circuits were drawn up, by reading and hand
calculation. The table keeps every fault that held, its fix, and the test or run that
covers it. Results name the run that made them. A fault whose test is not built yet
says so, and its row is in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, result
   * - R1
     - high
     - Top of range. A slow step-16 decision at ss_cold reads low at the first fine sample,
       so the full-scale point clamps to 511 and the gain correction is 1.8% off.
     - Fine sample n is taken n + 1 clocks after the fine ramp starts. A fall counts only
       after the comparator was seen above the input, and a forced lock with CMP1 never
       seen above gives 511. Full-scale calibration at x = 496.
     - Icarus bench of ``column_ctrl`` (x = 500 to 511.9, x = 529, late comparator);
       convert bench full-scale points; model DNL over every code. Code 510 is the narrowest code,
       0.25 LSB at ss_cold, because the top step's decision is the slowest (see M2).
   * - R2
     - high
     - Lock on the staircase edge. S1 and S2 open while the staircase moves and take part
       of the next step.
     - The lock flop samples CMP1 1.5 clocks into each step and drives S1, S2 directly,
       half a clock before the step edge.
     - function bench, figure ``s1_margin_ns``, held at 3 ns by the project's own row.
   * - R3
     - high
     - Forced step-16 lock. The bottom plates float as the fine ramp starts, and S3's
       injection trips CMP1.
     - rampnet switches S1, S2 then S3, S4 then S5, S6 from one LOCK input with its own
       break-before-make, within about 2 ns.
     - convert at the full-scale points and function at x = 490.5, met at the three
       corners; the gaps are measured by rampnet_lock and held at 0.2 ns by the project's row
       ``bbm_gap`` (see D4).
   * - R4
     - high
     - Hold sequence on one edge. S_p, auto-zero, S_in and S_h switch together, and the
       stored error varies with level.
     - S_p opens three clocks before the hold (see case 1 below), the auto-zero at the hold,
       S_in then S_h half a clock later with break-before-make inside sh.
     - Icarus bench checks the order clock by clock; convert code error; function raw error.
   * - R5
     - high
     - Offset row margin. 0.4 mV a comparator fails the 0.6 mV row with a chance of 30%.
     - 0.3 mV a comparator referred to X, S_p included; Cs = 100 fF; gate load at most 10 fF.
     - offset bench, 20 seeds: 0.100 mV sigma of the difference at tt, 0.184 mV at ss_cold and
       0.189 mV at ff_hot (signoff run of 2026-12-23 after S3 and S4 were widened, extracted core).
       Both rows are now met with the present comparator (see M3).
   * - R6
     - high
     - Wake chain. The bias lines and auto-zero are not settled 100 ns after PD falls.
     - Branch currents cut in series in PD; the PMOS line's filter capacitor is cut off its
       diode and held by a refresh leg; FAST shorts both line isolators during PD and three
       clocks after it. 45 ns for the bias and 45 ns for the auto-zero.
     - bias_wake bench, 39 to 43 ns over the corners; wake bench, no code shift at the
       three corners (signoff run, schematic).
   * - R7
     - medium
     - Code-error budget missed the CMP1 against CMP2 difference, which the two-point
       correction never sees.
     - Budget lines for the systematic handover and the mismatch difference.
     - convert (systematic part), offset bench (mismatch part), the boundary budget in
       the linearity note (see D2), and the model's DNL at minus three sigma, zero and plus three
       sigma of the difference: at most 0.56 LSB at ss_cold and ff_hot (see case 2).
   * - R8
     - medium
     - Fine-range gain. The X load on C1 gives a DNL step at every coarse boundary.
     - X load at most 18 fF, first-stage gain about 8, small input pair.
     - fine_gain bench and the project's row ``boundary_step`` (0.19 to 0.22 LSB on the
       extracted core, see D2); the model takes each copy's gain from its own slice runs, and its
       codes agree with the transistors' within 1 LSB (agreement bench).
   * - R9
     - medium
     - CPU time. One conversion takes about 30 s.
     - One ngspice process a bench and corner; the first netlist timed before bench sizes
       are fixed.
     - CI wall time, in the README: 18 min 28 s and 124 CPU minutes on 8 cores with the model,
       agreement, logic and flow benches (clean clone of commit a6cc909, 2026-12-23); one conversion
       takes about 36 s of ngspice time with the extracted core.
   * - R10
     - medium
     - PD or RST_N during a conversion; PD tied low from reset.
     - PD or RST_N returns ctrl to sampling at once with VALID low; a conversion starts on
       levels, PD low 10 clocks and plates on the column 30 clocks.
     - Icarus bench: PD at H + 5, H + 40, RST_N in a conversion, PD low from reset.
   * - R11
     - low
     - Continuous mode with 24 clocks of sampling leaves 0.2 LSB of a full-scale change.
     - 30 clocks. 28 clocks left 0.13 LSB at ss_cold with the MIM capacitors at their high
       corner, measured by the sh_track bench.
     - sh_track, project row ``track_error`` at most 0.1 LSB: 0.083 LSB at ss_cold (signoff
       run of 2026-12-23).
   * - R12
     - low
     - Noise stretch. Cs = 50 fF gives 314 to 385 uV of kT/C alone.
     - Cs = 100 fF.
     - noise bench, stretch row: 270 uV at worst, ff_hot (CI run of 9509fef, extracted cmp).
   * - 1
     - high
     - S_p opened half a clock before the auto-zero leaves 39% of its injection unstored
       (first stage at 30 MHz). Every code reads about 3 LSB high and x = 508 to 512 all
       give 511, which no row saw.
     - S_p opens three clocks before the hold. The model bench prints how far the two-point
       correction puts the edges of codes 1 and 511 from x = 1 and 511, and the project's row
       ``model_range`` holds it to 1.5 LSB. The first model runs found the same fault from another
       cause, the bottom plates still settling at the lock (see M1).
     - Icarus bench checks pin against the timeline; model bench, ``model_range`` at ss_cold and
       ff_hot, and the planted fault ``rampnet_bottom_switch_one_finger``.
   * - 2
     - medium
     - DNL budget holds one sigma of CMP1-CMP2 offset, so about 16% of columns exceed
       0.8 LSB below a coarse boundary, and one seed of the right sign passes the row.
     - The model bench runs its DNL and INL at minus three sigma, zero and plus three sigma of the
       CMP1-CMP2 difference, with sigma from 20 seeded slice runs at its own corner (both
       comparators with their sampling side, at the fine-ramp slope), and reports the worst.
     - Model bench: sigma 0.123 mV at ss_cold and 0.124 mV at ff_hot; largest DNL 0.50 and 0.56
       LSB (CI run named in the README).
   * - 3
     - medium
     - Bias filter capacitors leak during a long PD, and the wake benches never start
       from a leaked state.
     - A refresh leg at 1/17 of the branch current holds the PMOS line in PD; the NMOS
       line sits on the IBIAS diode, which still carries current. The bias_wake bench and
       the first wake conversion start from PD with the comparators' floating nodes at
       0 V, their fully leaked level.
     - bias_wake bench (one start, from the leaked state): 45.9 to 56.4 ns; wake bench (a wake
       from the leaked state and one after 1.2 us of PD): 0, 1 and 0 LSB at tt, ss_cold and ff_hot
       (CI run of 9509fef).
   * - 4
     - medium
     - A downward shift of X1 when S1 opens cannot be corrected (B1 is never negative) and
       empties the codes just below each coarse boundary.
     - S1 is bootstrapped, and dummies on X1 and X2 take back its injection. The project's
       row ``lock_shift`` holds the downward shift at lock to half an LSB at 0.24, 0.5 and
       0.8 V. The model takes X1's level after lock, shift and settling together, from its
       slice runs at 0.2375, 0.5 and 0.8 V.
     - rampnet_lock bench: no downward shift at any corner, +0.074 mV at the lowest (CI run of
       9509fef, extracted rampnet); model bench, no code missing below any coarse boundary.
   * - 5
     - medium
     - PD clearing VALID conflicted with VALID held to the next hold; a readout would lose
       every code of a power-gated column.
     - PD clears VALID only when it aborts an unfinished conversion. After a completed
       conversion VALID and CODE hold through PD until the next hold or reset.
     - Icarus bench, PD raised right after VALID.
   * - S1
     - high
     - S1 as a CMOS switch does not conduct at 0.8 V at ss_cold, so X1 stops 21 mV short of
       the top step and the full-scale points read 511 (found by the function bench).
     - Bootstrapped S1 and S2, after two other fixes failed (see the design failure notes).
     - function and convert at the three corners, met.
   * - S2
     - high
     - The PMOS isolator and fast-settle switch on the PMOS bias line were off at every
       corner, so the comparators ran on leakage (28 nA of first-stage current at
       ss_cold).
     - NMOS devices with their gates at VDDA and FAST.
     - function, offset and bias_wake at the three corners, met.
   * - S3
     - low
     - After power-up or a long PD the bootstrap capacitors of S1 and S2 have not been
       charged, so the first conversion runs with plain 1.8 V gates on S1 and S2, and at
       ss_cold its top codes can read short.
     - LOCK is held high through PD and reset (see D1).
     - wake bench, conversion at x = 495.875 from discharged capacitors (see D1).
   * - S4
     - low
     - S_in is a plain CMOS switch. Near 0.8 V at ss_cold both of its devices are close to
       their thresholds, as S1's were, so the plan's 2 kohm limit is probably missed.
     - None needed for the codes. S_in's charge never reaches G once S_p is open, and the
       plates' recovery is set by the column's 20 kohm (see D3).
     - sh_track bench: 29 kohm at 0.8 V at ss_cold, against the plan's 2 kohm.
   * - D1
     - high
     - A row read after a frame gap starts with the S1 and S2 bootstrap capacitors
       discharged. A conversion at x = 495.875 held 100 ns after PD from that state read 511 at
       ss_cold against 500 from the settled state, because the capacitors only charged at that
       conversion's own lock.
     - LOCK is held high through PD and reset and falls one clock after PD is released, so the
       capacitors are charged before every wake.
     - wake bench, first conversion at x = 495.875 from discharged capacitors and comparators:
       no code shift at tt and ss_cold, 1 LSB at ff_hot, where the limit is 1 LSB (signoff run of
       2026-12-23, extracted core).
   * - D2
     - high
     - Codes below a coarse boundary pass from CMP1 to CMP2, so their DNL is the fine-gain
       step plus the half-step shortfall plus the offset difference: 1.5 LSB at three sigma on the
       first landing.
     - C1 and C2 at 4 pF, a comparator whose first stage is loaded by an NMOS in triode, with
       150 fF offset storage and a third stage built like the second, and a capacitor array that keeps each X line between its own bottom plates.
     - Linearity note: 0.45 to 0.74 LSB at plus three sigma, 0.37 to 0.66 LSB at minus three
       sigma. Project rows ``boundary_step`` (at most 0.33 LSB) and ``offset_budget`` (at most
       0.18 mV sigma, 20 seeds at each corner). The delay spread, the third term, is measured with
       20 seeds outside CI and held by no row. The 0.5 LSB stretch is missed at ss_cold and
       ff_hot.
   * - D3
     - medium
     - S_in's on-resistance near 0.8 V at ss_cold was unmeasured.
     - Measured. It is 29 kohm at 0.8 V at ss_cold against the plan's 2 kohm, and adds about
       0.015 LSB to the plate recovery. The recovery itself, set by the column, needed 30 clocks
       of tracking (see R11).
     - sh_track bench: s_in_kohm printed, ``track_error`` row at most 0.1 LSB.
   * - D4
     - medium
     - rampnet's break-before-make gaps were unmeasured, and the one between S3/S4 off and
       S5/S6 on was 0.20 ns at tt once measured.
     - The inverters that set it have L = 1 instead of 0.5.
     - rampnet_lock bench, project row ``bbm_gap`` at least 0.2 ns: 0.68 ns at ff_hot on the
       extracted layout.
   * - D5
     - low
     - cmp.spice gave no reason for any device size.
     - A reason beside each device or group in every block.
     - Reading.
   * - D6
     - low
     - benches/cmp_step.sp ran in no configuration.
     - It is the bench of the project's rows ``cmp_delay`` (15 mV step, at most 13 ns) and
       ``cmp_fine_delay`` (5 to 20 ns). Its 2 mV step is now taken beyond the comparator's own
       trip level.
     - signoff run: 10.9 to 12.7 ns and 12.2 to 17.6 ns on the extracted comparator.
   * - D7
     - low
     - A comment gave 10 ps bridge delays where the falling one was 300 ps, and the offset
       difference appeared as three different figures.
     - Both bridge delays are 10 ps, as the comment says (function bench unchanged at tt). The
       offset difference is given once, in R5, with its run.
     - Reading.
   * - D8
     - low
     - The three-sigma DNL cases omit the mismatch of X1's and X2's locked levels, which lands at
       every handover like the trip difference.
     - Said in the linearity note, datasheet and README.
     - No bench or run of the project.
   * - C1
     - low
     - The two comparators share the PMOS bias line, and one comparator's output edge kicks it
       through its third-stage current source. When both trip within a few nanoseconds, the
       second is delayed by up to 40 ns.
     - None in the circuit. The two never decide together in the fine phase, because X2 sits
       half a step below X1. In the coarse phase CMP2's decisions are not used, and a delayed
       CMP1 decision is a late lock, which CMP2 covers. The offset bench makes them trip apart.
     - offset bench (staggered trips): every seed trips, 0.100 mV sigma at tt (CI run of
       9509fef).
   * - C2
     - low
     - The drawn comparator is about twice as slow as its schematic, mostly from wiring on its
       second- and third-stage outputs. The 15 mV delay is 12.7 ns at ff_hot against 13 ns, and
       with mismatch some seeds reach 14 ns.
     - None yet; a two-row layout would shorten those wires. The nominal delay rows are met, a late
       coarse decision is a late lock that CMP2 covers, and the code error holds on the extracted
       core.
     - cmp_step bench, rows ``cmp_delay`` and ``cmp_fine_delay``; convert on the extracted core
       (0.43 to 0.59 LSB).
   * - C3
     - medium
     - The comparators' tail sources leave the linear region when PD is released and pull the
       PMOS bias line. With the drawn comparator the bias took 72 to 74 ns to settle within 2%.
     - The line's filter capacitor is 200 fF instead of 800 fF and its isolator about 17 kohm
       instead of 35 kohm, so the line recovers faster.
     - bias_wake: 45.9 to 56.4 ns on the earlier extracted comparator (signoff run of 2026-12-23),
       30.0 ns at every corner on the present one (CI run named in the README; see E4).
   * - C4
     - high
     - With the comparator's triode load, a2 and n2 floating in PD came back far from their level
       at wake and kicked o1 by a volt, which the load could not take back within the wake. The
       first conversion from PD read 7 LSB high at ss_cold and the code error reached 2.1 LSB.
     - n2, and a2 through the closed AZ switch, are held on VBN through PD.
     - convert (first conversion from PD) and wake at the three corners: code error 0.43 to
       0.59 LSB (signoff run of 2026-12-23).
   * - M1
     - high
     - Every code read 2 to 3.5 LSB high on the transistors, so after correction the top 4 LSB
       of the input range gave 511 (case 1 by another cause). Each staircase step pushed the bottom
       plates up, and S3, S4 at W = 2 had not let them settle back when the lock froze X1.
     - S3 and S4 at W = 8, S5 and S6 at W = 4 (see the design failure notes).
     - Model bench, row ``model_range``: 1.27 LSB at ss_cold, 0.52 LSB at ff_hot; convert bench
       dark codes 8 for x = 7.6 to 8.4 at ss_cold.
   * - M2
     - medium
     - At the top step a CMP1 decision at 1 to 2 mV must come within about two clocks, and no later
       lock can cover a slow one. With the drawn comparator (47 ns for 2 mV at ff_hot) code 510 is
       empty at ff_hot and half as wide as the others at ss_cold, and the column reads 511 from
       x = 508.5 at ff_hot.
     - A clamp on n2 keeps the second stage 200 mV from its trip point after the previous step, and
       an auto-zeroed third stage keeps the offset (cases F1, E4). The 2 mV delay fell from 34, 28
       and 48 ns to 13.5, 13.5 and 14.9 ns at tt, ss_cold and ff_hot, held at 16 ns by the project's
       row ``cmp_small_delay``. Four earlier attempts are in the design failure notes.
     - Model bench, rows ``dnl_min`` and ``inl_min``: -0.75 and -0.62 LSB, -0.76 and -0.88 LSB at
       ss_cold and ff_hot (CI run named in the README), met with little margin at ss_cold, where
       code 510 is 0.25 LSB wide; the logic bench with no failure. ``make top`` has not been run on this
       comparator: its table in the linearity note is the earlier one.
   * - M3
     - medium
     - The project's row ``offset_budget`` (0.18 mV sigma at every corner) read 0.184 and 0.189 mV
       at ss_cold and ff_hot once rampnet's new devices changed every seed's draw; the true sigma is
       near 0.17 mV, mostly from the comparators' input pair.
     - The comparator of cases F1 and E4; three earlier attempts on the pair and the tail are in the
       design failure notes.
     - Offset bench: 0.095, 0.115 and 0.161 mV at tt, ss_cold and ff_hot (CI run named in the
       README); see E5 for the 40-seed figures. The model's DNL at three sigma of its own seeded
       difference is 0.63 LSB.
   * - E1
     - high
     - Forced lock at step 16 (case R3 again). In the break-before-make gap the bottom plates float,
       and the fall of S3's and S4's gates pulls them and X1 and X2 down by 41, 37 and 46 mV (X1 at
       tt, ss_cold and ff_hot, extracted rampnet) for about 2 ns while CMP1 is still deciding.
       x = 507.5 to 511.75 read 511 at tt (``make top`` on 5ff29d6).
     - The non-overlap NOR gates are cross-coupled directly, so ramp_on rises while ref_on still
       falls, S5 and S6 are drawn like S3 and S4 so that their gate overlaps cancel those of S3 and
       S4, ref_on falls slowly through S3's threshold, and each bottom plate has 1 pF of MIM to VSS
       that holds it while it floats. Seven other attempts are in the design failure notes.
     - ``rampnet_lock``, project rows ``lock_excursion_x1`` and ``lock_excursion_x2`` (3 mV):
       X1 4.3, 3.4 and 5.3 mV, X2 3.5, 3.1 and 4.0 mV at tt, ss_cold and ff_hot (``signoff sim
       signoff/rajramp_column.toml rampnet_lock``, extracted rampnet, 2026-12-23), unmet and in
       ``signoff/pending``; X1's dip area at the lock, which is what a pending decision loses, fell
       from 16, 34 and 6 to 1.8, 3.7 and 0.4 mV ns. Break-before-make 0.31 ns or more. ``make
       top``: see the linearity note.
   * - E2
     - high
     - The model has no lock transient and was compared with the transistors only at the eight DC
       inputs, none above x = 472.6. At the top it lost code 510 alone at tt, while the transistors
       read 511 from x = 507.5 (``make top`` on 5ff29d6, 2026-12-23).
     - The agreement bench also converts x = 508.25, 509.25 and 510.25 on both and prints
       ``top_diff_lsb``, held to 1 LSB by the project's row ``top_agreement``. ``make top`` sets out
       the codes of both from x = 506 to 511.75. The model's comparator now integrates its
       overdrive, which the fine ramp takes down while a rise is pending, and the lock takes back
       the area of X's dip, a new figure of the model slice bench at each corner. Two other mends
       are in the design failure notes.
     - ``make top`` with the present rampnet (2026-12-23): the two differ by 1 LSB at most at the
       three top inputs at every corner, and by up to 3 LSB over the grid at ff_hot, where the
       transistors read 511 from x = 507.75 and the model from 508.25. ``top_diff_lsb`` from the CI
       run is in the README. pytest ``tests/test_model_lock.py``.
   * - E3
     - high
     - The model grew by about 320 kB a conversion in Icarus, so a 65,536-conversion code-density
       record needed about 21 GB and was stopped, and a model bench held about 8 GB in its three
       sweeps.
     - The ramp source, the comparator drivers and the model bench's hang check wait in plain
       delays that are disabled, in place of forks ended by join_any and disable, whose threads
       Icarus never frees. The codes of a whole sweep are unchanged byte for byte.
     - Model bench figure ``model_memory_mb``, held to 500 MB by the project's row
       ``model_memory``: 11.2 MB at ss_cold, was about 2,700 MB (``signoff sim
       signoff/rajramp_column.toml model --corner ss_cold``, 2026-12-23); ``make histogram``,
       65,536 conversions at 11.7 MB; pytest ``test_model_memory_is_flat``.
   * - F1
     - high
     - Offset at ss_cold of the first comparator with a clamp and an auto-zeroed third stage:
       0.18 mV sigma of the offset difference over 20 seeds, from two seeds whose CMP2 read
       0.65 mV. Their o1 sat 0.3 V above the other seeds' during the auto-zero.
     - The mirror's current mismatch moved o1 until the triode load left triode. Mirror at
       W = 6, L = 2, load at L = 6, the clamp's XMcb wider (design failure notes, comparator with a
       clamp and an auto-zeroed third stage).
     - Offset bench, row ``offset_budget``: 0.095 to 0.161 mV over 20 seeds on the extracted cell
       (``signoff sim signoff/rajramp_column.toml offset``, 2026-12-24); CI figures in the README.
   * - F2
     - medium
     - In the same seed the un-zeroed fourth stage rested low during the auto-zero and sent a full
       pulse out of OUT 1 ns after AZ fell.
     - M7 at a fifth of its input stage's W/L, about 60 mV of margin on n3.
     - Offset bench seeds read at the end of the auto-zero (scratch copies, 2026-12-24); the
       logic samples no comparator within 5 ns of AZ falling.
   * - F3
     - low
     - The clamp tail XMct sits in triode at rest (94 mV against 118 mV of saturation voltage at
       ss_cold), so it carries 3.7 uA in place of 5 uA.
     - None: the clamp still holds n2 within 0.25 V of VBN at every corner and the delays are met.
     - ``cmp_step``, project row ``cmp_small_delay`` (16 ns).
   * - E4
     - medium
     - The drawn comparator was one row whose every net ran across about 77 um, which doubled its
       delays against the schematic; with the clamp, PD's wiring beside VBN then held the clamp tail
       off for 70 ns at wake.
     - Drawn in two rows facing one channel, 59 um long: n3 from 9.2 to 4.5 fF and o1 from 12.9 to
       9.9 fF; n2 stays near 6.8 fF with Cc3's bottom plate on it. PD is kept off the track beside
       VBN, and XMkc puts back PD's remaining charge on VBN.
     - ``signoff run signoff/cmp.toml`` (DRC, LVS, both auto-zero loops at 101 deg or more);
       ``bias_wake`` 30.0 ns at every corner; the linearity note gives the capacitances.
   * - E5
     - medium
     - The project's ``offset_budget`` row (0.18 mV) held by the 20-seed draw only: the true sigma of
       the earlier comparator's offset difference was near 0.15 to 0.17 mV at ss_cold and ff_hot.
     - The comparator of cases F1 and E4. Unmet at ff_hot: XMcb at L = 1 lost ``bias_wake``, and a
       run with each device group's mismatch taken out puts most of the figure on n2's devices, XM5
       (0.096 mV) and XMca (0.070 mV), beside the pair (0.076 mV) (design failure note "Offset
       margin at ff_hot"). Listed in ``signoff/pending``.
     - Offset bench in CI (figures in the README); ``make offset``, 40 fixed seeds on the extracted
       cell: 0.101, 0.103 and 0.158 mV at tt, ss_cold and ff_hot (commit 06903dd, 2026-12-24).
   * - T1
     - high
     - 12-bit mode, counting ones. The phases are 50% duty, so four are high at any instant, and a
       fall 3 ns after a sample edge and one 8 ns after it give the same count of ones.
     - The encoder finds PHm high with PHm+1 low and gives T = 7 - m. Two capture flops can be
       metastable together (PHm and PHm-4), which moves T by 1 at most.
     - Logic bench, cases ``fall_sweep`` and ``window_end``: the deciding fall swept in 10 ps steps
       over 11 ns across a fine sample edge, for CMP1 and CMP2. 0 failures, no two neighbouring
       steps more than 1 LSB12 apart, all eight FRAC values seen; a ones-count encoder in a copy
       failed 1,321 checks. CI figures in the README.
   * - T2
     - high
     - Two time bases. The fine flops sample on CLK after its buffer and tree, the capture flops on
       the phases at their pins, so a fall a few hundred ps from a sample edge is counted on one side
       and placed by the phases on the other: 8 LSB12 off.
     - A second flop on each comparator samples on the falling CLK edge. A mid-clock fall (m = 2 to
       5) keeps the rising-edge count, any other takes the falling-edge count, plus one for m = 0
       and 1. Each flop decides only falls 2.5 ns or more from its own edge.
     - Logic bench with PH at -1, 0 and +1 ns against CLK: 0 failures; counting on the rising edge
       alone failed 408 checks in a copy, all 8 LSB12 high. Bench ``phases``: the buffered phases'
       16 edges within 26 to 53 ps of their ideal times (row ``phase_skew``, 125 ps). Planted fault
       ``ctrl_tdc_no_plus_one`` (the m = 0, 1 correction dropped) fails ``logic_bench``.
   * - T3
     - medium
     - The lock change. Where the lock moves from A to A + 1 the code passes from CMP1 to CMP2 at
       the next lock, and the 12-bit code falls back by 8 times the boundary step, which a CMP2
       constant cannot remove. A monotonic sweep placed over that input would fail by design.
     - The fall-back is held, not removed, until a calibration exists: row ``fallback12`` at 2.64
       LSB12 (8 times the boundary step's limit) on the model. The transistor sweep inside a
       segment must be monotonic, and the one across the lock change prints its fall-back.
     - Model bench, 12-bit sweep: fall-back 1, 2 and 2 LSB12 at ss_cold, tt and ff_hot. Bench
       ``sweep12`` at tt on the extracted core: 0 LSB12 inside segment 4 (row
       ``segment12_monotonic``), 1 LSB12 at the lock change on the transistors. CI figures in the
       README.
   * - T4
     - low
     - The calibration pairs. At x = 310 (lock at 10) CMP2 never falls, at x = 295 both do, so the
       pairs for a CMP2 constant come from the lower half of a segment.
     - The text of the plan was corrected. No calibration is built.
     - None yet; the calibration is later work.
   * - T5
     - low
     - The handover budget used the model's seeded sigma where the offset bench gives 0.100 to
       0.189 mV, 2.0 to 3.9 LSB12 at three sigma.
     - Budget corrected.
     - Offset bench, and the model's fall-back at plus and minus three sigma of its seeded
       difference: 2 to 5 LSB12, printed with ``fallback12``; ``agreement12`` 1 to 2 LSB12 at the 8
       DC inputs against 8 LSB12.
   * - T6
     - medium
     - The 12-bit sweep across a lock change found the lock moving from step 5 to 6 near x = 152.8 on
       the transistors and near x = 155.8 in the model at tt. X1's last few mV after a staircase step
       settle with a time constant near 5 ns, which the model's single 2.08 ns lacks.
     - None yet: the model needs a second time constant on X1. 9-bit codes are unaffected, because
       CMP2 gives the same code at either lock. Listed in ``signoff/pending``.
     - Bench ``sweep12``; a copy of the waveform deck at x = 152.875 (design failure note "Lock change
       below the model's").
