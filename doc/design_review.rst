=============
Design review
=============

1. Scope and severity scale
===========================

This document lists every case found by six reviews of gimcap, with its
severity, its fix and the test or run that covers it, and two cases of two
later reviews. The plan is the document "gimcap: architecture". The reviews
are the design review of the plan (F1 to F11), the second reading of the plan
(R1 to R5), the first review of the built cells (G1 to G7), the review of the
changed plan (H1 to H5), the second review of the built cells (J1 to J8) and
the review of the plan for the SAR logic and the DAC block (K1 to K8). Case
L1 comes from the third review of the built cells and case M2 from the review
of the plan for the transfer study, the top and the ADC's testbenches, and
case M5 from the same review with the top; the other cases of those two
reviews (L2, M1, M3, M4) wait for the parts they concern and are not listed
yet. Cases N1 to N12 were found while the SAR logic block was built (section
10), cases P1 to P4 of section 11 while the top was laid out, and case P5
by a run of the whole extracted sar8 outside the project.
Where a part that covers a case is not built yet, the last column reads
"Owed:" with the name of that part, and that part of the case has no test
yet. A figure names the run that made it.

Each case has one of three severities.

high
   Left alone, the case would make a sign-off row, proof or fault give a
   wrong verdict, or make the converter miss its specification.
medium
   Left alone, the case would leave a check weaker than stated, or keep the
   work from being signed off within the CI budget or at all, with no wrong
   verdict.
low
   The case is a point of cost, clarity or completeness that changes no
   verdict.

2. Review table
===============

Table 1 gives every case with its fix and its cover.

.. list-table:: Table 1. Cases of the six reviews
   :header-rows: 1
   :widths: 5 22 7 33 33

   * - ID
     - Case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - F1
     - A half-area MSB unit cannot fail DNL.
     - high
     - The fault half_area_msb_unit is planted on one unit of the unary MSB
       segment (16 Cu). The 1-Cu case is written with its computed expectation
       and stays a listed miss. The array is not resegmented to make a fault
       catch.
     - ``tests/test_transitions.py``, the loop on hand-set weights (pytest in
       ``make test``). The largest DNL magnitude is 0.251, 0.376 and 0.439 LSB
       for one 1-Cu unit at half area in the 64-, 32- and 16-Cu decision sets,
       and 6.47 LSB for one 16-Cu unary element at half area. Owed: the fault
       through ``signoff run`` and the 1-Cu listed miss, with the adc
       testbench.
   * - F2
     - The comparator input common mode falls to about 0 V.
     - high
     - The comparator study chooses the switching scheme and the input stage
       together, by measurement. The comparator is characterised at every
       decision common mode, and the loop applies decision k's offset at
       decision k.
     - The comparator study (``make size``) computes each scheme's common
       modes from the extracted CDAC and sampling switch and measures the
       comparator at all eight at ss_cold and ff_hot. It chose the 64-Cu step
       up and every later step down (0.900 to 1.317 V and back to 0.907 V).
       Owed: the conversion testbench (top-plate common mode at each
       decision).
   * - F3
     - The offset budget stacks past both offset rows.
     - high
     - The optimiser holds the predicted sigma to 2.2 mV at the worst corner,
       latch included. A sizing is accepted only when a 200-sample Monte Carlo
       at ss_cold and ff_hot gives sigma of 2.6 mV or less and a mean of 1 mV
       or less. The offset model uses the PDK's own mismatch form for
       nfet_01v8.
     - The Mismatch study (``make mismatch``, 200 pairs a size, seed 1), with
       ``tests/test_pelgrom.py`` at a reduced count. A_VT of pfet_01v8 is 8.50
       mV um (Pelgrom fit, residual 5.2 %). The nfet_01v8 pair sigma at 0.5 x
       0.15 um is 63.8 mV where a Pelgrom fit (6.90 mV um) predicts 25.2 mV.
       The PDK's form fits with 4.85 mV um (residual 3.2 %). At 2.2 mV a
       pfet_01v8 pair needs a W L of at least (8.5 / 2.2)\ :sup:`2` =
       15 um\ :sup:`2`. The comparator study holds the predicted sigma to
       2.2 mV at ss_cold and ff_hot. Its 200-sample acceptance run gives a
       largest sigma of 1.607 mV (ss_cold) and 2.044 mV (ff_hot) and a largest
       mean of 0.045 mV. Owed: ``make mc500``.
   * - F4
     - CI cannot end within 60 minutes on 2 cores.
     - medium
     - A time ledger is held on 2 cores (the plan, section 7). Models load as
       the corner section's include lines, one adc sample costs 3 s or less, a
       fault's build remakes only what its patch touches, and the
       transistor-level testbenches share one run per corner.
     - ``.ci/run``, which prints each stage's time (section 4). The ledger
       grows with each testbench.
   * - F5
     - Slow decisions and metastability decide the decisions row by luck.
     - high
     - A timeout forces completion a fixed margin before the next CLK edge with
       1 LSB of error at most. For each decision k the conversion testbench
       adds an input 0.1 mV from the transition it resolves, and one at exactly
       zero. R3 to R5 refine the fix.
     - Each decision has its own time limit, and the logic's testbench
       withholds valid at decision 1 at ss_cold in ``signoff run`` (row
       done_with_limit, 37.66 ns against 39 ns) and at the five other corners
       and three crossings outside CI (SAR logic datasheet, section 4), all
       under the stand-in comparator (sar8: P5). Owed: the 0.1 mV and zero
       inputs of the conversion testbench.
   * - F6
     - The asynchronous loop has no DAC settling time.
     - high
     - An explicit settling delay is placed in the loop, sized at the slowest
       RC against the fastest logic. The decision-2 step settles to 0.25 LSB in
       5.5 tau, about 1.8 ns at 1 kOhm and 0.32 pF (hand calculation of the
       design review). The transistor-level run is made once per release at ff
       with high R and C and at ss with low R and C.
     - The DAC block's steps testbench times every decision step to 1 mV from
       its pin at every corner: at most 0.618 ns (ss_hot, CI run of commit
       38e4afa), and 0.322 ns at the crossing ff_cold with high R and C (DAC
       datasheet, sections 7 and 9).
       The SAR logic's delay must exceed it. Owed: the sweep of the delay in
       the conversion testbench.
   * - F7
     - No power allocation, so valid-clocked logic can take most of 500 uW.
     - high
     - The power is allocated as logic 120 uW (each bit register clocked once),
       comparator 100 uW, CDAC and reference drivers 100 uW, sampling switches
       50 uW and a margin of at least 100 uW.
     - The logic testbench prints the logic's power at ff_cold (stretch row
       logic_power): 349 uW on four sine codes, over the 150 uW share (N5).
       Owed: the conversion power beside it.
   * - F8
     - LVS of the OpenROAD logic block cannot match the Yosys netlist.
     - medium
     - The schematic of the block is OpenROAD's final netlist in SPICE with the
       PDK's cell subcircuits. A Yosys equivalence run of the RTL against that
       netlist is the second description.
     - LVS passes in every ``signoff run``; the flow changed no logic cell
       (``tests/test_logicflow.py`` counts the final netlist against the
       CDL); ``make equivalence`` in CI proves the RTL equal to the final
       netlist, and a planted gate change fails it (N3).
   * - F9
     - The adc testbench cannot reach the inner nets it measures.
     - medium
     - Every net that a testbench drives or probes is labelled in the top cell
       of sar8, and the testbench fails, naming the net, when one is missing.
     - Every group and top plate of cdac is a port with one label on metal
       (``tests/test_caparray.py``), and LVS of cdac and cdac4 passes in
       ``make test``. Owed: the labels of sar8 and the adc testbench.
   * - F10
     - Overstress in the bootstrapped switch is checked by nothing.
     - high
     - The gate of the main switch is discharged to the boot capacitor's
       bottom plate, never to VSS, so that no device holds VIN + VDD. The
       project's overstress proof (``make overstress``, a CI stage) runs on the
       extracted switch (with R2 and G7).
     - The proof passes at ss_cold, ff_hot and both crossings: the largest
       value is 1.902 V against 1.95 V (doc/overstress.md). A planted switch
       that discharges its gate to VSS fails it on the discharge device
       (``tests/test_overstress.py``, tests/faults/unprotected_discharge.patch),
       as do a value 1 mV past the rating and a missing node.
   * - F11
     - Lesser points: noise source, .noise of a latch, first conversion, offset
       search window.
     - low
     - Noise from a trnoise source sized from .noise, .noise on a stated static
       equivalent of the latch, the first conversion discarded with a start-up
       case, and an offset search of at least +-200 mV.
     - The comparator study's search reaches +-255.9 mV, and a search that
       ends at its reach fails (``tests/test_comparator_bench.py``, planted
       gate offsets of 5, -180 and 300 mV). It agrees with a slow ramp within
       0.025 mV in the study. The comparator cell's testbench uses the same
       search; the fault narrow_input_device (30 % narrower INP device) puts
       the upper bound of mean +- 3 sigma at 29.9 to 48.7 mV over the six
       corners and fails offset_3sigma in signoff's faults check (CI run of
       commit 1ad31d5). Owed: noise, the .noise equivalent and the
       first conversion, with the adc testbench.
   * - R1
     - The sndr row never tests the sampling switch with a moving input.
     - high
     - The loop takes the held voltages from a transistor-level run of the
       extracted switches and CDAC tracking the sine.
     - The numpy model of ``tests/test_review_cases.py`` (64-point coherent
       sine at 31/64 of 20 MS/s, tracking delay 0.5 ns times the square of the
       distance from mid-supply over 0.9 V, ideal 8-bit quantiser) gives 49.4
       dB with no delay, 47.7 dB at 0.25 ns and 41.7 dB at 0.5 ns (third
       harmonic, folded to bin 29). The case holds for the plan. The tracking
       testbench of the DAC block (benches/dac/tracking.sp, through signoff on
       the extracted block) writes the held voltages to held.txt and gives
       68.9 to 71.8 dB of SNDR at ss_cold and ff_hot, CLK high 9 and 11 ns.
       Owed: the adc testbench that reads them.
   * - R2
     - The overstress proof holds VIN still.
     - medium
     - VIN alternates between 0 and 1.8 V from sample to sample, with the CDAC
       as load and turn-on included.
     - ``make overstress``: both switches from power-up on the extracted cdac,
       each input stepping between VSS and VDD in mid-hold in opposite
       directions; the proof passes at four corners (doc/overstress.md).
   * - R3
     - The timeout makes the decisions row pass however slow the converter is.
     - high
     - The figure is measured to the eighth valid of the comparator, as the
       specification's decisions row reads, and the testbench fails if a
       timeout fires.
     - The logic testbench counts the limits that fired on normal inputs
       (row logic_limits_fired, none at ff_cold in CI). Owed: the
       conversion testbench's decisions row.
   * - R4
     - One timeout at the end of the period gives errors of up to 31 LSB (codes
       10010000 and 01100000 against 127 or 128, arithmetic of the case), and
       no fixed fill avoids them.
     - high
     - A time limit for each decision forces that decision alone. A test
       withholds valid at each decision.
     - CI withholds decision 1 at ss_cold: the code is 1 LSB from the ideal
       and the later decisions resolve (row logic_withheld_error). ``make
       logic`` withheld each decision at every corner with CLK high 9 and
       11 ns: 1 LSB each, DONE 37.77 ns at worst at ss_cold (SAR logic
       datasheet, Table 14).
   * - R5
     - The CLK high time is not stated.
     - medium
     - The CLK high time is stated with its tolerance, the timeout is sized for
       the shortest low time, and the conversion testbench runs at both limits.
     - The logic's rows run with CLK high 11 ns, the shortest low time
       (39 ns), and ``make logic`` ran at 9 and 11 ns at every corner (SAR
       logic datasheet, Table 14). Owed: the conversion testbench and the
       datasheet of sar8.
   * - G1
     - TOPP and TOPN leave the CDAC at its outer corners, 115 um apart, with
       about 60 um of route on each comparator input.
     - medium
     - The top-plate spines and pins sit on the inner edge, facing the
       comparator (the plan, section 1), with a VSS shield between the two
       spines.
     - Section 3: the pins are 1.5 um apart and the TOPP to TOPN coupling
       falls from 0.578 fF to none. ``tests/test_caparray.py`` holds the pins
       within the gap between the halves.
   * - G2
     - The weight proof restates the MIM model, so about 94 % of a group agrees
       by construction. The routing part alone is off by +7 % (U2 to U7) and
       +11 % (T).
     - medium
     - The routing part is reported apart from the total, and its model is
       improved. The 2 % bar on totals stands. The wiring model now gives an
       edge's fringe to a net beside it, cuts the field at metal of the same
       layer, and adds the met2 buses and met1 tracks where no met3 shields
       them, in Magic's fringe form. Because both parts now follow Magic's own
       models, the proof shows that gimcap knows its drawn nets, not that the
       models are right.
     - Section 3 (the wiring part of every group, before and after), the
       weight-prediction report (``make weights``, held by ``signoff run``),
       and five test structures extracted by Magic in
       ``tests/test_parasitics.py``.
   * - G3
     - ``.lib`` of the combined models' tt section costs 6 s a run against 0.3
       s for the include form. An earlier run took 3.7 to 4.1 s through
       ``.lib`` in a deck with one resistor (ngspice-45, 2026-12-22).
     - medium
     - gimcap writes the corner section's include lines (the plan, section 7),
       with the passive corner swapped into the section.
     - ``tests/test_spice.py`` gives the same nfet_01v8 drain current and MIM
       capacitance through both forms. A one-resistor deck loads in 0.14 s
       against 3.27 s (``ngspice -b``, one core, median of 3). Section 4 gives
       the pytest stage before and after.
   * - G4
     - At ss, -40 C a 32/0.5 um pfet_01v8 pair does not decide at 0.9 V
       (threshold magnitude 1.10 V), and a 16/0.5 um nfet_01v8 pair does not
       decide at 0.45 V or below (scouting run, schematic, ideal inputs).
     - high
     - The comparator study chooses the switching scheme by measurement,
       closest to plain monotonic switching first (the plan, section 1).
     - The comparator study: plain monotonic switching (every step up, up to
       1.727 V) has no feasible trial in 100. The 64-Cu step up with every
       later step down is accepted. The PMOS and complementary stages were
       not needed.
   * - G5
     - Bottom-plate routing and pin order differ between the halves (21.5 fF of
       wiring on BP_B8 against 22.6 fF on BN_B8).
     - medium
     - The bottom-plate routing and pin order are mirrored between the halves
       (the plan, section 1). Both halves share the track rows, one row a
       group.
     - Section 3: every bottom-plate net has the same wiring on both halves.
       ``tests/test_caparray.py`` holds every drawn layer of a two-half array
       equal to its mirror image and the pins in mirrored order.
   * - G6
     - The combined models and libs.tech/ngspice disagree six times on MIM
       mismatch (0.47 against 2.8 % um).
     - low
     - The mismatch study states which model it uses (the combined models,
       which the sign-off simulates) and why. Cu is 101 times the smallest
       unit that the grouping needs under the combined models and 2.86 times
       under libs.tech/ngspice, where the worst code's 3 sigma DNL at Cu is
       0.296 LSB. The libs.tech/ngspice plate edge (-0.025 um against +0.15 um)
       raises that to 0.328 LSB (hand calculation, not in the study).
     - Mismatch study, section 7 "MIM mismatch models" (``make mismatch``,
       seed 1).
   * - G7
     - The protection nfet of the classic bootstrapped switch holds about 2.6 V
       for the whole track at VIN = 1.8 V, and the fix that clears it cost 9.7
       dB of SNDR at ff, 125 C (scouting transients).
     - high
     - The overstress proof holds 1.95 V, the operating limit of the PDK for
       1.8 V devices (PDK documentation, "Device Details", sections "1.8V NMOS
       FET" and "1.8V PMOS FET"), and states its position on gate-to-body
       voltage. The switch is sized for linearity at ff_hot with the protection
       in place.
     - The proof (``make overstress``) reports the magnitude of Vgb of every device and
       judges none, since the PDK's page gives no gate-to-body limit; the
       largest is 3.29 V, the main switch's with its channel inverted
       (doc/overstress.md). With the protection in place the tracking SNDR is
       71.1 and 73.3 dB at ff_hot (CLK high 9 and 11 ns) and 64.2 dB at
       tt_cold, the lowest, in the ``signoff run`` named in the datasheet
       "Sampling and reference switches", section 5.
   * - H1
     - DNL is set by the offset difference between decisions, which nothing
       budgets. With 2.2 mV at 0.9 and 1.79 V and a correlation of 0.43, 48 %
       of CI runs would see a DNL past 0.5 LSB (98 % with 1 mV means).
     - high
     - The optimiser and the acceptance run hold sigma(os_k - os_8) to 1.5 mV
       and its mean within 1 mV for every k. The study picks the scheme closest
       to plain monotonic switching that meets it.
     - The comparator study: sigma(os_k - os_8) of the chosen sizing is at
       most 0.521 mV (ss_cold) and 0.977 mV (ff_hot) in 200 samples, with
       means within 0.015 mV. The model predicts 0.550 and 1.040 mV.
   * - H2
     - The specification's offset rows were to be judged at 0.9 V, the easiest
       common mode (stand-in StrongARM: 1.8 mV there, 13.5 mV or more at 1.79
       V).
     - high
     - comparator.offset_mv is judged at the decision common mode with the
       largest sigma of the chosen scheme. The project's own offset rows hold
       the last decision's common mode and the step difference.
     - The comparator study finds the largest sigma at decision 2 (1.317 V)
       at both corners. signoff judges comparator.offset_mv there on the
       extracted cell at the six corners, 40 samples each: sigma at most
       2.194 mV and mean +- 3 sigma within -6.72 and +6.44 mV (ff_hot). The
       rows offset_last_sigma and offset_last_3sigma give 1.424 mV and -4.17
       to +4.37 mV at decision 8, and offset_step_3sigma -3.82 to +3.35 mV
       (datasheet "StrongARM comparator", section 6, CI run of commit
       1ad31d5).
   * - H3
     - CI does not fit 60 minutes on 2 cores with two offset searches a
       comparator sample and eight an adc sample (10 to 12 s a sample).
     - medium
     - One adc sample and one comparator sample take 3 s or less of one core
       each, measured on the extracted netlists. The fault stage has its own
       core-minutes (the plan, section 7).
     - The comparator study: one search costs 0.46 s of one core at ss_cold
       with mismatch and the model load, two searches 0.68 s (schematic).
       One sample of the extracted comparator's offset testbench costs 2.35
       s of one core in ngspice and 0.2 s in its script at ss_cold, with two
       searches of 10 decisions, each after a decision at the previous
       common mode, and decisions of 2.0 ns (C3). The timed decisions run
       only without mismatch (C10). Owed: the adc testbench.
   * - H4
     - At 1.79 V the offset depends on the previous decision (3 of 30 slow
       ramps flipped more than once at ss_cold, stand-in StrongARM).
     - high
     - The study measures the offset at each common mode after both previous
       outcomes and sizes the reset for full recovery.
     - The comparator study: every trial bounds the shift without mismatch
       to 0.5 mV, and no sample of the acceptance run shifts by more than
       0.190 mV (ss_cold) or 0.062 mV (ff_hot). The best trial of plain
       monotonic switching shifts by up to 3.06 mV at ss_cold.
   * - H5
     - Comparator energy doubles from 0.9 to 1.79 V (193 to 404 fJ at ss_cold,
       stand-in StrongARM), so a sizing for 2.2 mV at 1.79 V may cost 230 uW or
       more.
     - high
     - The study shows the chosen sizing within 100 uW at ff_hot, or shortens
       the common-mode path.
     - The comparator study: 78.1 uW at ff_hot and 66.2 uW at ss_cold at 20
       MS/s, the clock inverter included (energy 350 to 662 fJ a decision).
       Not met after extraction: the largest energy of a decision is 972 to
       1088 fJ (C3), 156 to 174 uW if every decision cost that much. Owed:
       the power of a conversion in the ADC's testbench.
   * - J1
     - The reference energy is measured with each group switched alone from
       the state with every bottom plate at VSS. By hand the capacitor part
       of that is the sum of V^2 C_g (1 - C_g/C_T), 112.3 Cu V^2, while a
       conversion moves each step with the groups already up on its side,
       V^2 C_k (1 - (C_k + C_up)/C_T) a step: 42.7 Cu V^2 when every step
       lands on one side and 70.6 when they alternate (64, 16, 4 and 1 Cu on
       one side). A run outside the project that fired every decision step
       cumulatively on one side gave 2.35 pJ at ss_cold, bottom-plate
       parasitics and drivers included, against the testbench's 5.25 pJ, so
       the S5 miss belongs to the testbench.
     - medium
     - The DAC block's steps testbench measures the energy of conversions of
       four codes of the sine, reset included. At code 46 a hand sum outside
       CI (separate cells, tt_cold, the bank's first sizing) gave 3.914 pJ
       against 3.886 pJ simulated.
     - The stretch row reference_power on the DAC block (DAC datasheet,
       section 8).
   * - J2
     - The settling testbench fires single groups, but the SAR logic fires
       U1 to U4 together at decision 1, a 0.90 V step on one top plate. A run
       outside the project settled it in 0.86 ns at ss_cold, inside the 1.5
       ns delay, so nothing fails yet, but the real steps are untested.
     - medium
     - The DAC block's steps testbench fires each decision step as the logic
       will, all its groups from its pin. With the bank's holding devices at
       half width step 1 took 2.00 ns at ss_cold; with the holding devices as
       wide as the moving ones the largest step took 0.968 ns (ss_hot), and
       with the pull-ups three times wide (T2) it takes 0.618 ns (ss_hot).
     - The stretch row settling_time on the DAC block (DAC datasheet,
       section 7).
   * - J3
     - ``make layout`` on a fresh clone stopped with "No such file or
       directory" for ``.venv/bin/python``, and so did ``make rules``,
       ``make weights`` and ``make overstress``, all README commands.
     - medium
     - Every target that runs Python depends on ``install``, which creates
       ``.venv`` unless a Python is given. ``make layout`` as the first
       command of a fresh clone installed and built in 67 s on 8 cores.
     - ``tests/test_make.py``: ``make -n`` of every README command in a copy
       without ``.venv`` shows the install step before any Python; the
       copying commands run none.
   * - J4
     - Nothing held the layouts: signoff's rebuilt check compares netlists,
       symbols and reports with the build, so a generator change that moves
       shapes without changing a netlist would land unseen.
     - medium
     - ``make layout`` writes a digest of each listed cell's flattened GDS
       (``gimcap.digest``): bounding box; shapes, labels, area of the union
       and a sha256 a GDS layer and datatype; a sha256 of all. The digests
       are committed in ``layout/`` and held by a rebuilt entry; ``make
       views`` copies a new build's.
     - ``tests/test_digest.py``: hand values of a two-box cell, a shape moved
       by one grid step, drawing order and shape kind, two builds of
       mirror_n4, a missing, unreadable or empty GDS.
       ``tests/test_build.py``: a committed digest for every listed cell.
       signoff's rebuilt check in ``signoff run``.
   * - J5
     - The xschem netlisting test took the MOS primitives' symbols only, so
       the symbols of sampswitch, refswitch, cdac and every later cell went
       unchecked.
     - medium
     - The test takes every committed symbol and the ports of its committed
       netlist. It first failed on cdac and refswitch, whose instance lines
       xschem breaks after a "+": the helper joins them. The symbols were
       right.
     - ``tests/test_symbols.py``, every symbol in ``xschem/`` and a symbol
       for every netlist in ``spice/``.
   * - J6
     - The cdac datasheet did not state the coupling of TOPP to BN_U1 (and
       TOPN to BP_U1), 0.081 fF in Magic's extraction.
     - low
     - Stated in the CDAC datasheet, section 3, with its size: 0.0088 LSB of
       a half.
     - ``signoff extract signoff/sar8.toml cdac`` on the layout of e65afa9.
   * - J7
     - With an end dummy of diffpair_n16 moved 2 um along its row, the
       layout rule said "outside the row's band": the nearest gate by box
       distance was a dummy-row gate diagonally below. The cell still failed.
     - low
     - The rule takes the nearest gate in the row's band as the row-end
       dummy and names a gate outside the band only when none lies in it. A
       cell that passed before still passes, since its nearest gate lay in
       the band.
     - ``tests/test_rules.py``: the dummy of diffpair_n16 moved 2 um and the
       same case on a drawn row, both named on the row's pitch.
   * - J8
     - A hand-run ``make test`` appended to ``build/ci-times.txt``, which
       only ``.ci/run`` cleared.
     - low
     - ``make test`` clears it first and times its install stage itself.
     - ``tests/test_make.py``.
   * - K1
     - The reference bank inverted its input and every group started at VSS,
       so its input rested high while FP and FN rest low. Wired directly,
       every bottom plate would sit at VDD during sampling and fire down, so
       decision 1 would take the N plate to 0.45 V, where the NMOS pair
       cannot decide at ss_cold.
     - high
     - A rising input fires its group whatever its starting level. In the
       bank, a group that starts at VSS has a pre-inverter before its driver
       and one that starts at VDD the inverting driver alone. The DAC block
       wires each FP and FN pin to its step's groups for the chosen scheme.
     - ``tests/test_switches.py`` (the committed bank's devices) and
       ``tests/test_dac.py`` (each FP[k] lowers VP - VN by the step's weight
       and each FN[k] raises it, for both schemes); the decision-step
       testbench times each step from its pin.
   * - K2
     - A valid that comes after decision k's time limit is taken as decision
       k+1, and a glitch during the settling wait does the same.
     - high
     - Valid accepted only while the logic's CKC is high, valid and the limit
       in one mutual-exclusion element.
     - Late answers 0.1 ns after the limit at decisions 1 and 4 at ff_cold on
       an earlier block, and at 0.1 and 0.25 ns at ss_cold on a Yosys
       netlist outside the project: eight CKC rises and the code within 1
       LSB. ``make logic`` answered each decision 0.1 ns late at every corner
       on the final block: the right code and eight CKC rises each (SAR
       logic datasheet, Table 14).
   * - K3
     - The steps settle about 26 % slower cold than hot at ff while the delay
       cells change about 2 %, so a delay sized at ff_hot would leave about
       10 mV at ff, -40 C with high R and C. A quarter-LSB criterion still
       leaves 3.5 mV, 0.64 LSB of DNL with the allowed step difference.
     - high
     - The decision-step testbench of the DAC block times every step to 1 mV
       from its pin, with the comparator's input load, at every corner and
       at the crossing ff_cold with high R and C. The SAR logic's settling
       delay must exceed the largest at each corner.
     - The decision-step testbench in ``signoff run`` and the crossing run
       (DAC datasheet, sections 7 and 9). The logic's settling wait as built
       is 1.7 to 2.4 times that step at each corner and crossing (rows
       logic_settle_ss and logic_settle_ff in CI; SAR logic datasheet,
       Table 3). The crossings' R and C do not reach the extracted logic
       (N7).
   * - K4
     - A one-hot sequencer clocked at every decision takes 105 to 124 uW of
       core power at ff by the Liberty tables, past the logic's share.
     - high
     - Every register clocked once a conversion; shares of logic 150 uW,
       CDAC and drivers 80 uW.
     - Each register's clock gate opens in its own decision only (SAR logic
       datasheet, section 1). The power is still over the share (N5).
   * - K5
     - A whole-ADC transient costs about 35 s of one core a 50 ns period, so
       the planned sequences take hours a corner.
     - medium
     - A short fixed sequence in CI within 4 core-minutes a corner, the full
       set by a make target.
     - Owed: the conversion testbench.
   * - K6
     - A time limit sized for a 0.5 LSB decision fires on a 0.1 mV input, so
       the decisions row would measure the limit.
     - high
     - The limit's lower bound is the 0.1 mV decision; the testbenches print
       the count of limits fired.
     - The limit as built exceeds the comparator's 0.1 mV decision and the
       0.47 ns input path by 1.0 ns or more at every corner and crossing
       (SAR logic datasheet, Table 3); row logic_limits_fired.
   * - K7
     - With valid as CMPP or CMPN, both outputs high would raise FP[k] and
       FN[k] together, and one plate would reach 2.69 V.
     - high
     - Valid is CMPP xor CMPN, and one stored bit a decision gives both FP
       and FN.
     - The RTL (gimcap/sar/logic.v) and the equivalence proof; the pin that
       stays low peaks at 11 mV when its pair fires (a run outside the
       project at ss_hot, on a Yosys netlist of an earlier form of the
       RTL).
   * - K8
     - The flow's port buffers (about 1.3 ns a decision loop at ss) make
       eight decisions take 37 to 42 ns, past the 39 ns low time.
     - high
     - Ports unbuffered.
     - DONT_BUFFER_PORTS=1 in the flow; the flow added no cell
       (``tests/test_logicflow.py``); row done_with_limit.
   * - L1
     - The extracted DAC block and comparator, converting under a stand-in
       controller outside the project, gave the code centres at the MSB carry
       right but pulled inputs of 0.8 V and more towards mid-scale by 0.5 to
       1 LSB (ff_hot codes 64 and 191 as 65 and 190; ss_cold inputs of -1.13
       and +1.24 V 0.5 to 0.6 LSB off a binary transfer scaled by the first
       step). A loop on small-signal weights at one bias sees none of it.
     - high
     - The transfer testbench finds nine transition levels at transistor
       level by bisection at ss_cold and ff_hot, and the mechanisms were
       separated by runs (datasheet "Static transfer of the DAC block and
       comparator", section 3). Two were mended at their source: the
       comparator's tail is held at VDD in reset, and the reference banks'
       pull-ups are three times wide. The rest (the plates' capacitance
       against voltage, the coupling between the comparator's inputs, the
       switches' gain and common-mode shift, each decision's residue and the
       switches' feedthrough) is carried into the loop through a table a
       corner. Before the changes the loop and the transistor level differed
       by up to 1.07 LSB; after them by at most 0.074 LSB.
     - ``make transfer`` (TRANSFER PASS, 18 of 18 levels within 0.1 LSB, run
       on commit 7019324, datasheet section 2); ``tests/test_transfer.py``
       holds the loop to the committed levels within 0.1 LSB and fails a
       level moved 0.11 LSB; ``tests/test_loop.py`` and
       ``tests/test_standin.py``. Owed: the same bisection on sar8 (M3).
   * - M2
     - The loop's held samples existed only at ss_cold and ff_hot, from a
       1.8 V differential sine past the converter's range of about
       +-1.6 V, and no tracking run happens in a fault's copy, so sndr would
       fail falsely or fall back to ideal samples.
     - high
     - ``make tables``, part of ``make`` and ``make test`` before ``signoff
       run``, writes a table a corner at all six corners: each plate's
       capacitance against voltage, each step's charge, the held plates of DC
       inputs and the feedthrough, each decision's residue and instant, and
       the held samples of a 64-point near-Nyquist sine 0.5 dB under that
       corner's full scale (1.635 to 1.684 V). The loop fails naming the
       table when one is missing or garbled.
     - The tables stage of every CI run (its time in Table 4);
       ``tests/test_loop.py`` (missing, garbled and incomplete tables) and
       ``tests/test_tables.py``. Owed: the adc testbench reading them.
   * - M5
     - CMPP, CMPN and CKC run about 250 um around the DAC block (some 40 fF
       each), so the comparator's output inverter rises in 0.36 ns instead
       of 0.07 ns at ss_cold and each wire costs about 21 uW.
     - high
     - The floorplan of the plan was drawn: the three wires are 273.95,
       313.45 and 339.09 um long and add 22.96, 25.55 and 34.33 fF of
       extracted wiring (datasheet "ADC top (sar8)", section 7). A study
       outside the project with the logic beside the comparator gave 8 to
       15 uW less wiring charge but has no sign-off. The wires are not yet
       counted in the decision time or the power shares, and the
       comparator's output stage is not sized for them.
     - The sign-off run of sar8 (drc, lvs, pex) and ``tests/test_top.py``
       (the wires kept off the MIM array, spines and switches). Owed: the
       conversion testbench (decision time and power) and the comparator's
       output stage.

3. CDAC floorplan report
========================

The floorplan of the two CDAC halves was changed for G1 and G5, and the
weight prediction's wiring model for G2. The figures before come from the
build of the previous revision (commit 25240bb, ``bash .ci/run`` on a clean
clone, 2 cores). The figures after come from ``make weights`` on this
revision and are listed in full in the generated report "Capacitor DAC:
weight prediction and floorplan figures", which ``signoff run`` holds equal
to the build.

Table 2 gives the figures of the whole array.

.. list-table:: Table 2. Floorplan of cdac, before and after
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Before
     - After
   * - TOPP and TOPN pins
     - outer corners, 115.2 um apart
     - inner edge, north, 1.5 um apart
   * - TOPP to TOPN coupling (extracted)
     - 0.578 fF
     - none (0.0000 fF by AC)
   * - largest centroid offset of a group (B1 and T)
     - 13.942 um
     - 2.672 um
   * - size
     - 121.2 x 54.7 um, 6629.6 um\ :sup:`2`
     - 122.2 x 47.5 um, 5804.5 um\ :sup:`2`
   * - largest error of a group's total
     - +0.61 % (T)
     - 0.00 %
   * - largest error of a group's wiring part
     - +10.6 % (T); +6.5 to +7.1 % on U2 to U7 and B8; -4.2 % (B1)
     - 0.00 % on every group

Table 3 gives the extracted wiring capacitance of each bottom-plate net, the
sum of every parasitic capacitor on it.

.. list-table:: Table 3. Bottom-plate wiring of cdac (fF), before and after
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Group
     - BP before
     - BN before
     - N less P before
     - BP after
     - BN after
     - N less P after
   * - U1
     - 32.926
     - 32.584
     - -0.342
     - 32.541
     - 32.541
     - +0.000
   * - U2
     - 32.757
     - 33.107
     - +0.349
     - 32.237
     - 32.237
     - +0.000
   * - U3
     - 31.365
     - 31.786
     - +0.421
     - 30.834
     - 30.834
     - +0.000
   * - U4
     - 30.025
     - 30.491
     - +0.466
     - 29.493
     - 29.493
     - +0.000
   * - U5
     - 28.702
     - 29.197
     - +0.496
     - 28.170
     - 28.170
     - +0.000
   * - U6
     - 27.393
     - 27.904
     - +0.511
     - 26.861
     - 26.861
     - +0.000
   * - U7
     - 26.144
     - 26.667
     - +0.523
     - 25.632
     - 25.632
     - +0.000
   * - B8
     - 21.517
     - 22.613
     - +1.096
     - 22.637
     - 22.637
     - +0.000
   * - B4
     - 19.642
     - 21.166
     - +1.524
     - 20.706
     - 20.706
     - +0.000
   * - B2
     - 17.047
     - 18.587
     - +1.539
     - 16.079
     - 16.079
     - +0.000
   * - B1
     - 9.695
     - 9.595
     - -0.101
     - 6.924
     - 6.924
     - +0.000
   * - T
     - 4.534
     - 5.095
     - +0.561
     - 6.163
     - 6.163
     - +0.000

4. CI time ledger
=================

The time ledger is measured with ``bash .ci/run`` on a clean clone
(``git clone . /tmp/x``), which prints the wall time of each stage. Table 4
gives the times that it printed, and the targets on 2 cores of the plan,
section 7. The 2-core runs were made under
``env HOME= taskset -c 0,1``.

.. list-table:: Table 4. Wall time of each CI stage
   :header-rows: 1
   :widths: 16 7 7 7 7 7 7 7 7 7 7 7

   * - Stage
     - 8 cores, first build of the CDAC
     - 2 cores, with the mismatch tests (commit 25240bb)
     - 2 cores, commit 4f7308d
     - 2 cores, with the primitives (commit 3589505)
     - 2 cores, with the switches (commit cbeb6f2)
     - 2 cores, with the comparator study (commit 5c051a6)
     - 2 cores, with the comparator cell (commit 1ad31d5)
     - 2 cores, with the transfer study (commit 38e4afa)
     - 2 cores, with the SAR logic (commit 1dd41f5)
     - 2 cores, with the top (commit 22b3168)
     - Target, 2 cores
   * - install (venv of requirements.lock)
     - 27 s
     - 25 s
     - 23 s
     - 32 s
     - 24 s
     - 22 s
     - 25 s
     - 23 s
     - 28 s
     - 24 s
     - 4 min with pytest
   * - pytest
     - 1 s (tests of the loop only)
     - 36 s (220 tests, of which the Monte Carlo of ``tests/test_pelgrom.py``
       takes about 18 s)
     - 33 s (320 tests)
     - 59 s (575 tests)
     - 83 s (614 tests; the two proof runs of ``tests/test_overstress.py``
       take about 30 s)
     - 130 s (669 tests; 47 s more than at cbeb6f2, where the comparator's
       55 tests are the change)
     - 157 s (728 tests; 27 s more than at 5c051a6, where the comparator
       cell's 59 tests are the change)
     - 230 s (901 tests)
     - 271 s (1068 tests)
     - 232 s (1150 tests)
     - with install
   * - layouts
     - 2 s
     - 2 s
     - 5 s (the wiring prediction takes about 3 s)
     - 11 s (six cells; each MOS unit is drawn by two Magic runs and each
       ring by one)
     - 30 s (eight cells; the switches' devices, rings and MIM take 20 Magic
       runs)
     - 28 s
     - 34 s (nine cells)
     - 72 s (ten cells and the decks of the transfer study)
     - 155 s (eleven cells; the SAR logic's synthesis and flow are
       most of it)
     - 120 s (twelve cells; the SAR logic's flow reused from
       its committed views)
     - 6 min (every layout and netlist, logic block included)
   * - equivalence (``make equivalence``: the Yosys proof of the SAR logic)
     - not built
     - not built
     - not built
     - not built
     - not built
     - not built
     - not built
     - not built
     - 1 s
     - 1 s
     - not budgeted
   * - rules (``make rules``)
     - not built
     - not built
     - not built
     - 1 s
     - 1 s
     - under 1 s
     - under 1 s
     - 1 s
     - 2 s
     - 1 s
     - not budgeted
   * - weights (``signoff extract``, 2 ngspice runs of 24 and 5 AC analyses, and
       the TOPP to TOPN coupling)
     - 10 s
     - 11 s (the layouts built a second time included)
     - 3 s
     - 2 s
     - 2 s
     - 2 s
     - 2 s
     - 2 s
     - 3 s
     - 2 s
     - not budgeted
   * - overstress (``make overstress``: ``signoff extract`` of two cells and
       four ngspice runs of 313 ns, two at a time)
     - not built
     - not built
     - not built
     - not built
     - 34 s
     - 31 s
     - 31 s
     - 33 s
     - 41 s
     - 31 s
     - not budgeted
   * - wiring (``make wiring``: ``signoff extract`` of the comparator and its
       wiring report)
     - not built
     - not built
     - not built
     - not built
     - not built
     - not built
     - 1 s
     - 3 s
     - 5 s
     - 7 s
     - not budgeted
   * - tables (``make tables``: ``signoff extract`` of two cells and five decks
       at six corners, two at a time)
     - not built
     - not built
     - not built
     - not built
     - not built
     - not built
     - not built
     - 188 s (163 s on commit f8459b0 after the hold and steps decks were
       shortened, alone on the machine)
     - 213 s
     - 161 s
     - 3 min (corner tables)
   * - signoff run
     - 12 s (drc, lvs, pex of 2 cells, rebuilt views, 2 faults)
     - 14 s
     - 16 s
     - 122 s: drc, lvs and pex of 6 cells (12 s), the primitives' testbenches
       (79 s, 480 runs with mismatch and 6 without), 4 faults (42 s)
     - 400 s: drc, lvs and pex of 8 cells, the testbenches (the tracking
       testbench's 6 runs take about 55 s each), 4 faults (105 s)
     - 372 s: drc, lvs and pex of 8 cells, the testbenches, 4 faults (97 s)
     - 1141 s: drc, lvs and pex of 9 cells, the testbenches (542 s, of which
       the comparator's offset testbench is 246 runs), 5 faults (599 s, of
       which narrow_input_device's 240 runs are 525 s)
     - 1289 s: drc, lvs, pex of 10 cells (34 s), the testbenches (522 s),
       5 faults (766 s)
     - 1724 s: drc, lvs, pex of 11 cells (51 s), the testbenches (951
       s, of which the SAR logic's two decks 321 s and 178 s), 5 faults
       (773 s)
     - 1670 s: drc, lvs, pex of 12 cells (64 s), the testbenches (781
       s, of which the SAR logic's two decks 265 s and 128 s), 5 faults
       (888 s)
     - 6 min (drc, lvs, pex of every cell) and 17 min (faults)
   * - adc, comparator and conversion testbenches
     - not built
     - not built
     - not built
     - not built
     - not built
     - not built (the study runs outside CI)
     - comparator in the signoff run; adc and conversion not built
     - comparator in the signoff run; adc and conversion not built
     - SAR logic in the signoff run; adc and conversion not built
     - as at 1dd41f5
     - 18 min
   * - total
     - 52 s
     - 88 s
     - 80 s
     - 227 s
     - 574 s
     - 585 s
     - 1392 s
     - 1841 s
     - 2444 s
     - 2249 s
     - 51 min

The CI run of commit 22b3168 adds the top, sar8: its layout, its drc, lvs
and pex, its top-plate balance report and its picture. It took 2249 s, 37
minutes of the 60, while runs outside CI kept two to four of the other six
cores busy. sar8's layout takes 0.2 s and its share of drc, lvs
and pex about 9 s of one core (datasheet "ADC top (sar8)", section 9). In
this run the logic's two decks took 265 s and 128 s of one core, 6.6
core-minutes, within the 7 that they were given. Install and pytest took 256
s, over the plan's 3 minutes.

The CI run of commit 1dd41f5 adds the SAR logic: its synthesis and flow in
the layouts, the equivalence proof, and its two testbenches and its cell in
the signoff run. It ran on cores 0 and 1 while ``make logic`` kept the other
six cores busy, and took 2444 s, 41 minutes of the 60. The logic's two decks
took 321 s (two sine codes at ff_cold) and 178 s (one withheld decision at
ss_cold) of one core, as the times of the run folders give them: 8.3
core-minutes, over the 7 that the logic's testbenches were given. Install and
pytest took 299 s, over the plan's 3 minutes.

The CI run of commit 38e4afa adds the corner tables (``make tables``), 188
s on 2 cores; alone on the machine under ``taskset -c 0,1`` the stage took
163 s on commit f8459b0, whose hold and steps decks are shorter, within the
plan's 6 core-minutes. That run shared the machine with runs outside CI on
the other six cores for most of its length. Its pytest stage took 230 s,
past the plan's 3 minutes for install and pytest; the stage took 297 s in the
developers' run of commit 00dbae9. The transistor-level transfer (``make
transfer``, 164 runs, about 27 core-minutes) runs outside CI. The whole run
took 1841 s, 31 minutes of the 60.

In the CI run of commit 1ad31d5 the comparator's offset testbench (240 runs
with mismatch) took 262 s of the signoff run on 2 cores, and its timing and
kickback testbenches (6 runs each) 8 s and 11 s, as the times of the run
folders give them.

The comparator study (``make size``, outside CI) measures the cost of its
decks on one core, one run at a time, at ss_cold with mismatch on the
schematic: 0.46 s for one 12-step search with its warm-up decision, 0.68 s
for two, against the plan's 3 s for a comparator sample of two searches.
Its full run took 39.1 minutes on 8 cores. The short study in pytest runs
two trials on two decisions.

The saving of the include form of the models (G3) was measured apart, since
this revision adds 100 tests. The same 275 tests (the suite less
``tests/test_spice.py``, whose tests hold the header itself) took 55.2 s with
the header of the previous revision, which writes ``.lib`` of the combined
models, and 28.2 s with the include form, each run once under
``taskset -c 2,3`` on this revision. ``make mismatch``, which CI does not run,
took 52 s on the same machine before this revision.

5. Primitives and the layout rule
=================================

The MOS primitives (the differential pair, the cascoded mirror and the guard
ring) and the layout rule are described in the datasheet "MOS primitives",
sections 2 to 5. Table 5 names each part of the layout rule, the tests that
hold it and the fault of the specification that plants its failure. The rule
answers the plan's proof "layout rule" (the plan, section 4) and bears on F3:
a primitive without its dummies or guard ring gains a systematic offset that
spends the same budget as mismatch.

.. list-table:: Table 5. The layout rule, its tests and its faults
   :header-rows: 1
   :widths: 22 48 30

   * - Part of the rule
     - Tests (``tests/test_rules.py`` unless named)
     - Fault
   * - row-end dummies of the same length, width and pitch
     - a dummy one grid step shorter, longer or narrower at each end; a
       dummy one grid step farther than the row's pitch; a missing dummy at
       each end; the nearest gate taken in both orders
     - none: the general faults need no entry
   * - declared dummy rows
     - a dummy row missing below only and above only; a gate missing from
       the row; a gate of another length; the nearest row taken in both
       orders
     - no_dummy_row (``make rules`` says "no dummy row")
   * - closed guard ring of the right kind
     - a ring with a 0.1 um gap; a notch that leaves it closed (passes); a p+
       ring around a pfet and an n+ ring around an nfet; a pfet whose ring
       lies in another n-well
     - no_guard_ring (``make rules`` says "no closed guard ring")
   * - contacts along the ring
     - a point 1.05 um from the nearest cut fails and 0.95 um passes; the
       worst point taken in both orders; a ring without cuts
     - none
   * - MIM dummy ring
     - a corner unit and a side unit missing; a unit one grid step small;
       the cdac and cdac4 cells pass
     - none
   * - inputs
     - a missing or garbled GDS, a missing metadata file, metadata without
       the rule's block, a malformed box; each fails naming the file
     - none

Both faults are caught by signoff's faults check in CI: the run of commit
3589505 in Table 4 passed 4 faults of 4.

The work on the primitives found the cases of Table 6.

.. list-table:: Table 6. Cases found while building the primitives
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - P1
     - The PDK's generator puts the gate contacts of neighbouring fingers at
       opposite ends below a gate length of 0.26 um, which the primitives'
       routing does not join. The comparator's latch may want 0.15 um.
     - medium
     - The primitives refuse a length under 0.26 um with a ValueError naming
       it. A unit with contacts at alternate ends is owed where the latch
       needs it.
     - ``tests/test_mos.py`` (0.255 and 0.15 um refused). Owed: comparator
       layout.
   * - P2
     - A pair in one row (ABBA) is not point-symmetric: side A holds the units
       next to the end dummies, and GA carries 2.7 % more capacitance than GB
       in diffpair_p6 (4.222 against 4.109 fF).
     - low
     - None in the primitive: the datasheet prefers an even row count where
       the gate capacitance matters. Every track runs the whole row, which
       keeps the drain nets equal within 0.001 fF.
     - The datasheet "MOS primitives", table 2 (``signoff extract``).
       ``tests/test_mos.py`` holds the two-row pair point-symmetric on every
       drawn layer.
   * - P3
     - The pfet_01v8 cells hold no p+ tap, so their substrate is untied in
       the cell (Magic names it untied_substrate).
     - low
     - None in the primitive: the block that places them ties the substrate.
     - Owed: comparator layout.
   * - P4
     - The units' own implant boxes stand 0.02 um apart, closer than nsdm.1
       and psdm.1 allow (0.38 um); the first build failed DRC on them.
     - medium
     - One implant box is drawn over all the units of a primitive.
     - ``signoff run`` (drc of the four cells).

6. Switches
===========

The sampling switch and the reference switch bank are described in the
datasheet "Sampling and reference switches". The work on them found the
cases of Table 7.

.. list-table:: Table 7. Cases found while building the switches
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - S1
     - With the gate discharged to the bottom plate, the switch latched on in
       hold at VIN = 1.8 V in the first schematic: G held MZQ on, MZQ held Z
       low, Z held MT on, and MT held G at the boot voltage.
     - high
     - MZQ is a long, weak device (0.42/2 um) and Z is raised by two pfets of
       8 um, the second gated by Q, so that Z rises once Q has fallen.
     - The tracking testbench, whose held fundamental must lie within 0.9 to
       1.02 of the ideal one or the run is void
       (``tests/test_tracking.py``), and the overstress proof.
   * - S2
     - The bottom plate of the boot capacitor undershot VSS by 0.2 to 0.5 V
       when CLK rose, since the gate took its charge from the capacitor
       before MQ let go of Q, which put 2.0 to 2.3 V on MZ and MQI.
     - high
     - CKB falls slowly (an inverter with a 0.42/1 um nfet, loaded by a gate
       capacitor) and MQ is 6 um wide, so that Q stays at VSS while G rises.
     - The overstress proof at four corners.
   * - S3
     - In the first layout the tracks of CK and CKB were neighbours: 3.1 fF of
       coupling kicked CKB 0.2 V past the rails at each clock edge, and the
       proof failed on the clock inverter (2.009 V at ss_cold).
     - high
     - The tracks of CK and CKB lie apart; the coupling is 0.4 fF and the
       largest value 1.902 V.
     - The overstress proof on the extracted switch.
   * - S4
     - The switch opens at an instant that depends on the input, 120 ps after
       the edge at VSS and 24 ps at VDD (schematic, tt, 27 C, fit of the held
       error to the input slope).
     - medium
     - None beyond the sizing: a faster discharge of G raised the kick on G
       past the rating. The tracking SNDR stays over the stretch row's 56 dB,
       the lowest being 62.7 dB at the crossing ss_cold_low_rc.
     - The tracking stretch rows and the crossing runs.
   * - S5
     - The reference drivers take 105.0 and 105.9 uW at ss_cold and ss_hot,
       over the plan's allocation of 100 uW.
     - low
     - The testbench measured the wrong activity (J1). The DAC block's steps
       testbench measures a conversion's energy on four codes of the sine,
       the reset in the next sampling phase included: 74.3 to 96.7 uW over
       the six corners (CI run of commit 38e4afa), against the plan's present
       allocation of 80 uW for the CDAC and its drivers. The miss at the
       typical and slow corners (84.5 to 96.7 uW) stands as a listed miss of
       the stretch row. Most of it is the reset of the groups that went down,
       which the scheme needs, and the pull-ups three times wide (T2) add 7
       to 10 %.
     - The stretch row reference_power on the DAC block (DAC datasheet,
       section 8).
   * - S6
     - ngspice stopped with a too small time step at the T group's edge of
       the settling testbench at every corner, with steps of 20 ps at most.
     - low
     - Steps of 10 ps at most; the run takes 12 s.
     - The settling testbench in ``signoff run``.
   * - S7
     - The tracking testbench starts each track phase from the previous
       sample, not from the top-plate level a conversion leaves, and the
       settling testbench covers the step from VSS to VDD only.
     - low
     - The DAC block's steps testbench fires every step in both directions
       of scheme updown, each conversion tracking from the level that the one
       before left. The tracking testbench still tracks from the previous
       sample with the plates held.
     - The steps testbench in ``signoff run`` (DAC datasheet, section 7).
       Owed: held values after real conversions, in the conversion testbench.

7. Comparator study
===================

The comparator study is described in "Comparator study: switching scheme,
sizing, offset prediction and front" (generated by ``make size``) and in the
datasheet "StrongARM comparator". The work on it found the cases of Table 8.
The first two were seen in probe runs of the study's own testbench
(``gimcap.comparator.bench``) on a stand-in sizing and in the first full run
of ``make size``; the probe scripts are not committed.

.. list-table:: Table 8. Cases found in the comparator study
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - C1
     - At some common modes a StrongARM decides small inputs the wrong way
       and large ones the right way. Probe, ss_cold, stand-in sizing (input
       pair 8 fingers of 2/0.5 um, latch devices 2 fingers of 1/0.15 um): at
       1.114 V the decisions at +-0.1 mV and +-3.5 mV went the wrong way and
       those at +-20 mV the right way, and the plain search ended at -8.1 mV,
       a false trip point of a symmetric circuit. With 3 um reset devices at
       1.79 V, +10 mV and -5 mV went the wrong way, and the searches after a
       positive and a negative previous outcome ended at -30.9 and +30.9 mV.
       A binary search alone reports such a point as an offset.
     - high
     - Every trial decides at +-half an LSB and +-20 mV at every decision's
       common mode and both corners, and is infeasible if one goes the wrong
       way; its offset without mismatch must be within 0.5 mV. A search that
       ends at its reach fails instead of giving a figure.
     - The sign and nominal constraints of every trial
       (``tests/test_comparator.py``, the worst corner in either order);
       ``tests/test_comparator_bench.py``, a planted 300 mV offset past the
       reach.
   * - C2
     - Weak latch pfets let both outputs fall, so that CMPP and CMPN both
       rise: in the first full run of ``make size`` the split scheme's chosen
       sizing (latch pfet 0.5/0.75 um) left the losing output near 0.9 V.
       The decision time, taken at the first output through VDD/2, counted
       that as a fast decision, and the ramp check then failed: every decision
       from -0.85 to +0.85 mV around the trip point ended undecided. The
       logic's valid (CMPP xor CMPN) would have shown a glitch.
     - high
     - A decision is timed when the outputs are VDD/2 apart, and every timed
       decision of a trial, +-0.1 mV included, must be one-hot: the losing
       output stays below VDD/2 for the whole evaluation. The study keeps each
       finished step's results on disk, since that run's results were lost
       when the ramp check stopped it. That run had found no feasible trial
       of the second scheme in 100, the next run two: the choice of the
       second scheme over the third rests on few trials.
     - ``tests/test_comparator.py`` (two outputs rising in both orders, timed
       by hand); the ramp check of ``make size``.

8. Comparator cell
==================

The comparator cell is described in the datasheet "StrongARM comparator",
sections 4 to 6. The work on its layout and testbenches found the cases of
Table 9. The floorplan probes were run on the extracted netlist with the
study's testbench (``gimcap.comparator.bench``) and ``signoff sim``; the
probe scripts are not committed.

.. list-table:: Table 9. Cases found while building the comparator cell
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - C3
     - The study's schematic carries no junction or wiring capacitance. The
       first layout (one channel, the input pair between the latch halves)
       put 20 fF of wiring on P and Q and 21 fF on each output. Extracted, a
       decision at 0.1 mV at decision 8's common mode took 2.3 ns at ss_cold
       against 1.0 ns on the regrouped schematic, and a decision at decision
       2's common mode cost 966 fJ against 638 fJ. With the study's 1.5 ns
       of CLK high the offset testbench found no decision at +-0.1 mV at
       most corners. The second floorplan (three rows) took 1.9 ns, and with
       the tail split into two halves of the study's total width 2.3 ns,
       which left a sample undecided after 2.45 ns.
     - high
     - Three rows and two channels, the latch devices beside the axis: the
       outputs carry 16.2 fF. The tail is twice the study's width, in two
       halves (1.55 ns at ss_cold, 4 % more energy). The comparator's
       testbenches decide for 2.0 ns. The energy stays about 60 % above the study's
       (972 to 1088 fJ), which puts the comparator past the plan's 100 uW
       share if every decision costs the most; the sizing is not optimised
       again on the extracted cell.
     - The stretch rows comparator_decision_time and comparator_energy of
       every ``signoff run``; the offset testbench fails a run whose timed
       decision does not decide one-hot (``tests/test_comparator_testbench.py``).
   * - C4
     - A via2 at the northern end of each trunk of the input pair landed on
       the gate track of the pair's top row, which crosses the trunks in
       metal 2: LVS found INP joined to P and INN to Q.
     - high
     - The trunks run on in metal 3 past the pair's ring, and the via2 to the
       straps lies outside the pair.
     - LVS in every ``signoff run``.
   * - C5
     - A mirror-symmetric layout still offset by -0.81 mV (tt_cold, no
       mismatch): the single tail device on the axis and a crossing of the
       outputs that took OUTN over a metal 4 bridge and OUTP down a metal 3
       jog left CLK coupled 1.336 fF to OUTN and 1.509 fF to OUTP.
     - medium
     - The tail is split into a half on each side (-0.41 mV), and the
       outputs cross through mirror-image bridges, OUTN in metal 4 over OUTP
       in metal 2 (-0.06 mV, the search's resolution). The split tail alone
       slowed the schematic's decision at 0.1 mV from 0.825 to 0.915 ns at
       tt_cold before the tail was doubled (C3).
     - ``tests/test_comparator_layout.py`` holds every gate equal to a mirror
       image; the wiring report (a rebuilt view) gives each node pair; the
       runs without mismatch print the offset at every corner.
   * - C6
     - The study's six 4.0 um fingers of the input pair cannot form a
       common-centroid pair of two-finger units (three units a side have no
       point-symmetric placement), and five latch pfet fingers take no end
       dummy pair at a 0.15 um gate.
     - low
     - The layout regroups the fingers, keeping total width and length:
       eight 3.0 um fingers and four 1.25 um fingers. In a 40-sample Monte
       Carlo of the schematic (seeds 1000 to 1039, decision 2) the regrouped
       sizing gave a sigma of 1.03 mV at ss_cold and 1.46 mV at ff_hot,
       against 1.64 and 2.21 mV for the study's fingers; the cause was not
       studied.
     - ``tests/test_comparator_layout.py`` (totals and lengths kept, the
       even counts); the offset rows of every ``signoff run``.
   * - C7
     - The kickback, the largest change of TOPP - TOPN over a decision, its
       reset and the next CLK rise, is 0.43 to 0.66 LSB, past the
       specification's stretch row of 0.25 LSB.
     - medium
     - None in this cell. The change has the sign of the input at every
       decision, so it does not turn the decision being made, and at most
       0.004 LSB is left when the next decision starts. A neutralised input
       pair or a smaller pair would lower it.
     - The stretch row kickback of every ``signoff run`` (kickback.txt in
       each run folder gives the change at the decision and the residual).
   * - C8
     - The study's testbench takes an LSB as VDD/256 (7.03 mV), half the
       specification's differential LSB of VDD/128, so its "half an LSB"
       decisions are at a quarter LSB (3.5 mV).
     - low
     - None. The study uses those decisions only as sign and timing checks,
       where a smaller input is the harder case; the comparator cell's own
       testbenches take the LSB as VDD/128.
     - The kickback testbench's LSB (``tests/test_comparator_testbench.py``).
   * - C9
     - The capacitance corner leaves every figure of the comparator alone
       unchanged: the ss_cold crossing with low capacitance equals ss_cold,
       since Magic's wiring capacitance carries no corner.
     - low
     - None in the cell. The crossings run the kickback testbench as well,
       where the cdac's capacitors follow the corner (0.591 LSB at the
       crossing against 0.429 LSB at ss_cold).
     - The crossings of the datasheet, section 6.
   * - C10
     - The first offset testbench (12-decision searches and four timed
       decisions in every sample) cost 2.9 to 3.0 s of ngspice and 0.2 s of
       script a sample at ss_cold, past the bound of 3 s (H3). Its faults
       check took 1975 s in the work tree, where the build folder (12 GB)
       was past signoff's 3 GB copy limit and the clean copy's drc, lvs and
       whole specification were run again on one core (``--items=`` with no
       item).
     - medium
     - The sampled offset testbench searches in 10 decisions (0.25 mV
       resolution) and times none; a timing testbench without mismatch
       gives the decision time and energy. A sample costs 2.35 s of ngspice.
       Two faster forms were measured and not taken: a 100 ps time step
       moved one sample's offset by 0.63 mV, and searches with no decision
       at the previous common mode moved a sample's offset at ss_cold by
       0.25 mV. A reset of 0.7 ns moved offsets at ss_cold by up to 0.75
       mV, while 1.0, 1.5, 2.0 and 3.0 ns agreed within 0.08 mV, so the
       reset stays 1.0 ns.
     - The CI time ledger (Table 4): in a clean clone the faults check took
       599 s and ran no clean copy again (CI run of commit 1ad31d5).

9. Static transfer
==================

The transfer study ran the extracted DAC block and comparator together under
a stand-in SAR controller and found the transition levels at transistor
level (datasheet "Static transfer of the DAC block and comparator"). Table 10
gives the cases it found.

.. list-table:: Table 10. Cases found in the transfer study
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - T1
     - In reset the comparator's tail floated and charged towards the higher
       input, so each decision's step depended on the input and on the
       decisions before: decision 2's step varied by -3.2 to +7.7 mV at
       ss_cold and -4.2 to +12.5 mV at ff_hot (sweeps of 31 DC inputs,
       outside the project on commit 00dbae9).
     - high
     - Two tail precharge pfets hold TAIL at VDD in reset. With a precharge
       added by hand to the extracted netlist, decision 2's step varied by
       0.5 mV. The cost is about 10 % more offset sigma, 0.1 to 0.2 ns more a
       decision and about 20 % more energy a decision (comparator datasheet,
       section 9).
     - ``tests/test_comparator_layout.py`` (the devices, their nets and their
       mirror image); the comparator's rows in ``signoff run``;
       ``make transfer``.
   * - T2
     - A group held at VDD went through a pfet as wide as the nfet that held
       a group at VSS. The comparator's common-mode kick then became a
       difference during its integration once one side's 64 Cu were at VDD:
       decision 2 tripped with the plates about 8 mV apart at ss_cold. The
       same weak pull-ups left the plates moving 0.7 to 1.7 mV after decision
       1's instant.
     - high
     - Every pull-up of the banks is three times the width of the rule. Decision
       2 now trips 0.97 mV (ss_cold) and 0.28 mV (ff_hot) before the plates
       cross, and the plates move 0.06 to 0.10 mV after decision 1. At
       twice the width it was 2.6 and 1.3 mV. The steps settle faster and the
       reference energy rose (DAC block datasheet, sections 7 and 8).
     - ``tests/test_switches.py`` (the widths); ``make transfer``; the hold
       part of every corner table.
   * - T3
     - With the tail precharge, the slowest decision of the comparator at
       0.1 mV at ss_cold (1.710 ns over 40 mismatch samples, a run outside
       CI) came within 40 ps of the offset testbench's accumulator window at
       1.75 ns, where an unfinished decision would misread a search step.
     - medium
     - The testbenches decide for 2.25 ns and the window opens 2.0 ns after
       CLK rises. A sample costs about 8 % more.
     - The comparator's rows in ``signoff run`` and their time in Table 4.
   * - T4
     - The open sampling switches pass 0.45 % (ss_cold) to 0.63 % (ff_hot)
       of their input's movement to the top plates. A near-Nyquist sine moves
       the input by up to about 0.8 V a side during a conversion, up to 5 mV
       on a plate at the late decisions.
     - medium
     - None in the blocks. The hold part of each corner table measures it,
       and the loop adds it at each decision's instant when it converts the
       sine.
     - ``tests/test_loop.py`` (the feedthrough moves only the samples whose
       input moves). Owed: the loop's sine against a transistor-level
       conversion of the sine (conversion testbench).
   * - T5
     - What remains of the kick's imbalance (T2) makes decision 2 trip 0.97
       mV before the plates cross at ss_cold, which the loop does not model.
     - low
     - None. It gives the largest disagreements, up to 0.074 LSB against
       the bar of 0.1 LSB. The mean difference of the plates over the 0.5 ns
       after CKC rises followed the threshold within 0.35 mV in three runs, a
       way to model it if a later change needs it.
     - ``make transfer``.
   * - T6
     - The wider pull-ups cost power. The reference power now misses the 80
       uW stretch row at tt_cold and tt_hot too (84.5 and 85.3 uW), not only
       at the slow corners, and the block's power with every pin low misses
       the switches' 50 uW stretch row at ff_hot (53.2 uW, from 40.4 uW),
       which is the banks' static current at 125 C (CI run of commit
       38e4afa).
     - low
     - None. Both are stretch rows. The conversion testbench will give the
       converter's power.
     - The stretch rows reference_power and sampling_power of every
       ``signoff run``.

10. SAR logic
=============

Building the SAR logic block found the cases of Table 11. The datasheet "SAR
logic (sarlogic)" gives the runs.

.. list-table:: Table 11. Cases found in building the SAR logic
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - N1
     - The model bin of dlygate4sd3_1's 0.42 x 0.5 um pfet_01v8_hvt fails
       BSIM's parameter check at ss, -40 C. With the check off, as every run
       has it, the cell gave 0.26 ns at ss_cold against 0.41 ns at tt_cold,
       so a delay chain of it would be shortest at the slow corner.
     - high
     - The chains use clkdlybuf4s50_1 (0.47 ns at ss_cold, 0.35 ns at
       ff_cold, one cell with 5 fF, a deck outside the project).
     - The kept-instance list of ``tests/test_logicflow.py`` (the masters of
       the chains).
   * - N2
     - With the end of a decision taken from the outputs of the
       mutual-exclusion element, both requests falling together can pass the
       grant over, so the end glitches low and high and the next stage is
       armed and decided at once.
     - high
     - The end is the OR of the two requests; the element only chooses
       whether the bit is clocked.
     - Runs outside the project on a Yosys netlist of an earlier form of the
       RTL with this end: at ss_cold answers 2.95 to 3.15 ns after CKC rose
       against a limit of about 3.2 ns, and 0.1 and 0.25 ns after the limit,
       and at ff_cold 2.2 ns after CKC rose; eight CKC rises each. The late
       answers of ``make logic`` on the final block, 0.1 ns after the limit
       at every decision and corner (SAR logic datasheet, Table 14).
   * - N3
     - The combinational equivalence proof with cut registers passed a
       register moved to the next decision's clock gate and one half of the
       mutual-exclusion element fed back onto itself.
     - high
     - Each register is compared by its clock, data and reset nets, and each
       kit cell of the RTL by its master and pin nets.
     - ``tests/test_equivalence.py`` (both changes and three more fail, a
       planted gate change fails the proof itself).
   * - N4
     - After extraction the first sized block took about 5.3 ns a decision at
       ss_cold (1.5 times the schematic), and a conversion with one decision
       forced did not end within the 39 ns CLK low time.
     - high
     - Stronger drivers on the nets every stage shares, a denser die, a
       five-cell limit and the settling wait from the end: 37.66 ns under
       the stand-in comparator, which is not enough in sar8 (P5).
     - Row done_with_limit in ``signoff run``.
   * - N5
     - The logic draws 349 uW at ff_cold after extraction, 2.3 times its 150
       uW share: the delay chains cost about 165 fJ for each ns they time,
       the nets shared by the eight stages charge every stage at every
       decision, and the extraction adds three quarters to the schematic's
       figure. The same deck on the final netlist with no wiring draws 190.3
       uW, so the share is out of reach for this design.
     - high
     - None. Three sizings were recorded (schematic 198, 182 and 178 uW;
       extracted 412, 329 and 349 uW). The row is printed as a stretch row,
       gimcap:cell:sar_logic stays on the open list, and the allocation
       needs a decision in the plan. Candidates not built, each narrowing
       the gap only: one AND of the grant and CMPP for the bit gates (at
       most 19.3 uW), the comparator's clock buffer in the comparator cell
       (about 16 uW), shorter timed intervals.
     - Stretch row logic_power in ``signoff run``; the wiring study of the
       SAR logic datasheet, section 5 (outside the project).
   * - N6
     - A period of the extracted logic costs about 2 to 2.5 minutes of one
       core, four times the plan's figure, so the planned CI set would take 11
       core-minutes of the 7.
     - medium
     - CI runs one withheld decision at ss_cold and two sine codes at
       ff_cold; ``make logic`` runs the rest.
     - Table 4.
   * - N7
     - signoff extracts the wiring capacitance once, so the crossings' high
       and low R and C leave the extracted logic unchanged.
     - medium
     - None in the project: the item stays open with a reason that starts
       with "tool:". The device crossings were run.
     - signoff/pending.
   * - N8
     - While the last decision's flag is on its way its stage still looks
       open; at ss_cold the settling wait passes 0.19 ns after that window
       closes.
     - low
     - None. A CKC rise inside the window finds the decision's bit gate
       closed and at most wastes a cycle; the arm path, not the wait, sets
       CKC's rise there.
     - The probed run of the SAR logic datasheet, Table 4.
   * - N9
     - The flow is part of ``make layout``, which each fault's build and the
       layout rule's faults run again.
     - low
     - The generator keeps a digest of the flow's inputs beside its views and
       reuses them when a build's inputs are the same.
     - ``tests/test_logicflow.py`` (reuse, a changed input, a missing view).
   * - N10
     - ``make logic`` and ``make logic-crossings`` stopped before their first
       run: the functions that make each deck's record were lambdas, which
       the pool can't send to a worker process. No test ran a campaign.
     - medium
     - Each record is made before the pool starts and sent as a list; the
       two 64-code decks, the longest runs, start first.
     - ``tests/test_logicbench.py`` (campaigns of both sets on two workers
       with a fixed deck run, a figure past its bound, a missing netlist,
       the order of the full set).
   * - N11
     - Sample 26 of the 64-code sine lies 2 uV under the transition into
       code 29. The stand-in CDAC reads its pins a few uV off the rails, so
       the conversion gave 29 against 28 at ff_cold with CLK high 9 and 11
       ns (``make logic``). The same sample alone gave 29 again and, moved
       0.1 mV down, 28.
     - medium
     - A sine sample within 0.1 mV of a transition is moved 0.1 mV from it
       on its own side (samples 26 and 58 of 64). The CI's two codes and
       four codes are not moved. The 64-code decks were not run again.
     - ``tests/test_logicbench.py`` (a sample 0.0999 and 0.1001 mV from a
       transition on both sides, and every sample of the 64 codes).
   * - N12
     - ngspice's dynamic gmin stepping failed at tt_hot before true gmin
       stepping found the operating point, and the run's warning voided
       every tt_hot run of ``make logic``.
     - medium
     - A failed dynamic gmin step no longer voids a run when a later line
       says that true gmin or source stepping completed. Any other warning
       still does. The four tt_hot runs were made again.
     - ``tests/test_spice.py`` (both completions, a later failure, no
       later line, a completion before the failure).

11. ADC top
===========

Laying out sar8 found cases P1 to P4 of Table 12, and a run of the whole
extracted sar8 outside the project found case P5. The datasheet "ADC top
(sar8)" gives the runs of the layout.

.. list-table:: Table 12. Cases of the ADC top
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - P1
     - With CKC, CMPP and CMPN 1.0 um apart around the DAC block, the
       extraction gave 20.77 fF between CMPP and CMPN and 14.37 fF between
       CKC and CMPP, up to 43 % of a net's total. The comparator's outputs
       are held only by its small output inverters.
     - high
     - The three wires run 4.0 um apart: 6.67 and 4.84 fF.
     - The sign-off run of sar8 and the datasheet's Table 6. Owed: the
       conversion testbench, which runs the coupled wires.
   * - P2
     - Bottom-plate nets labelled BP_g and BN_g came out of the extraction
       under two kinds of name, by label for the groups that share a drive
       and by schematic path for the others, so a testbench could not reach
       all 24 alike.
     - medium
     - The labels carry the flattened schematic's names (XDAC_BP_g); all 24
       come out as xdac_bp_g and xdac_bn_g.
     - ``tests/test_top.py`` (each probed net labelled once).
   * - P3
     - The layout rule judged the logic block's standard-cell gates, which
       have no dummies or guard rings, and failed sar8.
     - medium
     - The logic block's metadata gives its box, and the rule leaves out
       the gates inside it (1509 on sar8).
     - ``tests/test_rules.py`` (the box's gates left out, a gate outside
       it still judged).
   * - P4
     - The step wires run 0.56 um apart in the channel under the DAC block
       and couple up to 4.26 fF to a neighbour.
     - low
     - None. A step wire is driven by the logic's output gate while its
       neighbour moves.
     - The datasheet's section 7.
   * - P5
     - A run of the extracted sar8 outside the project gave no code at
       ss_cold and ss_hot, eight decisions unfinished when CLK rose, and over
       500 uW at every corner run.
     - high
     - None; both rows open.
     - Owed: conversion testbench.
