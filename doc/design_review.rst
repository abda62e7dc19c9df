Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
were given only the specification and the plan. They worked concrete cases
through it by hand and reported each fault with its failing case. A second
reading of the plan and the specification added cases R2-1 to R2-4. The table
gives each case, its severity (serious: wrong codes, a lock-up, damage or a
missed row; minor: margin or clarity), the fix that was made, and the bench,
test or run of this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Slow, cold ramp after trim: plain CMOS vernier buffers slow down more than
       the V2D gain falls, beyond the trim range; codes missing, DNL near 7 LSB.
     - serious
     - The vernier buffers are starved from an untrimmed mirror of IBIAS (VBN,
       VBP from ``bias``), so the ratio of V2D gain to vernier step goes as
       1/(R I) and spreads about 12 %.
     - ``v2d_lin`` prints ``kd_ratio16`` and ``trim_code`` at every corner; rows
       ``ramp_missing_codes`` and ``ramp_dnl``. Still open: the vernier step
       spreads more than the V2D gain (``kd_ratio16`` 1.12, 1.22 and 1.92 at tt,
       ss_cold and ff_hot in ``v2d_lin``, schematic, the sign-off run named in
       the README), so at ff_hot that bench's own search
       ends at code 0; the residue-chain search of ``ramp`` finds codes 20, 5
       and 3.
   * - DR-2
     - A binary current trim gives 3.3 % a code at code 0, so a 5-bit trim can't
       hold both the range and the step.
     - serious
     - Range about +-20 %, at most 1.5 % a code, with a non-binary law in
       ``v2d_bias``.
     - ``v2d_lin`` prints ``gain_step_pct_0``, ``_16`` and ``_31``; row
       ``ramp_dnl``. Still open: a binary law was built, with steps of 2.3, 4.1
       and 1.3 % at codes 0, 16 and 31 (tt, schematic, the same run), and switching a unit kicks the
       IBIAS mirror for tens of ns.
   * - DR-3
     - Subtractor settling at ss_cold with a 3.4 to 4 kohm ladder tap and a
       minimum-length transmission gate: 3 to 4 mV left at 15 ns.
     - serious
     - Ladder segments of about 250 ohm (tap at most 1 kohm); DAC switches of at
       most 1 kohm at mid-rail at ss_cold; loop time constant at most 2.1 ns
       with the source in series.
     - Row ``sub_settle_slow`` on the real bootstrapped switch, ladder,
       ``dac_sel`` and V2D load; ``dac_sel_sweep`` prints each switch's
       resistance at its tap.
   * - DR-4
     - One conversion per code reads integer steps: a 0.04 LSB code (DNL -0.96)
       reads 0, and a smooth drift reads 1.
     - serious
     - DNL from transitions located to a fraction of an LSB: the vernier edge
       leads around the thermometer edge, and the coarse preamp output at the
       strobe.
     - ``tests/test_transfer.py`` (narrow code reads -0.96, smooth drift reads
       below 0.1); rows ``ramp_dnl`` and ``ramp_missing_codes``.
   * - DR-5
     - Op-amp with A beta = 100 and reference drop outside a trim searched on the
       V2D and vernier alone: the coarse step misses 32 codes by 0.7 LSB.
     - serious
     - The trim search runs on ladder, ``dac_sel``, subtractor, V2D and vernier
       with forced coarse codes, aiming F at a step of 32 between +50 and -50
       mV; op-amp gain at least 70 dB.
     - The ``ramp`` bench's trim search (``trim_code``, ``trim_fine_step``);
       ``opamp_lg`` prints ``dc_loop_gain_db``; row ``ramp_dnl``.
   * - DR-6
     - 39 conversions at 25 to 200 s each of one core exceed a run's 30-minute
       limit at ss_cold.
     - serious
     - The CPU of a conversion is measured and recorded; the ramp runs in four
       pieces side by side, each after one warm-up conversion, with ``minutes``
       set on the whole-converter benches.
     - The CPU record in the README (Simulation time); CI log.
   * - DR-7
     - At ss_cold and the low-current trim end the vernier edges are still in
       flight at the old 46.9 ns capture and are erased by a reset at 50 ns.
     - serious
     - LAUNCH falls at 25.0 ns, and its falling edge clears both lines and
       precharges every delay comparator before the launch at 37.5 ns; FT is
       captured 18.75 ns after launch (56.25 ns, in the next conversion); D is
       valid 56.25 ns after the start of its track.
     - ``ramp`` at ss_cold; the timing logic's phases in ``startup``.
   * - DR-8
     - V2D current swing of +-25 % leaves 0.63 LSB of 1/I curvature.
     - minor
     - Swing at most +-18 %, with pair compression against the 1/I term.
     - Row ``v2d_linearity`` (``v2d_lin``), also at trim codes 0 and 31.
   * - DR-9
     - ff_hot with VIN up to 1.1 V: a plain NMOS pulling the boosted gate down
       sees 2.3 V.
     - minor
     - A series protection device, so no device sees more than 1.32 V.
     - ``bootsw_stress`` prints ``vmax_pair_v``.
   * - DR-10
     - ss_cold: short sg13_lv devices have Vtn + abs(Vtp) near VDD, so
       minimum-length transmission gates at mid-rail don't conduct.
     - serious
     - Mid-rail switches use long L or boosted gates; the V2D input is an NMOS
       pair near 0.6 V.
     - ``dac_sel_sweep`` at ss_cold; row ``sub_settle_slow``.
   * - DR-11
     - Lead stages without comparator load make T0 differ from 24 steps.
     - minor
     - Dummy comparator input loads on the 24 lead stages.
     - ``v2d_lin`` prints ``f_zero`` (24 expected) at every corner. Still open:
       25 at ff_hot (schematic, the same run), where the half step between lead stages and comparator stages does not track.
   * - DR-12
     - 40 MS/s from a halved 20 MS/s schedule fits nothing.
     - minor
     - MODE = 1 gets a schedule of its own.
     - Not built yet: listed in signoff/pending (stretch row
       ``ramp_inl_tt_40msps``).
   * - DR-13
     - The correction budget at the 7 mV sigma row adds up to 31 mV.
     - minor
     - Comparator sigma target 5 mV, systematic at most 4 mV. The op-amp's
       offset is not stored: its unity-gain reset rang, and the reset became a
       divider (see the notes), so the residue path's offset budget is still
       open.
     - Row ``cmp_offset_sigma``; project row ``cmp_offset_budget`` (mean +- 3
       sigma within 19 mV at every corner).
   * - DR-14
     - Vernier wander of 0.6 ps a stage gives 0.23 LSB over 32 stages.
     - minor
     - sigma(delta) at most 0.5 ps a stage.
     - Not built yet: the vernier mismatch run is listed in signoff/pending.
   * - R2-1
     - The encoder found its capture points with a counter of its own, so a reset
       released near a CLK edge, an upset, or MODE = 1 left it out of step.
     - serious
     - ``adc_timing`` makes the strobes CAPC and CAPF, which leave
       ``miyo_vernier``; ``adc_encoder`` captures only on them and has no phase
       counter.
     - Every whole-converter run (``ramp_tt``, ``ramp``, ``bins``) has the
       encoder on these strobes.
   * - R2-2
     - A delay comparator stuck at 0 leaves the located transitions ideal, so
       every ramp row passes with a missing code.
     - serious
     - Each output code is checked against the code that the located transfer
       gives.
     - Project rows ``ramp_code_check`` and ``ramp_tt_code_check``;
       ``tests/test_transfer.py`` (dead comparator case).
   * - R2-3
     - The ramps use only DAC taps T7 and T9, so swapped taps elsewhere pass.
     - serious
     - A whole-converter run with one conversion at the centre of each coarse
       bin.
     - Project row ``coarse_bins_tt`` (``bins`` bench).
   * - R2-4
     - No figure bounds the comparators' mean offset, and the ramp's correction
       hides it.
     - minor
     - ``cmp_offset`` is judged on mean +- 3 sigma at every corner as well.
     - Project row ``cmp_offset_budget``.
