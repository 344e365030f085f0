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
     - With IREF at 9.5 µA the jitter row fails at ss_hot: I_DC and the comparator's bias
       both copy IREF.
     - No circuit change; the row binds at 10 µA. The datasheet's pin table and jitter
       section say so.
