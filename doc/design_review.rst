Design review
=============

Revision 1 of the MAMDLE architecture was reviewed against the specification and its limits by people with
no part in it, who worked concrete cases by hand (headroom, range, stability and start-up at the worst
corner). The faults below were found that way, and revision 2 of the architecture fixed each one before any
circuit was drawn. The last column names the bench, row or recorded run that now covers the case. Cases
still open in ``signoff/pending`` are named as such.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Loop-gain window did not close: at ss_hot with the loop gain 1.5 dB low and 3 dB of droop the boost
       is 6.7 dB.
     - serious
     - Boost budgeted at ss_hot and margin at ff_cold, droop cut by a faster S pole, 4% left for each gm.
     - Rows ``peak_boost`` and ``gain_margin_both`` at every corner (bench ``ac``, ``loop``), row
       ``gain_margin_mismatch`` (10 samples at tt).
   * - Termination against Z0 missing: R_T/Z0 runs from 0.79 (ff_cold) to 1.23 (ss_hot) and moves a_HF by
       about 1.7 dB.
     - serious
     - R_T/Z0 is its own budget line, the model carries the line two-port at corner values.
     - Rows ``peak_frequency`` and ``gain_margin_both`` at every corner. The model bench is not built yet
       (``signoff/pending``).
   * - Combined peak off centre (2.17 to 2.26 GHz at ss_hot).
     - serious
     - HF tap at node 6 of 8, S pole at 10 GHz or more, peak centred near 2.47 GHz.
     - Row ``peak_frequency`` at every corner (bench ``ac``).
   * - Identical taps cannot give an HF-to-LF gain ratio of 1.3.
     - serious
     - Separate ``ib_lf`` and ``ib_hf`` set the ratio as a design value.
     - Figure ``loop.tap_ratio`` printed beside the margins at every corner.
   * - Noise budget mixed reference points, 556 to 700 uV at ss_hot.
     - serious
     - Every source referred to the EMF, PRE1 at 25 mS a side or more, R_S = 100 ohm.
     - Row ``noise`` at every corner (bench ``noise``, ss_hot binding).
   * - Buffer and output gm did not fit their currents at linear overdrive, so the buffer clips on the
       equalised PRBS7.
     - serious
     - Currents set from equalised peak swings, buffer 25 mS at 0.35 V overdrive, loop gain moved to the taps.
     - Rows ``function``, ``eye_opening`` and ``eye_mismatch`` (bench ``eye``). The overdriven-input run is
       not recorded yet.
   * - Node S pole at 3.7 to 5 GHz.
     - moderate
     - R_S = 100 ohm, buffer input at most 80 fF, 160 fF budget at S.
     - Rows of bench ``ac`` at every corner.
   * - Headroom checked at the wrong corner (S at 1.06 to 1.16 V at ss, 85 C, low passives).
     - moderate
     - Headroom planned at ss, 85 C, low passives, 1.71 V, with S above 1.2 V.
     - Crossing run outside CI, not run yet (``signoff/pending``).
   * - The start-up bench could not fail.
     - moderate
     - Start from a forced zero-current state as well as a 1 us ramp and settle within 5%. A reference that
       settles under half its typical current has not started, and the bench gives the record length as its
       start time, so it can never pass.
     - Row ``startup`` at every corner and the planted fault ``startup_dead``.
   * - LF secondary peak at its limit at ff_cold (5.99 dB).
     - moderate
     - Suppression moved outside the loops: an output pole near 5 GHz and a PRE1 pole near 6 GHz, budgeted
       with boost at ff_cold.
     - Row ``lf_secondary_peak`` at every corner (bench ``ac``).
