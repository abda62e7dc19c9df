Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
were given only the specification and the plan. They worked concrete cases
through it by hand and reported each fault with its failing case. A second
reading of the plan and the specification added cases R2-1 to R2-4, and the
reviews of the later landings added the RV, CP, TR and TC cases. The table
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
     - The vernier is starved from untrimmed units of IBIAS. After the review of
       the first landing (RV-1) its step comes from a replica of the V2D pair,
       so the ratio of V2D gain to vernier step no longer depends on R, gm or
       IBIAS.
     - Project row ``v2d_kd_ratio16`` and ``trim_code`` in ``v2d_lin`` at every
       corner; rows ``ramp_missing_codes`` and ``ramp_dnl``.
   * - DR-2
     - A binary current trim gives 3.3 % a code at code 0, so a 5-bit trim can't
       hold both the range and the step.
     - serious
     - Range about +-20 %, at most 1.5 % a code: ``v2d_bias`` adds 31 equal
       units to a fixed part, a linear law in current.
     - The full ``v2d_lin`` (``make v2d-gain``, outside CI) prints
       ``gain_step_pct_0``, ``_16``, ``_31`` and ``_max``;
       row ``ramp_dnl``. Still open: switching a unit kicks the mirror node
       (``doc/notes/v2d_bias-code-settling.md``).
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
     - The CPU of a conversion is measured and printed by every whole-converter
       bench; the ramp runs in eight pieces side by side, each after one
       warm-up conversion, with ``minutes`` set on the whole-converter benches.
       The ramp after trim at every corner does not fit CI's 90 minutes and
       runs outside it (``make ramp-corners``).
     - The CPU record in the README (Simulation time); CI log.
   * - DR-7
     - At ss_cold and the low-current trim end the vernier edges are still in
       flight at the old 46.9 ns capture and are erased by a reset at 50 ns.
     - serious
     - PRE, from 25.0 to 34.4 ns, clears every stage of both lines and every
       delay comparator at once before the launch at 37.5 ns; FT is captured
       18.75 ns after launch (56.25 ns, in the next conversion); D is valid
       56.25 ns after the start of its track.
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
     - A series protection device, so no device sees more than 1.32 V. At
       VDD = 1.32 V a node resting at a rail is kicked a few mV past it at every
       edge, so the switch runs its pull-ups from its own rail (VDDL, 2 % below
       VDD, from an rhigh divider).
     - Project row ``bootsw_stress`` (``vmax_pair_v``), met at every corner.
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
     - Dummy comparator input loads on every lead stage (nine stages starved
       three vernier steps apart).
     - ``v2d_lin`` prints ``f_zero`` (24 expected) and ``t0_delta`` at every
       corner.
   * - DR-12
     - 40 MS/s from a halved 20 MS/s schedule fits nothing.
     - minor
     - MODE = 1 gets a schedule of its own.
     - Not built yet: listed in signoff/pending (stretch row
       ``ramp_inl_tt_40msps``).
   * - DR-13
     - The correction budget at the 7 mV sigma row adds up to 31 mV.
     - minor
     - Comparator sigma target 5 mV, systematic at most 4 mV; Cc of 200 fF
       keeps the preamp's offset from being divided by a small attenuation
       (``doc/notes/cmp-offset-attenuation.md``). The op-amp's offset is not
       stored: its unity-gain reset rang, and the reset became a divider, so
       the residue path's offset budget is still open.
     - Row ``cmp_offset_sigma``; project rows ``cmp_offset_budget`` (mean +- 3
       sigma within 19 mV at every corner), the same two for T2 and T14, and
       ``sub_zero_offset``.
   * - DR-14
     - Vernier wander of 0.6 ps a stage gives 0.23 LSB over 32 stages.
     - minor
     - sigma(delta) at most 0.5 ps a stage.
     - Project rows ``vdl_step_sigma``, ``vdl_step_local_sigma`` and
       ``vdl_step_mean`` (``vdl_mismatch``), ``dcmp_offset_sigma`` and
       ``dcmp_offset_budget`` (``dcmp_offset``), ``v2d_offset_sigma`` and
       ``v2d_offset_budget`` (``v2d_offset``), 30 fixed-seed samples at every
       corner (``doc/mismatch.md``). Every sigma row is missed by a factor of 2
       to 40 and listed in signoff/pending.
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

Review of the first landing
---------------------------

The first landing was read as a design review reads it (every leaf, level,
bench and the CI script), with new whole-converter runs at the typical corner.
Its findings (RV) and those of a second reading of the changed plan (CP) are
below. Figures named here are from the schematic; the README's results name
the sign-off run behind each row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - The V2D lines and the vernier followed different delay physics, so the
       ratio of delay gain to vernier step was 1.12, 1.22 and 1.92 at tt,
       ss_cold and ff_hot, beyond the trim at ff_hot.
     - serious
     - The V2D lines are built from ``vdl_cell``, the vernier's own stage, with
       the vernier's comparator as load and the same wire estimate. Every starve
       current comes from 10 uA units of ``bias``. The vernier's slow and fast
       currents are the two side currents of a replica of the V2D pair
       (``vdl_bias``) on two filtered ladder taps 50 mV apart.
     - Project row ``v2d_kd_ratio16`` (``v2d_lin``, within 0.9 to 1.1 at every
       corner); ``doc/crossed-corners.md``.
   * - RV-2
     - ss_cold: the V2D tails ran 27 mV from saturation at +150 mV, so the gain
       followed the input common mode.
     - serious
     - The tail diode is held at the pair's source level by half-size copies of
       the pair devices.
     - The full ``v2d_lin`` (``make v2d-gain``) prints ``cm_lead_ps`` (lead change for +-30 mV of input common
       mode); row ``v2d_linearity`` at ss_cold.
   * - RV-3
     - The trim search stopped after three codes, a code at the end of the range
       was not flagged, and the binary trim law stepped by up to 8.7 % a code.
     - serious
     - ``meas/trimsearch.py`` iterates on a monotonic law until the target is
       met within its tolerance and fails when the answer lies past the range;
       ``v2d_bias`` has a linear law of 31 equal units.
     - ``tests/test_trimsearch.py`` (answer inside, past either end, both
       directions, garbled value); project row ``v2d_trim_margin``; ``ramp``
       prints ``trim_margin``; ``v2d_lin`` prints the gain steps.
   * - RV-4
     - The V2D schematic had no wire estimate on its line nodes or mirror gates.
     - serious
     - The V2D is drawn (``layout/``), and every bench simulates its
       extraction. The vernier's wire estimates are the extracted values of the
       same stage in the drawn V2D.
     - ``signoff/v2d.toml`` (DRC, LVS, extraction, ``v2d_linearity_extracted``);
       ``v2d_lin``.
   * - RV-5
     - At the ramp's solver setting, slow starved edges were crossed in 137 to
       245 ps steps and edge leads were 6 codes off; 37 % of the points went to
       a reset wave; the typical ramp did not finish inside CI.
     - serious
     - PRE precharges every delay comparator and pulls every stage output low
       (the lines still reset as a wave, TR-5); every stage ends in
       a plain inverter, so its output edge is sharp; the timing logic and the
       encoder run in one Icarus co-simulation ahead of the kit-cell phase
       drivers; the solver setting is a parameter of the decks, and a collapsed
       step fails the run instead of being rerun.
     - ``make reference`` (``benches/reference.py``); ``cpu_s_per_conversion``
       in ``ramp_tt``, ``ramp`` and ``bins``; CI time in the README; each run
       fails when its race ends outside its step window, and starts the
       subtractor's loop where ``sub_levels`` finds it settled
       (``doc/notes/converter-settled-start.md``).
   * - RV-6
     - PRE reached no cell, and LAUNCH's falling edge reset the lines as a wave.
     - minor
     - PRE pins on ``vdl_cell``, ``dcmp``, ``vdl`` and ``v2d``. A stage whose
       input is still high is not reset by PRE (TR-5).
     - ``startup``; every whole-converter run. Open with TR-5.
   * - RV-7
     - Benches stood in for blocks: a grounded NMOS as the subtractor's load, a
       behavioural source holding the CMFB, retyped bias branches and a copied
       feedback network.
     - minor
     - The feedback network is its own subcircuit (``sub_net``) used by ``sub``
       and ``opamp_lg``; the real V2D and ``v2d_bias`` load the subtractor; the
       CMFB runs five real conversions before the ac runs; ``bias`` is
       instanced in every bench.
     - ``opamp_lg``, ``sub_settle``, ``cmp_offset``, ``startup``, ``v2d_lin``.
   * - RV-8
     - sub_settle took its final value 3.75 ns after the 15 ns point.
     - minor
     - The final value is taken at 46.5 ns, just before EN falls.
     - Row ``sub_settle_slow``.
   * - RV-9
     - Sampling-switch stress and DAC switch resistance gated nothing, and only
       the T8 comparator's offset was measured.
     - minor
     - Project rows on both, and the T2 and T14 comparators in the offset run.
     - Project rows ``bootsw_stress``, ``dac_sel_ron``,
       ``cmp_offset_t2_sigma``, ``cmp_offset_t14_sigma`` and their budget rows.
   * - RV-10
     - ``make convert`` took 37.6 minutes, printed no ideal code and exited 0
       with codes 2 LSB off.
     - minor
     - It installs what it imports, prints each conversion with its ideal code
       and error, ends with a verdict, and exits 1 when a code is off by more
       than 1 LSB.
     - The README's first command.
   * - RV-11
     - Only the measurement code was tested; the converter reader's lead sign,
       bit order and stage nodes were not.
     - minor
     - Tests on a small synthetic waveform file.
     - ``tests/test_converter_reader.py`` with ``tests/cases/``.
   * - RV-12
     - Generic cell names, a hand-unrolled vernier, no symbols.
     - minor
     - ``vdl`` is now one line a stage (``vdl_stage``, ``vdl_lead``); the cell
       prefix and symbols come with the integration views.
     - Open: listed in signoff/pending.
   * - RV-13
     - startup's ready_ns was a fixed 440 ns, not a measurement.
     - minor
     - The bench finds when the phase sequence, the boost and the subtractor's
       output common mode (within 2 mV) each settle and stay, from the supply
       reaching 90 %.
     - Row ``startup``.
   * - CP-1
     - Without the replica pair the rppd spread alone moves the gain ratio past
       10 % at crossed resistor and temperature corners.
     - serious
     - The replica pair in ``vdl_bias`` (see RV-1).
     - Row ``v2d_kd_ratio16``; ``doc/crossed-corners.md``.
   * - CP-2
     - A cascoded tail does not fit at ss_cold under a 0.6 V common mode.
     - serious
     - The tail diode is held at the tails' VDS instead (see RV-2).
     - ``make v2d-gain`` (``cm_lead_ps``) and ``v2d_lin``'s ``err_lsb`` at ss_cold.
   * - CP-3
     - 153 whole-converter conversions at 350 to 400 s each cannot fit 240
       core-minutes.
     - serious
     - 90 minutes on 8 cores is the rule; the CPU of a conversion is measured in
       every whole-converter bench.
     - ``cpu_s_per_conversion``; CI time in the README.
   * - CP-4
     - The accuracy reference skipped ff_hot, where the vernier step is smallest.
     - minor
     - ``make reference`` runs at tt, ss_cold and ff_hot. The reference holds a
       5 ps step in the race windows, and the CI setting 10 ps, because a 20 ps
       step reads the V2D's gain about 4 % low.
     - ``make reference`` (REFERENCE_CORNERS);
       ``doc/notes/converter-timing-accuracy.md``.
   * - CP-5
     - With the timing logic co-simulated, the typical power lost its flip-flops
       and clock load.
     - minor
     - ``ramp_tt`` adds the supply power of a transistor-level run of
       ``adc_timing`` driving the phase drivers.
     - Row ``power_tt``.
   * - CP-6
     - The replica's ladder taps are kicked while the vernier resolves.
     - minor
     - Each replica input is RC-filtered (about 100 kohm of rppd and 0.5 pF,
       50 ns).
     - ``vdl_bias``; the ramp at ss_cold.
   * - TR-1
     - The extracted V2D's UP led by 36.7 ps at zero input at tt: PRE's Metal2
       column couples 1.42 fF into ND and 0.66 fF into NU, and the offset deck
       ended PRE 0.1 ns before LAUNCH where the converter ends it 3.1 ns before.
     - serious
     - The V2D decks (``v2d_offset``, ``v2d_lin`` and the model's V2D and line
       decks) now end PRE 3.1 ns before LAUNCH; the extracted V2D's lead at
       zero input then reads 3.3 ps at tt. ``vdl_mismatch`` and
       ``dcmp_offset`` still launch 0.1 ns after PRE ends, because the longer
       runs did not fit CI's time. Shielding PRE and LAUNCH from both bias
       columns comes with the redrawn V2D.
     - ``v2d_offset``, ``v2d_lin``. Open: the two vernier decks' timing and the
       layout part (signoff/pending, ``v2d-extracted-offset``, ``vernier-deck-timing``).
   * - TR-2
     - The V2D lines starve only falling edges; the specification's P-blocks are
       missing.
     - serious
     - Not fixed yet: the rebuilt stage cell carries them.
     - Open (signoff/pending, ``v2d-p-blocks``).
   * - TR-3
     - ``v2d_linearity`` 0.75 LSB at ss_cold and 0.86 at ss_cold_rcfast, from the
       lines' 1/I cubic.
     - serious
     - Not fixed yet: a pedestal current in both lines and the replica.
     - ``v2d_lin`` at every corner; open (``v2d_linearity`` in signoff/pending).
   * - TR-4
     - Under mismatch the vernier step's sigma is 7 to 15 ps on a step of 6 to
       10 ps, so the fine thresholds walk by several LSB.
     - serious
     - Not fixed yet (the split and device areas of the rebuilt stage). The
       model draws every measured mismatch into 30 fixed-seed dies, so its
       SNDR shows the effect.
     - ``vdl_mismatch``; ``model`` (``sndr_dies_median_db``,
       ``sndr_dies_worst_db``, project rows in signoff/pending).
   * - TR-5
     - PRE does not reset a stage whose input is high: eight stages at tt fell
       as a wave, 85 ps a stage.
     - serious
     - Stated in the README and ``doc/notes/vdl-pre-wave.md``. A PRE device on
       every starved node comes with the rebuilt stage.
     - Open (signoff/pending, ``pre-reset``).
   * - TR-6
     - The shared bias diodes give a common step error sigma of 92 %, past the
       trim range.
     - serious
     - Not fixed yet (matched finger diodes and the wider split). The model's
       dies draw the common part once a die and trim each die as the converter
       does.
     - ``vdl_mismatch``; ``model``'s dies.
   * - TR-7
     - ``startup`` could not fail on the common mode: the run ended at 1,100 ns
       and settling was judged against the last of 16 conversions.
     - serious
     - The run is 1,650 ns (28 conversions), and ``ready_ns`` fails unless the
       last three conversions agree within 2 mV in common mode and boost.
     - Row ``startup`` (``cm_last3_spread_mv``, ``boost_last3_spread_mv``).
   * - TR-8
     - The ramp-after-trim rows are missed, not only kept out of CI, on circuits
       five trim codes from today's; tt after trim never ran.
     - serious
     - signoff/pending leads each ramp row with its missed figure and the commit
       it came from, and says that tt after trim has not run.
     - signoff/pending; the ramp after trim joins CI with the rebuilt fine
       converter.
   * - TR-9
     - ``v2d_lin`` judged linearity at 600 mV and its own trim code, while the
       converter runs at 618 to 639 mV.
     - minor
     - ``v2d_lin`` also searches the trim and sweeps at the common mode where
       the subtractor settles at its corner (``sub_levels``), and ``err_lsb`` is
       the larger of the two sweeps.
     - ``v2d_lin`` (``err_lsb_converter_cm``, ``converter_cm_mv``).
   * - TR-10
     - ``endpoint_inl`` read 0 for stuck codes and passed half gain; an inverted
       preamp sign put the coarse edge silently at a bin end.
     - minor
     - The endpoint slope must lie within 0.8 to 1.25 codes per LSB; a preamp
       sign that contradicts the coarse decision fails.
     - ``tests/test_transfer.py``.
   * - TR-11
     - A failed trim search still printed ``err_lsb``; ``dcmp_offset`` bracketed
       only 16 ps; ``v2d_offset`` lost DN edges at ss_cold in its 1.8 ns run.
     - minor
     - A failed search ends ``v2d_lin`` with an error; ``dcmp_offset`` brackets
       40 ps either side and gives no figure when the decision never changes;
       ``v2d_offset`` runs 3 ns past LAUNCH.
     - ``v2d_lin``, ``dcmp_offset``, ``v2d_offset``.
   * - TR-12
     - ``converter.py`` cached the subtractor's settled levels in the run folder.
     - minor
     - The levels are computed in every run.
     - ``benches/converter.py``.
   * - TR-13
     - ``make setup`` did not install klayout; the apt fallback's pip refuses
       packages; the README did not list the tools.
     - minor
     - ``make setup`` installs klayout; the fallback makes a virtual
       environment; the README lists the tools.
     - ``.ci/run`` on a clean clone.
   * - TR-14
     - Amplify loop 54.6 deg at ff_hot, 51.8 at ff, 1.32 V, -40 C by double
       injection; the dummy-gate bench read 55.7 at three corners.
     - minor
     - Second stage 120 uA a side; larger Miller capacitors moved a bin code.
     - ``opamp_lg``; row ``opamp_pm_crossed``.
   * - TR-15
     - The README said a 1-to-0 MODE change loses a code only at ss_cold; the
       trim procedure forced coarse decisions, which no pin allows.
     - minor
     - Loss stated for any corner; the code is found by stepping VIN across
       0.6 V.
     - README; datasheet, Trim.
