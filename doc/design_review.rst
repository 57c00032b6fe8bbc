Design review
=============

Revision 1 of the MAMDLE architecture was reviewed against the specification and its limits by reviewers
with no part in it. They worked by reading and arithmetic, with no circuit simulation, and took concrete
cases through the plan (headroom, range, stability and start-up at the worst corner). Revision 2 fixed each
fault below before any circuit was drawn.

Revision 3 followed the first circuit. Its netlists and waveforms were read, its benches were run at the
crossings that the specification's ranges allow, three more cases came from a second reading of the plan,
and one reviewer with no part in the plan read revision 3 by arithmetic. The second table holds those
findings and the three cases.

Revision 4 followed the landing that made the specification whole. Its netlists, benches, records and
datasheet were read, it was run as CI on a clean clone, and cases it had never run were run. The plan's new
section on work beyond the specification was then read by one more reviewer with no part in it. The third
table holds the cases of that round that the drawn preamp, output stage and bias, the run-time work, the
power-down mode and the code-change bench answer. Supply rejection, a datasheet case of the same round, is
not built yet.

Revision 5 followed the drawn-blocks landing, whose netlists, layout pictures, notes and records were read,
and which was run at four sine amplitudes and through a channel of the reviewers' own. Its new section on
the linear range was read by one reviewer with no part in it. The fourth table holds the cases of that round
that the large-signal bench, the channel-range records, the current-density work, the noise budget and the
pad figures answer. Cases 33 to 35 of the same round (the buffer's swing at node 8, the taps' range and the
DC budget at S) belong to the redesign for linear range; their arithmetic stands beside the lever study in
the design notes (Levers for the linear range).

The last column names the bench, row or recorded run that covers each case. Cases still open in
``signoff/pending`` are named as such.

Round 1, revision 1
-------------------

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
     - Rows ``peak_frequency`` and ``gain_margin_both`` at every corner, and the ``model`` bench, which
       prints the line delays and the gain products g_b R_T and g_t R_S at every corner (row
       ``model_agreement``).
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
     - Rows ``function``, ``eye_opening`` and ``eye_mismatch`` (bench ``eye``), and the overdriven-input run
       of ``make overdrive``.
   * - Node S pole at 3.7 to 5 GHz.
     - moderate
     - R_S = 100 ohm, buffer input at most 80 fF, 160 fF budget at S.
     - Rows of bench ``ac`` at every corner.
   * - Headroom checked at the wrong corner (S at 1.06 to 1.16 V at ss, 85 C, low passives).
     - moderate
     - Headroom planned at ss, 85 C, low passives, 1.71 V, with S above 1.2 V.
     - Row ``headroom`` at every locked corner and crossing row, and ``make crossings``. Revision 3 replaced
       the floor at S with a rule at the devices (round 2).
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

Round 2, revision 3
-------------------

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The locked corners paired slow transistors with high passives and fast with low, which cancel. At
       ss, 85 C, 1.71 V, low passives the boost was 7.23 dB, and at ff, -20 C, 1.89 V, high passives the
       margin was 3.23 dB.
     - serious
     - Fifth locked corner ss_hot_low and the crossing rows ff_cold_high and ff_hot_low. The buffer is a wide
       low-threshold pair far below its gm peak, and the reference core runs in moderate inversion, so the
       full-code margin now spreads about 1 dB.
     - Every row at ss_hot_low (``signoff/mamdle.toml``), every row in ``signoff/crossings.toml``.
   * - Tails in triode: the buffer's at ss_hot (0.22 V against 0.23 V) and at ss_hot_low (0.14 V against
       0.28 V), and PRE2's at ss_hot_low. The 1.2 V floor at node S did not catch it.
     - serious
     - The rule is set at the devices: every tail and mirror output keeps Vds 50 mV above Vdsat. Wider tails
       at lower current density, low-threshold buffer and PRE2 pairs, input common mode at 0.76 vdd.
     - Row ``headroom`` at every locked corner and crossing row (bench ``headroom``).
   * - At ff, 85 C, 1.71 V, low passives the eye was 59.8 mV and the noise 626 uV.
     - serious
     - Crossing row ff_hot_low, noise budgeted term by term there.
     - Rows ``eye_opening`` and ``noise`` in ``signoff/crossings.toml``; the budget in the design notes.
   * - No bench simulated the extracted core, so every row could pass on the schematic alone (40 fF more
       at S than estimated moves the ss_hot peak from 2.24 to about 2.19 GHz).
     - serious
     - The drawn core carries its layout in both whole-circuit configurations, so every bench runs its
       extraction. Wiring outside the core keeps an estimate sized from the drawn pins.
     - Every row, labelled extracted; ``signoff/core.toml`` for DRC and LVS.
   * - Input coupling was undefined, and a DC-coupled bench could hide a wrong internal common mode.
     - moderate
     - The inputs are AC-coupled outside the IP, which the README and datasheet state. Every whole-circuit
       bench feeds the input through series capacitors.
     - Row ``headroom`` (PRE1's tail) and a recorded run with the common-mode divider 20% low.
   * - signoff's corners tie resistance and capacitance, which move the boost against each other
       (about 13.8 dB of boost and 2.8 dB of margin at ff cold with high resistance and low capacitance on
       the first circuit).
     - serious
     - Both split cases are run outside CI from the kit's split files and recorded, with a pending row
       starting 'tool:' where one misses.
     - ``make crossings``, recorded in the crossing runs.
   * - Ten mismatch samples cost 0.8 dB of margin at tt, which the edge corners could not absorb.
     - serious
     - Targets of 3.8 dB margin and 9.3 dB boost before mismatch. The reference core and its PMOS mirror
       are sized for a 2.3% current sigma, because every loop current follows them.
     - Rows ``boost_mismatch_ss_hot_low`` and ``gain_margin_mismatch_ff_cold_high``; ``make mismatch``
       (50 samples at tt).
   * - Loop-gain tracking and headroom pull against each other at ss_hot_low, where the first buffer's gm
       grew as the 0.15 power of its current. Revision 3 also had the low-threshold NMOS binned from
       0.35 um, where the kit bins it from 0.15 um.
     - serious
     - The buffer runs at 16 uA/um instead of 70, so its current moves its gm again, and its tail current
       fell from 9 to 4.2 mA.
     - Row ``headroom`` and ``peak_boost`` at ss_hot_low.
   * - The 10 nF coupling droops 0.1% a nanosecond against a 1% settling band.
     - moderate
     - The step bench's coupling time constant is long against its record, and stimuli start at their
       mean level.
     - Rows ``settling_both``, ``settling_lf`` and ``settling_hf``.
   * - The headroom row could not probe Vdsat on the extracted core, where devices are renumbered.
     - moderate
     - The bench reads each tail net's voltages and takes Vdsat from a schematic copy of that device,
       biased at the same voltages in the same deck.
     - Row ``headroom``.
   * - The noise budget named ss_hot as its bound, but the first circuit measured 572 uV at ss_hot_low and
       626 uV at ff_hot_low.
     - moderate
     - Noise budgeted at ff_hot_low, where it is highest.
     - Row ``noise`` in both configurations.

Round 3, revision 4
-------------------

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The run-time levers were to be judged at tt and ss_hot_low, where no figure binds, and a netlist that
       sums Magic's coupling to ground halves its differential weight and hides about 1 MHz of peak a
       femtofarad at S.
     - serious
     - Each lever judged at each figure's binding case and worst mismatch sample: merged fingers moved the
       nominal binding figures by at most 0.14 mV, 0.008 dB and 1 MHz, one measured period by at most
       0.016 mV and a 4 ps step by at most 0.095 mV. The merged netlist copies every Magic capacitor as it
       is, so coupling stays coupling.
     - The design notes (Run time of the sign-off), with the reference settings' runs beside each lever;
       ``tests/test_merge_fingers.py``.
   * - CI did not fit a small machine: about 17,500 s of ngspice time on 8 cores, 2.4 h on 2.
     - serious
     - Eye stimulus of one period to settle and one to measure, a 4 ps largest step, and each drawn block
       simulated from its extraction with the fingers merged into their schematic instances.
     - ``make runtime`` on each CI run: 2879 s summed in the CI run of 477e580 (675 s on 8 cores),
       against about 16,900 s for 562b893 scaled from both commits' benches run side by side at tt on the
       same machine.
   * - Only the core was drawn, so the preamp's wiring at S and the output's at node 8 were estimates, and
       the peak sat 41 MHz inside its window at ss_hot.
     - serious
     - Preamp and output stage drawn as leaf cells with their own configurations, every whole-circuit bench
       on their extraction, the line's sections shortened to 1.2 nH to recentre the peak. The S wiring in
       the drawn preamp is 13.9 fF a side against a 10 fF budget after three recorded attempts.
     - Every row, on the extracted preamp, core and output; ``signoff/preamp.toml`` and
       ``signoff/output.toml``; row ``peak_frequency`` (2.247 GHz at ss_hot and 2.751 GHz at ff_cold in
       the CI run of 477e580, 47 and 49 MHz inside); the S budget stands in ``signoff/pending``.
   * - Sizing comments disagreed with their devices (the bias's PMOS mirror length, the line's capacitance,
       the bias outputs' current, the LF full scale).
     - minor
     - Each comment brought in line with its device: L = 1 um, 0.484 pF, 106 uA, 2.33 mA.
     - Reading of ``circuits/bias.spice``, ``line.spice``, ``tail_dac.spice`` and ``tap.spice``.
   * - The power-down keeper was sized as if the outside coupling capacitors settled in 1 us, while they
       charge through the divider's 7.6 kohm in about 150 us, and one series switch would let the other leg
       pull vcm to a rail.
     - serious
     - Keeper of the divider's own res_high_po units in the same ratio (20 units over 50, ten times the
       divider's resistance, about 4.3 uA), interleaved with the divider's seven units. Both legs switched,
       a 240/0.25 PMOS at vdd and a 40/0.15 NMOS at vss, each dropping at most 1.2 mV with pd low. The top
       switch was first 160/0.15 and leaked 0.17 uA at ff, 85 C, which left the pins 11 mV off after a
       wake-up; at L = 0.25 um it leaks 35 pA there. The headroom bench simulates the switches in place.
       In the CI run of eafd0e9 the pins are at most 0.50 mV off 2 us after waking.
     - Rows ``wakeup`` (pins' common mode within 10 mV), ``divider_switch`` (at most 2 mV) and
       ``headroom``; the preamp's layout notes (Keeper tracking); design notes (Keeper off the divider at
       ff_hot_low).
   * - An eye started at the wake-up would be one 2 us transient at the eye's step, 13 to 27 eye runs long.
     - serious
     - A wake-up bench with no data and large steps that prints the tail-current and common-mode errors
       left at 2 us. An eye bench that starts with the pins' common mode 10 mV low through .ic, the most
       that the wake-up row allows. One whole wake-up followed by data at tt outside CI.
     - Rows ``wakeup`` and ``eye_after_wakeup``; ``make powerdown`` (doc/crossings.md, Power-down outside
       CI).
   * - The code-step bench was milder than the hazard: 100 ps of skew in one bit order, while 300 ps keeps
       a binary step at 0 or 15 for 1.5 unit intervals and a full LF step moves S's common mode by about
       114 mV.
     - serious
     - The codestep bench steps the codes and back while PRBS7 runs, with the upper bit up to 400 ps early
       or late, on each tap and on both together. The recorded sweep of 90 runs found no bit error and at
       most 17 bits of recovery, so no remedy was built, and its worst case (both taps 15 to 0, upper bits
       100 ps ahead) became a row: 6 bits at tt and 17 at ff_hot_low in the CI run of eafd0e9.
     - ``make codestep`` (doc/crossings.md, Code changes while running); rows ``codestep_errors`` and
       ``codestep_recovery`` at tt and ff_hot_low.
   * - The off-current row never met its worst leakage: ff at 85 C and 1.89 V is in no configuration.
     - serious
     - Off-current row at every locked corner and at ff_hot_low, from a transient that starts with the
       circuit running: 3.5 to 5.2 uA over the locked corners and ff_hot_low in the CI run of eafd0e9. ff,
       85 C, 1.89 V run once outside CI: 5.08 uA, nearly all of it the keeper's, so the tail nodes are not
       clamped.
     - Row ``pd_current``; ``make powerdown``; the planted fault ``pd_switch_open``.
   * - Gain margin was held at 3 of the 256 code pairs.
     - moderate
     - The model prints the least gain margin over all 256 pairs at every corner with its pair. It is at
       (15, 15) at every corner, least at ff_cold_high with 4.17 dB, where the loop bench reads 4.12 dB on
       the transistors (CI run of eafd0e9).
     - Model figures ``model_margin_least_db`` and its codes in the datasheet (Model predictions); row
       ``gain_margin_both`` at ff_cold_high.

Round 4, revision 5
-------------------

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The large-signal figures took their small-signal value from a 50 mVpp sine, already about 2 dB
       compressed at 2.5 GHz, so a bench built that way would pass a circuit compressed at the peak.
     - serious
     - The large-signal bench makes its own small-signal reference, an AC analysis in the same deck, and
       its smallest sine is 5 mVpp, because 10 mVpp is already 0.1 dB down at the peak at tt. The post fails
       the run where the two differ by more than 0.1 dB at either frequency, and two binding rows of the
       configuration hold the same. In the CI run of af29ee3 the 5 mVpp sine lies within 0.03 dB of the
       AC gain at both frequencies at tt and ss_hot_low, and the 1 dB points are 178 mVpp (200 MHz) and
       33 mVpp (peak) at tt, 308 and 75 mVpp at ss_hot_low.
     - ``signoff/largesig.toml`` (rows ``smallest_sine_200mhz``, ``smallest_sine_peak`` and the stretch rows
       of the 1 dB points); tests of the measurement in ``tests/test_largesig.py`` (a known compression
       curve, unequal values in both orders, garbled input).
   * - Current density was checked nowhere: the output stage's 1.65 um m2 vdd bar carried about 10 mA, the S
       straps 2 to 3 mA on 0.45 um of m3, and the corner of the most supply current was in no
       configuration.
     - serious
     - The operating point at ss, 85 C, 1.89 V with low resistance is recorded once with every device's
       current, and every metal strap, bar and riser of the preamp, core, output stage and bias is sized
       from it, with vias to match and each current beside its size in the script's SIZES block. vdd and vss
       now run on m5 in the preamp and on m3 to m5 in the output stage. Each block's layout notes tabulate
       every strap over 1 mA with its ratio (0.97 at most) and IR drop. li1 and single contacts are not held,
       and neither is the kit generator's m1 over each source and drain strip, which stands in
       ``signoff/pending``. The wider S straps cost 5 to 8 MHz of peak, which the line's sections
       (1.187 nH) gave back.
     - ``make current-density`` (doc/crossings.md, Operating point of the most supply current); each block's
       layout notes, Current density; ``signoff/pending`` rows ``current_density`` and ``preamp_s_wiring``.
   * - The noise budget named the wrong devices on the extracted netlists: the renamed resistors read as
       preamp tails and output tail, 19% of the noise power at ff_hot_low.
     - moderate
     - Each device is grouped by the nets that it joins in its own block, read through the hierarchy of
       the netlist that the run simulated. A group that catches nothing, a device that fits no group or
       two, and a term that no device owns each fail the run. At ff_hot_low the resistors that the old
       grouping missed read in their own groups: the output's back-termination 147 uV, R_S 125 uV, the
       input terminations 106 uV and PRE1's loads 90 uV of the 547 uV.
     - ``tests/test_noise_budget.py`` (the grouping on the real extracted netlists, and refusals);
       ``make noise-budget`` (doc/crossings.md).
   * - The S11 bench and every whole-circuit bench have bare pins.
     - minor
     - S11 and the eye at tt with 250 fF from each input pin to ground, beside bare pins, as datasheet
       figures. The S11 bench also stopped one step short of 2.5 GHz, and now takes a point there. At tt
       the pads take S11 from -18.3 to -13.4 dB, worst at 2.5 GHz, and the eye from 122.2 to 121.9 mV with
       no bit error.
     - ``make pad`` (datasheet, Pad capacitance; doc/crossings.md).

