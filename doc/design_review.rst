==============================
poise-jitter design review
==============================

1 Scope
=======

The plan of the jitter injector was reviewed against its specification before any
circuit was designed, by reading and arithmetic with integer runs of the modulator,
and a second review of the plan followed. Both are summarised here with the fix taken
for each case and the test or run that covers it. A case whose part is not built yet
says so, and its part is listed in ``signoff/pending``.

2 Findings of the first review
==============================

The findings of the first review are listed in the table below, most serious first.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The undithered first-order modulator locks to a tone at exactly 1/64 of the
       output rate, so its whole quantization error lands on the harmonics
       (-27 to -41 dBc over start states).
     - blocks harmonic
     - LFSR dither of ±63 codes (odd values, zero mean) in pj_mod, bit-exact in the
       integer model ``model/pj_mod_model.sv``. Record of 262144 periods (finding 12),
       largest line within two bins of each harmonic.
     - The rtl bench compares pj_mod's bits with the integer model's in every slot of
       every case, and the model bench's harmonic and harmonic_stretch rows run the tone
       through pj_mod and the real-number model at every corner (section 9).
   * - 2
     - Adding JW and subtracting 512 after a one gives a density of JW/512, so
       negative words wrap and the transfer is not monotonic in JW.
     - blocks function_typical, harmonic
     - acc ← acc + u + 512 − 1024·y with y = (acc ≥ 0). The accumulator stays within
       -1024 to +1023, so pj_mod holds it in 11 bits with the decision in the top bit.
     - The rtl bench: ones density from the first period after reset at 20 words from
       -512 to +511, within a quarter of a code, and bit for bit against the integer
       model.
   * - 3
     - A charge error fixed per run of ones follows the number of runs, which shows
       as second harmonic (0.3 fC gives -31 dBc).
     - blocks harmonic
     - Both switches of pj_steer stay saturated, so the common node does not move.
       Budget of 0.05 fC per run at every corner.
     - The steered-cell block run of the first cut (section 4) and the transfer
       bench, which prints each pattern's delay. The model's per-run charge is not
       built yet.
   * - 4
     - RAMP rests at I_DC·R_on during reset and takes the switch's charge at release,
       while the model started the ramp at 0 V.
     - blocks model_agreement
     - The reset settles within 0.1 mV of its floor. The model will take the start
       voltage and release time from a ramp run.
     - The transfer bench steps through all 16 patterns after different
       predecessors. model_agreement is not built yet.
   * - 5
     - JW acts one period after it is sampled and the latch powers up set, so a
       bench could pair each word with the wrong edge.
     - blocks span, monotonic, function_typical_edges, mismatch_edges
     - Benches count edges only after the first CLR and pair word k with the edge of
       period k + 1. In pattern mode the STEER level of each slot must equal the
       word, or the measurement fails.
     - ``tests/test_transfer.py`` and ``tests/test_sine_mc.py``: a record shifted by
       one period fails. transfer, sine and mc rows.
   * - 6
     - The comparator's input pair, the drains and the wiring put 0.11 to 0.125 pF on
       RAMP against 0.05 pF planned.
     - blocks edge_margin at the slow corners
     - RAMP totals 1.00 pF at typical, so the MIM is about 0.88 pF. At most 1.10 pF
       at the wcs corners. Input pair L of at least 1 µm.
     - edge_margin at ss_cold and ss_hot, transfer bench.
   * - 7
     - The jitter budget closed only at typical. At ss_hot kT/C, I_DC and the
       comparator grow to 15.5 ps.
     - blocks jitter at ss_hot
     - Mirror units of at least 2 µm², diode of at least 20 µm², more comparator
       tail current. Comparator noise over 1/(2·t_d) with t_d from a transient.
     - Noise bench at all four corners, printing each term.
   * - 8
     - A weak-inversion comparator takes 2 to 3 ns at ss_cold, so the reset gets too
       little time and each period remembers the previous count.
     - blocks monotonic at ss_cold
     - Comparator, inverter and latch together at most 1.0 ns at ss_cold, so the
       reset gets at least 2.7 ns.
     - Transfer bench at ss_cold, which prints ``comp_delay_ns``. The 1.0 ns is not
       met (1.93 ns at ss_cold, listed in ``signoff/pending``), but the reset still gets
       at least 2.3 ns, and monotonic and edge_margin are met at every corner.
   * - 9
     - A capacitance limit of 1.14 pF left 2.59 ns of margin with I_DC 3% low.
     - minor
     - Limit of 1.10 pF at the wcs corners.
     - As finding 6.
   * - 10
     - The comparator's headroom used the long-channel threshold for a 0.5 µm
       device and showed no margin.
     - minor
     - Input pair L of at least 1 µm. This fix was later given up: the pair is
       64u/0.25u, because no pair of 1 µm length met the jitter row (section 5).
     - Rows comp_tail_headroom and comp_pair_headroom of the headroom bench at all four
       corners: the tail keeps 90 mV beyond its saturation voltage at ss_cold with both
       inputs at VREF, the RAMP-side input device 257 mV or more.

3 Cases of the second review
============================

The second review found the cases in the table below. Each was run on the shortest
block simulation that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No
     - Case
     - Outcome
     - Fix, and the test or run that covers it
   * - 1
     - The comparator's tail, biased from VBP with a V_ov near 0.2 V, falls into
       triode at ss_cold, and a pair small enough for the RAMP budget needs about
       0.6 V of V_SG.
     - Held for the plan. Fixed in the design: the tail is biased from its own
       weak-inversion diode, and the pair (16 µm × 1 µm) adds about 22 to 36 fF to
       RAMP.
     - Rows comp_tail_headroom and comp_pair_headroom of the headroom bench, at all
       four corners: the tail keeps 90 mV beyond its saturation voltage at ss_cold and
       138 mV at ss_hot, the RAMP-side input device at least 257 mV.
   * - 2
     - R_on was limited at ss_cold, but an NMOS switch is more resistive hot. With
       I_DC 3% low the reset gets 2.2 ns, so RAMP at release would depend on the
       previous count by about 65 ps, which a single model start voltage hides.
     - Held for the plan. The reset switch (16 µm × 0.13 µm) is sized at ss_hot:
       59 Ω, a time constant of about 65 ps. The model is not built yet.
     - Row reset_on_resistance (at most 300 Ω, all four corners). The transfer bench
       steps through every pattern after predecessors of different count. Patterns of
       equal count differ by up to 14 ps at tt, mostly with the slot of their ones
       (finding B2) rather than with their predecessor. The model's start voltage, which must
       follow the previous edge, is listed with the model in ``signoff/pending``.
   * - 3
     - The routed logic's STEER rise and fall delays differ, which adds a charge
       error per run of ones that no row limits.
     - not built yet
     - The flow bench reports STEER's rise-to-fall delay difference of the routed
       modulator at the slow and fast corners, own row steer_skew at most 15 ps (the
       0.015 fC budget at the 1 µA unit), and the model bench adds the larger of the
       two, times the unit current, to its charge per run of ones (section 9).

4 Findings of this build
========================

The cases in the table below were found while building the first cut.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No
     - Case
     - Fix, and the test that covers it
   * - B1
     - The dither was added before the clamp, so near either end of the word range the
       clamp cut one side of it: JW = -512 gave 0.06 ones per period instead of none.
     - Near either end the dither is shifted right until it fits, and is zero at the
       ends. ``make rtl-test`` holds JW = -512 to exactly no ones.
   * - B2
     - The steps of the transfer are not equal. At tt, with the present cells, they fall
       from about 110 ps (no ones to one) to 70 ps (three ones to four), and a single
       one is worth 104 ps in slot 0 but 117 ps in slot 3. Patterns of equal count differ
       by up to 14 ps, and the count-1 patterns whose predecessors have equal counts still
       follow the slot of their one, so most of it is not memory of the previous period.
       A likely cause is the steered cell's kick on VBP, which the I_DC leg
       shares and whose 4.5 pF filter holds a disturbance for tens of nanoseconds, so an
       early one is integrated longer. This is not yet shown.
     - Monotonic is met at every corner (least step 62 ps at ss_cold). The error falls
       on the harmonics, so the model must carry it and the harmonic row will judge it.
       Listed with the model in ``signoff/pending``.
   * - B3
     - A mismatch sample at ss_cold whose crossing comes about 18.2 ns into the
       period loses its next edge: the comparator needs 2.1 ns to recover after the
       reset, so the latch sets again when CLR falls.
     - The comparator now has diode loads on both halves of its pair and recovers in
       0.7 to 1.1 ns, and no sample loses an edge at ss_cold or ss_hot (row
       mismatch_edges). The measurement counts a stray edge as missing, which
       ``tests/test_sine_mc.py`` covers.

5 Review of the changes
=======================

The comparator's new first stage, the mirror's source resistors and the 0.88 pF MIM
changed the plan's headroom and noise tables, so the as-built schematics were reviewed
again, apart from their design, by arithmetic and short block runs. The findings are
listed in the table below with what was done about each.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 48

   * - No
     - Failing case
     - Severity
     - Fix, and the test or run that covers it
   * - C1
     - The comparator's white input noise is 31 nV/√Hz at ss_hot. The pair makes only
       13.8 nV/√Hz of it, because the NMOS diode loads have more gm than the pair and the
       3x copies add their own. Over 1/(2·t_d) this alone gives 23 to 27 ps.
     - blocks jitter
     - Fixed by attempt 3 on the jitter row (``doc/failures.md``): a 64u/0.25u pair at
       64 µA, copies of 1.5x and 40 fF on ``amp``. The noise bench gave 8.7 to 12.8 ps
       at the four corners, and 9.0 to 13.7 ps once its delay ended at the comparator's
       output (finding D1).
   * - C2
     - The comparator trips 17 to 29 mV below VREF, so the noise bench, which biased its
       input at VREF, took the noise away from the real trip point.
     - minor
     - The noise bench sweeps the input, finds where SET crosses half the supply
       (``trip_volts``) and takes the noise there. The comparator term moved by less
       than 0.1 ps. The delay t_d is still taken from the VREF crossing, which is shorter
       than from the trip and so gives the wider band.
   * - C3
     - IREF sits between 0.16 V (ss_cold) and 0.64 V (ff_hot), which a real current sink
       must accept. Every bench feeds IREF from an ideal sink.
     - minor
     - The compliance is stated in the README. A run with a transistor sink is listed in
       ``signoff/pending``.
   * - C4
     - At the trip the tail keeps 25 to 29 mV beyond its saturation voltage at the slow
       corners, which reaches zero for VREF near 0.43 V.
     - minor
     - VREF of at most 0.42 V is stated in the README. The headroom rows bias the
       comparator at VREF, a stricter point than the trip.
   * - C5
     - VBP carries about 4.8 pF behind a degenerated diode, a time constant of about
       65 ns, so from power-up I_DC is right only after about 0.5 µs. The benches start
       from an operating point, and a silent transient fallback would leave the bias
       unsettled.
     - minor
     - Every measurement fails a run whose operating point needed the transient
       fallback (``pjmeas/bench.py``, with tests). A power-up run is listed in
       ``signoff/pending``.

The review found the headroom of every current-source stack, the charging current,
the current noise term, the reset switch and the timing sound at the corners.

6 Review of the last comparator change
======================================

The comparator was changed again after that review, to a 64u/0.25u pair at 64 µA with
copies of 1.5x and 40 fF on its decision node, and the change was reviewed in the same
way. The findings are listed in the table below with what was done about each.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 48

   * - No
     - Failing case
     - Severity
     - Fix, and the test or run that covers it
   * - D1
     - The noise bench took t_d from the VREF crossing to the latch output. The latch and
       inverter add no input noise, and `amp` starts to integrate before the crossing, so
       the band was too narrow and the 40 fF credited for more than it does. Other
       estimates at ss_hot gave a total of 13.5 to 14.4 ps against the bench's 12.8 ps.
     - serious
     - t_d now ends at the comparator's own output (SET), which gives the wider band: the
       total is 13.7 ps at ss_hot (9.0 to 13.7 ps over the corners). The direct estimate
       at `amp` is not built, and the small margin is listed in ``signoff/pending``.
   * - D2
     - In the transient the comparator decides with RAMP about 31 mV above VREF, where the
       pair is unbalanced and the tail and its bias chain add noise (about 12% more noise
       power at ss_hot, a total of 14.6 to 15.6 ps by the reviewer's two methods).
     - serious with D1
     - Not fixed. The noise bench takes the noise at the static trip. Listed in
       ``signoff/pending``.
   * - D3
     - The plan's reset time of at least 2.7 ns is not kept (2.19 ns at ss_hot from latch
       set to release), and no row guarded it. RAMP still settles to 0.1 mV in 0.55 ns.
     - minor
     - Own row reset_time on the transfer bench: at least 1.0 ns, 15 time constants of
       the reset switch on RAMP at its worst corner.
   * - D4
     - The pair breaks the plan's L of at least 1 µm, and the plan's headroom, power and
       noise tables no longer describe the comparator. Its tail still keeps 71 mV beyond
       saturation at ss_cold with RAMP at 0.45 V.
     - minor
     - The headroom rows hold the tail and pair at every corner. The plan's tables are
       listed in ``signoff/pending``.

The review found the headroom at ss_cold, ss_hot, fs_cold and sf_cold, the offset
under mismatch (2.25 mV sigma at ss_hot), the recovery after the reset, the tail
bias's power-up and the RAMP capacitance sound.

7 Repairs after the review of the first circuit
===============================================

The first circuit was reviewed again after it landed (findings 11 to 18 of the plan's
review). The cases in the table below were repaired, and the drawn ramp, steered cell and
comparator are simulated from their extracted netlists in every whole-circuit bench. The
figures come from one ``signoff run`` of every configuration unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 56

   * - No
     - Failing case
     - Severity
     - Fix, and the test or run that covers it
   * - R1
     - The transfer, sine and mc benches measured after 3, 1 and 1 periods while the
       bias settles over about 6 periods, so the transfer table bent (steps of 110 to
       77 ps at tt) and the mc span carried a start-up transient (findings 11, 15).
     - serious
     - Every bench settles for 40 periods on pattern 0101, the mean count of the tone,
       and fails when its last two settling periods differ by more than 0.05 ps
       (``settling_step_ps``: -0.009 to -0.026 ps over the corners in the transfer bench, judged on RAMP's crossing of VREF). Transfer measures each pattern on the second
       of two equal periods and prints the memory apart. ``tests/test_transfer.py``
       holds an unsettled record, a memory in the first period of each pair and a
       memory after 1111 to known answers.
   * - R2
     - The count law's bow and the one-period memory had no row, and the steered
       cell's charge per run was shown at one corner only (findings 14, 16).
     - serious
     - Own rows count_law_bow (at most 3 ps, with the charge per run at its 0.015 fC
       budget the second harmonic stays below -40 dBc) and memory (at most 2 ps) on the
       transfer bench at every corner: 0.19 to 1.42 ps and 0.03 to 5.24 ps in that run, the memory missed at ss_hot. Its cause and repair are case G5 of section 9. The drawn steered cell's
       configuration holds its charge per run at four corners and three RAMP levels
       (row steer_run_charge, 0.0101 to 0.0159 fC, open at tt and ss_hot).
   * - R3
     - The jitter row took the comparator at its static trip, while it decides with
       RAMP about 31 mV above VREF (finding 13, D1 and D2).
     - serious
     - The noise bench adds the window estimate: the decision node is held at its
       transient voltage at 8 input levels from the static trip to the inverter's
       trip, each level's noise current is integrated as charge through the window,
       and the charge is divided by the node's capacitance times its slew at the
       inverter's trip. The row prints the larger of the two totals on the extracted
       comparator: 11.8 ps (tt) to 15.8 ps (ss_hot) in that run. Attempts 4 to 9 in ``doc/failures.md``
       show the trade: a decision long enough to meet the row leaves the reset too
       short at ss_cold. With the comparator of case G5 (attempt 12) the row is met.
   * - R4
     - The reset rows could both pass with RAMP not reset (finding 18).
     - minor
     - Own row reset_residual on the transfer bench at every corner: RAMP against a
       second ramp block held in reset with its own I_DC, 0.1 ns before CLR rises,
       at most 100 µV (2.0 to 56.2 µV over the corners). reset_time and reset_on_resistance are kept.
   * - R5
     - No run started from zero supply or drew IREF through a transistor (C3, C5).
     - minor
     - ``make powerup`` ramps both supplies from zero in 100 ns with IREF drawn by an
       NMOS mirror and records the time to a delay within 1 ps of its settled value
       in ``doc/powerup.md``: 1.10 to 1.36 µs at tt, ss_hot and ff_hot with the comparator of case G5. At ss_cold only every second period gives its edge, which is open.
   * - R6
     - No block had been run at the crossings of the ranges.
     - minor
     - ``make crossings`` runs each drawn block's own bench, the headroom bench and the
       transfer bench at six crossings (slow and cold at 1.32 V, fast and hot at 1.08 V,
       and slow or fast transistors against the other side's passives) and records
       every row, misses too, in ``doc/crossings.md``: every row is met except the steered cell's charge per run at three crossings (0.0152 to 0.0235 fC), which is open.
   * - R7
     - The kit's traps for Magic (finding 17): rppd without EXTBlock, bar contacts,
       folded resistors whose length the schematic must copy, a guarded MIM.
     - blocks layout
     - ``layout/extblock.py`` adds EXTBlock to every GDS, the scripts use ``bar 0``,
       draw the generator's length that extracts as the schematic's and leave the MIMs
       unguarded. Each drawn block passes DRC and LVS in its own configuration of kind
       analog, with one row on that block alone (ramp_capacitance, steer_run_charge,
       comp_delay). RAMP totals 1.074 pF at ss_hot at the wcs corners (row
       ramp_total_capacitance, at most 1.10 pF). The planted layout fault (a missing
       gate via in ``layout/pj_ramp.tcl``) is caught by LVS.

Findings 12, 14 and 16 also bind the real-number model and its harmonic rows, which are
covered in section 9.

8 Review of the repairs
=======================

The repairs were reviewed by reading, arithmetic and short runs in a copy of the project,
apart from their design, while the comparator's decision node was being raised to 78 fF.
The findings are listed in the table below with what was done about each.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 48

   * - No
     - Failing case
     - Severity
     - Fix, and the test or run that covers it
   * - E1
     - A PWL slot clock with a repeat, tried against the release wander of failure 26,
       made a false CLK edge at 150 ns, so one SYNC interval read 17.5 ns and the
       transfer bench stopped at ss_cold.
     - serious
     - The clock is a pulse again, and a second pulse source only adds time points on
       either side of half the supply at every CLK edge. The measurement already fails a
       record whose SYNC pulses are not one period apart, which is how it was found.
   * - E2
     - The window estimate took one density per level at 1/(2T), where the spectrum has
       already fallen, and the slew 0.44 ns after ``amp`` crosses the inverter's trip,
       so it read 2.4 ps low at ss_hot.
     - serious
     - Each level's whole spectrum is integrated through the window and the slew is
       taken at the inverter's static trip. ``tests/test_noise.py`` holds a falling
       spectrum to more than its density at 1/(2T).
   * - E3
     - The models configuration simulated the comparator and steered cell from their
       schematics.
     - serious
     - All three drawn blocks carry their layout key, and the run notes only pj_mirror,
       pj_latch, pj_obuf and the kit buffer as schematics.
   * - E4
     - CI would take about 33 minutes on 8 cores, mostly the 60 mismatch runs, 87% of
       whose periods are settling.
     - medium
     - The configurations now run side by side. The measured time of the whole check
       was 41.8 minutes on 8 cores (``.ci/run`` in a clean clone), over the 30 minutes aimed
       at. The model bench (about 7.5 minutes a corner), the flow (about 2.5 minutes) and two
       more faults have lengthened it since. Not fixed otherwise.
   * - E5
     - The planted I_DC fault was caught only because the transfer post stopped on a
       missing settling edge.
     - low
     - A record with missing edges is counted, not stopped, and the fault is aimed at
       function_corners (missing_edges).
   * - E6
     - comp_delay's limit was raised from 2.2 to 2.5 ns with the 78 fF decision node.
     - low
     - The decision node is back at 40 fF and the limit at 2.2 ns (2.01 ns at ss_cold).

The review found the reset at ss_cold with the schematic's 78 fF sound (1.62 ns, 14 µV),
the definitions of the residual, RAMP capacitance, memory and settling able to fail on a
broken circuit, and the new clock edge's slope equal to the old one. The extracted 78 fF
comparator was found too slow afterwards (attempt 8).

9 The model, the logic and the top level
========================================

The real-number model, the modulator's bench and flow and the top level were built last, and
the findings of the plan's review that bind them are covered as given in the table below,
with the cases met on the way. Figures come from one ``signoff run`` of every configuration in a clean clone (the check that CI runs).

.. list-table::
   :header-rows: 1
   :widths: 8 34 58

   * - No
     - Case
     - Fix, and the test or run that covers it
   * - 12
     - A harmonic record of 16384 periods leaves the ideal modulator's noise at -47.8 dBc in
       the harmonic bins, so the -50 dBc stretch row could not be read.
     - The model bench runs the 80% tone at 1/64 for 262144 periods, rectangular window, and
       takes the largest line within two bins of each of the 2nd to 5th harmonics. Rows
       harmonic and harmonic_stretch at every corner: -55.4 dBc (ss_hot) to -50.2 dBc (ss_cold), so both rows are met, the stretch row by 0.2 dB.
       ``tests/test_model.py`` holds a spur one and two bins off a harmonic, found, and three
       bins off, not.
   * - 14
     - Second-harmonic errors were budgeted line by line, so every line could be met while the
       row fails.
     - The model carries every error in one spectrum: the 16 settled pattern charges (bow and
       per-run charge of the cell), the start voltage that follows the previous edge, and the
       routed STEER skew as a charge per run. The harmonic row judges their sum.
   * - 16
     - A model built from per-slot and per-run charges cannot make the measured bow, so its
       harmonic would pass falsely.
     - The model takes each of the 16 pattern charges from a settled ramp run of mirror,
       steered cell, ramp, comparator and latch at the same corner, drawn blocks extracted. Own
       row model_pattern_agreement: the model's 16 settled delays against the whole circuit's
       on the transfer sequence, at most 0.5 ps, 0.42 ps (tt) to 1.05 ps (ss_hot), which misses at three corners and is open in
       ``signoff/pending`` after three recorded attempts.
   * - second review, case 3
     - The routed logic's STEER rise and fall delays differ, which adds a charge per run of ones.
     - The flow bench reports the difference on the routed netlist: 7.0 ps at the slow corner and 2.2 ps at the fast one (own row
       steer_skew, at most 15 ps, the 0.015 fC budget at the 1 µA unit). The model bench reads
       the larger of the two and adds it, times the unit current, to every run of ones in the
       tone. The pattern comparison runs without it, since the whole-circuit reference drives
       STEER from the bench's bridge and kit buffer, whose skew the ramp run already carries.
   * - G1
     - With JW = -512 held from reset in modulator mode the accumulator started at 0, so the
       first modulator period gave one STEER pulse in slot 0 and an edge about 93 ps early.
     - The accumulator resets to -1, the only state inside the loop's range for every word.
       The rtl bench counts ones from the first period after reset at 20 words and holds both
       end words to their exact counts.
   * - G2
     - The dither ran from -64 to +63 codes and so averaged -0.5 code, which put the ones
       density half a code low between the ends (found by the rtl bench's first cut).
     - The dither is an odd value from -63 to +63 with zero mean, and near the ends its
       magnitude is shifted, since an arithmetic shift of the signed value rounds towards minus
       infinity. The rtl bench holds the density within a quarter of a code. The planted logic
       fault (the dither not shifted near the ends) is caught by the same bench.
   * - G3
     - Through the stock flow the modulator missed setup by 1.36 ns at the slow corner, since
       the dither shift, both adds and the accumulator were one path.
     - The step input is registered a slot ahead, the accumulator holds its decision in its top
       bit and updates one edge later, and slot 0's step is split over two edges. The rtl bench
       compares the bits with the integer model in every slot: no routing violation, +0.19 ns of setup and +0.06 ns of hold slack at the
       worst of the slow and fast corners with the 5% derate.
   * - G4
     - The model's ramp run set its latch from a bench source at a nominal step per one, so its
       comparator recovered from its decision at other times than in the core, and the pattern
       error read 0.93 ps at tt.
     - The ramp run holds the core's own latch and output buffer, set by its comparator. Its
       output edges agree with the whole circuit's within 0.03 ps for every pattern at tt.
   * - G5
     - The memory row read 5.2 ps at ss_hot (failure 34 of ``doc/failures.md``).
     - The comparator's loads are 5.25u/0.35u fingers, so the pair stays saturated while RAMP is
       reset, and its tail bias carries 864 µm² of decoupling. The memory row reads
       0.22 to 0.65 ps over the corners, and the jitter row 10.7 to 14.3 ps.


10 Timing with a real reference
===============================

The third review of the built circuit (findings 19 to 27 of the plan's review) found that
the circuit worked only with the bench's ideal IREF. The cases are covered as given in the
table below. Figures come from ``signoff sim`` runs of the named bench at each corner with
pj_ramp, pj_steer and pj_comp extracted, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 8 34 58

   * - No
     - Case
     - Fix, and the test or run that covers it
   * - 19
     - From power-up at ss_cold with an NMOS-mirror sink the latch set on CLR's rise, and
       every second period lost its edge.
     - The comparator decides faster at the cold corner (failure 40 of ``doc/failures.md``).
       The power-up bench runs in CI at every corner with IREF at 9.5 µA from a cascoded NMOS
       sink (within 2% of 9.5 µA or the bench fails). Its rows set_to_clr_margin and
       powerup_reset_residual are met (1.46 ns and 5.4 µV at ss_cold). Row powerup_edges
       missed in periods 9 to 12 after the release (failure 46) until the mirror's start-up
       of section 11 was built, and is now met at every corner.
   * - 20
     - No row saw the decision's time against the reference.
     - Own row set_to_clr_margin on the power-up bench, and ``make reference`` records the
       transfer bench with IREF at 9.5 and 10.5 µA at the four corners in
       ``doc/reference.md``. At 9.5 µA the latch sets 1.41 ns or more before the release at
       every corner (transfer). The memory reads 2.4 ps (ss_cold) and 2.1 ps (ss_hot) there,
       above the 2 ps that the memory row holds at the nominal 10 µA.
   * - 21
     - The harmonic is the modulator's, with 0.2 dB of margin on the stretch row at ss_cold.
     - Belongs to the 2-bit mode, not built yet. The model bench's rows are run in CI as before.
   * - 22
     - The model is a table of the circuit and cannot grow to the 2-bit mode.
     - Not built yet. model_pattern_agreement stays open in ``signoff/pending``.
   * - 23
     - pj_mod draws 3.32 mW at 400 MHz.
     - Not built yet (the 2-bit mode's logic). The flow bench prints flow.power_mw.
   * - 24
     - The goal on flow.power_mw could not be read by the goals check.
     - The amended lock holds no such goal. The flow bench prints the figure, the datasheet
       carries it, and the tool row is gone from ``signoff/pending``.
   * - 25
     - CI took 39.6 minutes against 30.
     - The mismatch bench steps at up to 100 ps (span within 1.5 ps of the 20 ps step, same
       seeds), idc_leg_14_units is caught by the tone run at tt instead of transfer at four
       corners, the whole circuit signs off with one and a half times the cores so that the
       four model reruns of dump_switch_short start together, the drawn blocks take one core
       each, and the flow runs beside the tests. ``.ci/run`` prints the time of each stage.
   * - 26
     - A 1.0 ns decision cannot be had with the jitter and power rows.
     - The binding guard is the set-to-CLR margin. The comparator draws a 96 µA tail, so the
       analog supply rises to about 0.34 mW at tt (sine bench). Jitter reads 9.45 to 14.45 ps
       (noise bench), so the row is met but the 12 ps aim is missed at ss_hot and ff_hot.
   * - 27
     - A set after CLR cannot be made harmless while RAMP is released at CLR's rise.
     - No recovery is built. The set_to_clr_margin row stands.

The IREF pin was raised as well. It sat at the bottom of the chain that made the cascode
biases, at 0.16 V at ss_cold. It now joins VBP through 2 kΩ, and the biases come from a
replica diode and its own chain (failures 43 and 44). Own row iref_pin_headroom on the
headroom bench holds the pin at 300 mV or more with 10 µA drawn, and it reads 416 mV at
ss_cold.

11 The bias from power-up
=========================

The review of the timing work saved the bias nodes in the power-up bench and found the
mirror's cascode chain starting last (findings 31 to 35 of the plan's review). The cases are
covered as given in the table below. Figures come from ``signoff sim`` runs of the named bench
at each corner with pj_ramp, pj_steer and pj_comp extracted, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 8 34 58

   * - No
     - Case
     - Fix, and the test or run that covers it
   * - 31
     - VREF and IREF at their limits together move the crossing by C·VREF/I_DC, past the edge
       margin at one end and into the steering window at the other.
     - The datasheet gives one range for the ratio VREF/IREF, 38.1 to 42.1 mV/µA. ``make
       reference`` runs the transfer bench at both ends of that ratio, each reached at VREF
       0.40 V and at the opposite IREF (VREF 0.362 V with 9.5 µA, 0.442 V with 10.5 µA), at
       the four corners, and records every row in ``doc/reference.md``, misses too.
       All 142 other row results are met. The memory row misses at the high end of the
       ratio at ss_cold, 3.13 ps (VREF 0.40 V, IREF 9.5 µA) and 3.41 ps (VREF 0.442 V,
       IREF 10.5 µA) against 2 ps at nominal, and is listed as reference_range_memory in
       ``signoff/pending``. The least edge margin over the range is 3.11 ns (ss_hot).
   * - 32
     - A delay within 1 ps soon after release needs a start-up that lands within about 11 ps,
       and VBP's filter alone cannot settle the benches faster without a jitter cost.
     - VBP's filter is kept. The power-up time to a delay within 1 ps is a datasheet figure
       from ``make powerup`` (``doc/powerup.md``): 1.22 (tt), 1.26 (ss_cold), 1.36 (ss_hot) and 1.20 µs (ff_hot) from the start of the supply ramp at 10 µA, and 1.18 µs at ff_hot with 10.5 µA, where the start-up overshoots most. The benches' settling follows
       the comparator's tail bias and the mirror's cascode chain (failure 52): the tail diode
       runs at 8 µA and the chain at 20 µA, so every whole-circuit bench settles 20 periods
       instead of 40, with its unchanged check. Jitter and memory are rows at every corner
       in CI.
   * - 33
     - A start-up that lets go with I_DC below its settled value loses every second edge.
     - A latch in pj_mirror holds VBP and the bottom of the cascode chain down from power-up
       and lets go once a copy of VBP carries about 1.6 times its settled current, then
       latches off with no static current. VBP therefore starts below its settled value and
       I_DC reaches its value from above. The power-up bench shows no missing edge from the
       10th period after release at every corner (row powerup_edges), and own row
       startup_released holds the start-up gate within 50 mV of ground once released.
       A copy of the power-up deck with a 1 µs supply ramp, run once at ss_cold and ff_hot
       and not kept as a bench, also gave every edge from the first period after release.
   * - 34
     - The comparator's tail bias waited on VBP and took about 300 ns to start.
     - The start-up holds VBP low, so the comparator's own copy of VBP pulls tbias down at
       once, and its tail starts from above as well. The tail diode's current is doubled
       (MB3B, MB4B) for the benches' settling, with the memory row met at every corner.
       Covered by the power-up bench at every corner.
   * - 35
     - A pad's capacitance on the IREF pin loads VBP against its supply tracking.
     - ``make supplystep`` steps VDDA by 24 mV with 0, 0.5 and 2 pF on the pin at the four
       corners (``doc/supplystep.md``). With 0.5 pF the periods after the step shift by 121 to
       232 ps, against 15 to 85 ps with no capacitance. The datasheet states the delay's supply
       sensitivity and the pin capacitance. Isolating the pin from VBP is an open item
       (``iref_pin_isolation`` in ``signoff/pending``).
   * - H1
     - With IREF at 9.5 µA the jitter row fails at ss_hot: I_DC and the comparator's bias
       both copy IREF.
     - No circuit change; the row binds at 10 µA. The datasheet's pin table and jitter
       section say so.
