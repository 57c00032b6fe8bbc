# Crossings, mismatch, overdrive and the common-mode fault

This is the record of the runs beside the whole sign-off: the crossing rows, the project's own rows, the
crossings that are no row, the gain margin over 50 mismatch samples, the overdriven input, the noise budget
at ff_hot_low, the common-mode fault, power-down where leakage is highest, the code-change sweep, the
operating point of the most supply current and the pad capacitance at the inputs. Every
figure names its bench, corner and run, and every section written by a make target names the commit of
circuits/ and layout/ that it ran on and the netlists that it simulated.

The crossings, mismatch, overdrive, power-down and code-change sections ran with the bias drawn, so every
block but the line was simulated from its extraction. The noise-budget section groups each device by the nets
that it joins in its own block, so Magic's renamed resistors fall in their own groups.

## Rows at the crossings

The crossing rows of signoff/crossings.toml, from the CI run of .ci/run on a clean clone of af29ee3, with every
block but the line extracted. The limits are the specification's, except those of headroom, divider_switch,
pd_current, wakeup, eye_after_wakeup, codestep_errors and codestep_recovery, which are the project's. The last
five are held at ff_hot_low alone.

| Row | Figure | Limit | ff_cold_high | ff_hot_low |
|---|---|---|---|---|
| function | eye.bit_errors | at most 0 | 0 | 0 |
| peak_boost | ac.boost_db | at least 8 dB | 10.77 | 10.54 |
| peak_frequency | ac.peak_ghz | 2.2 to 2.8 GHz | 2.3 | 2.728 |
| lf_secondary_peak | ac.lf_secondary_db | at least 6 dB | 10.72 | 7.748 |
| gain_margin_both | loop.margin_both_db | at least 3 dB | 4.141 | 4.611 |
| gain_margin_lf | loop.margin_lf_db | at least 3 dB | 8.248 | 9.096 |
| gain_margin_hf | loop.margin_hf_db | at least 3 dB | 10.14 | 8.857 |
| settling_both | step.settle_both_ns | at most 5 ns | 1.455 | 1.297 |
| settling_lf | step.settle_lf_ns | at most 5 ns | 1.924 | 0.8472 |
| settling_hf | step.settle_hf_ns | at most 5 ns | 2.014 | 0.7083 |
| eye_opening | eye.eye_mv | at least 60 mV | 110.7 | 78.8 |
| noise | noise.in_rms_uv | at most 600 uV | 309.9 | 547.1 |
| model_agreement | model.boost_error_db | at most 1 dB | 0.0003093 | 0.0003007 |
| boost_stretch | ac.boost_db | at least 12 dB (stretch) | 10.77 (missed) | 10.54 (missed) |
| headroom | headroom.headroom_mv | at least 50 mV | 529 | 260.8 |
| divider_switch | headroom.divider_switch_mv | at most 2 mV | 0.7188 | 1.103 |
| pd_current | pdoff.off_current_ua | at most 20 uA |  | 4.599 |
| wakeup | wakeup.wake_us | at most 2 us |  | 0.4049 |
| eye_after_wakeup | eye_wake.bit_errors | at most 0 |  | 0 |
| codestep_errors | codestep.bit_errors | at most 0 |  | 0 |
| codestep_recovery | codestep.recovery_bits | at most 40 bits |  | 18 |

The rows that the specification holds at the typical corner alone (function_typical, power, eye_mismatch and
gain_margin_mismatch) are not in signoff/crossings.toml, since neither crossing is typical.

## Headroom

The headroom row at every locked corner and crossing row, from the same CI run. Each figure is the least Vds
less Vdsat (Vsd less |Vdsat| for the bias block's PMOS outputs) of its group, in mV, and the row takes the
least of all. The least device is PRE1's tail everywhere. The last column is the larger drop of the two
common-mode divider switches with pd low, the row divider_switch.

| Corner | headroom_mv | pre | buf | out | daclf | dachf | bias | divider_switch_mv |
|---|---|---|---|---|---|---|---|---|
| tt | 346.4 | 346.4 | 519.7 | 558.9 | 493.6 | 570.5 | 838.7 | 0.8996 |
| ss_cold | 286.2 | 286.2 | 493.7 | 513.8 | 468.1 | 527.3 | 777.7 | 0.8858 |
| ss_hot | 240.8 | 240.8 | 355.7 | 411.3 | 348 | 434.6 | 735.1 | 0.854 |
| ff_cold | 481.7 | 481.7 | 672 | 732.9 | 633 | 702.5 | 933.9 | 0.9587 |
| ss_hot_low | 160.6 | 160.6 | 208.9 | 283.6 | 200.3 | 311 | 633.7 | 1.139 |
| ff_cold_high | 529 | 529 | 764.3 | 807.2 | 720.4 | 776.2 | 996.5 | 0.7188 |
| ff_hot_low | 260.8 | 260.8 | 345.9 | 391.9 | 311 | 411.9 | 688.5 | 1.103 |

## Mismatch rows

Ten fixed-seed samples each, from the same CI run. Sigma is the sample standard deviation.

| Row | Figure | Limit | Least | Greatest | Sigma |
|---|---|---|---|---|---|
| boost_mismatch_ss_hot_low (project) | ac.boost_db at ss_hot_low | at least 8 dB | 8.939 | 9.323 | 0.1297 |
| gain_margin_mismatch_ff_cold_high (project) | loop.margin_both_db at ff_cold_high | at least 3 dB | 4.052 | 4.56 | 0.159 |
| gain_margin_mismatch | loop.margin_both_db at tt | at least 3 dB | 4.23 | 4.62 | 0.1247 |
| eye_mismatch | eye.eye_mv at tt | at least 60 mV | 117.1 | 124.5 | 2.354 |

## Crossings that are no row

`make crossings` runs the benches ac, loop, step, noise, s11, startup, headroom, pdoff, wakeup and eye once at each case. The
skewed corners run at both supplies, since neither is worst for every figure: the low supply gives the least
headroom and boost, and the high one the least gain margin. signoff's corners tie res and cap together, so
the two split-passive cases run through runs/crossings.py on the deck that signoff sim built at ss_hot_low
and ff_cold_high, with the kit's capacitance files of the other corner swapped in, under signoff's
.spiceinit, with the same post scripts. Run that way with nothing swapped, the ac deck at ss_hot_low gave
signoff sim's own figures to the last digit (checked on the first circuit). "(missed)" would mark a figure outside a row that holds at
every corner; none is.

<!-- begin: generated by runs/crossings.py, do not edit -->
Circuit: circuits/ and layout/ as committed in a54d321, extracted bias, core, output, preamp netlists. Every column is one run of each bench at that case, with no mismatch.

| Case | Transistors, supply, temperature, passives | Run |
|---|---|---|
| ss_cold_low | ss, 1.71 V, -20 C, res low, cap low | signoff sim runs/crossings_more.toml |
| ff_hot_high | ff, 1.71 V, 85 C, res high, cap high | signoff sim runs/crossings_more.toml |
| sf_cold_1v71 | sf, 1.71 V, -20 C, res typical, cap typical | signoff sim runs/crossings_more.toml |
| sf_cold_1v89 | sf, 1.89 V, -20 C, res typical, cap typical | signoff sim runs/crossings_more.toml |
| sf_hot_1v71 | sf, 1.71 V, 85 C, res typical, cap typical | signoff sim runs/crossings_more.toml |
| sf_hot_1v89 | sf, 1.89 V, 85 C, res typical, cap typical | signoff sim runs/crossings_more.toml |
| fs_cold_1v71 | fs, 1.71 V, -20 C, res typical, cap typical | signoff sim runs/crossings_more.toml |
| fs_cold_1v89 | fs, 1.89 V, -20 C, res typical, cap typical | signoff sim runs/crossings_more.toml |
| fs_hot_1v71 | fs, 1.71 V, 85 C, res typical, cap typical | signoff sim runs/crossings_more.toml |
| fs_hot_1v89 | fs, 1.89 V, 85 C, res typical, cap typical | signoff sim runs/crossings_more.toml |
| split_ss | ss, 1.71 V, 85 C, res low, cap high | runs/crossings.py: the deck of signoff sim at ss_hot_low, capacitance files swapped, ngspice and the post script |
| split_ff | ff, 1.89 V, -20 C, res high, cap low | runs/crossings.py: the deck of signoff sim at ff_cold_high, capacitance files swapped, ngspice and the post script |

| Figure | ss_cold_low | ff_hot_high | sf_cold_1v71 | sf_cold_1v89 | sf_hot_1v71 | sf_hot_1v89 | fs_cold_1v71 | fs_cold_1v89 | fs_hot_1v71 | fs_hot_1v89 | split_ss | split_ff |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ac.boost_db | 10.14 | 10.28 | 10.22 | 11.08 | 10.01 | 10.62 | 10.24 | 11.12 | 10.06 | 10.71 | 8.938 | 11.07 |
| ac.peak_ghz | 2.718 | 2.281 | 2.478 | 2.491 | 2.462 | 2.473 | 2.464 | 2.478 | 2.447 | 2.459 | 2.389 | 2.565 |
| ac.lf_secondary_db | 7.76 | 10.68 | 9.169 | 9.479 | 9.302 | 9.522 | 9.369 | 9.677 | 9.51 | 9.731 | 8.82 | 9.378 |
| loop.margin_both_db | 4.728 | 4.353 | 4.566 | 4.135 | 4.638 | 4.322 | 4.514 | 4.078 | 4.565 | 4.236 | 5.354 | 4.078 |
| loop.margin_lf_db | 9.456 | 8.453 | 8.892 | 8.458 | 8.929 | 8.606 | 8.863 | 8.425 | 8.903 | 8.573 | 9.974 | 8.138 |
| loop.margin_hf_db | 9.226 | 10.32 | 10 | 9.51 | 9.909 | 9.537 | 9.983 | 9.489 | 9.892 | 9.513 | 10.02 | 9.862 |
| loop.tap_ratio | 1.027 | 0.8064 | 0.8802 | 0.8859 | 0.8933 | 0.8983 | 0.879 | 0.8847 | 0.8924 | 0.8974 | 0.9946 | 0.82 |
| step.settle_both_ns | 1.073 | 0.9167 | 0.8174 | 0.8135 | 1.157 | 1.205 | 0.8146 | 0.8087 | 1.204 | 1.211 | 1.287 | 1.398 |
| step.settle_lf_ns | 0.7873 | 0.8774 | 1.22 | 1.224 | 0.8209 | 0.8186 | 1.226 | 1.284 | 0.8333 | 0.8298 | 0.9405 | 1.856 |
| step.settle_hf_ns | 0.6969 | 0.945 | 1.31 | 1.366 | 0.7344 | 0.7333 | 1.319 | 1.382 | 0.7422 | 0.7404 | 0.7881 | 1.986 |
| noise.in_rms_uv | 416.5 | 481 | 374.5 | 356.8 | 474.4 | 454.2 | 372.1 | 354.8 | 474.2 | 453.8 | 537.2 | 301.9 |
| s11.s11_db | -16.83 | -17.08 | -18.31 | -18.26 | -18.33 | -18.3 | -18.31 | -18.26 | -18.36 | -18.32 | -17.4 | -17.27 |
| startup.start_us | 1.437 | 1.177 | 1.389 | 1.163 | 1.199 | 1.104 | 1.375 | 1.161 | 1.204 | 1.103 | 1.211 | 1.138 |
| headroom.headroom_mv | 232.7 | 338.7 | 343 | 463.9 | 283.7 | 402.9 | 281.8 | 401.8 | 221 | 339.2 | 160.6 | 529 |
| headroom.headroom_pre_mv | 232.7 | 338.7 | 343 | 463.9 | 283.7 | 402.9 | 281.8 | 401.8 | 221 | 339.2 | 160.6 | 529 |
| headroom.headroom_buf_mv | 398.3 | 484.1 | 558.3 | 708 | 404.1 | 549 | 465.9 | 614.5 | 314.7 | 457.8 | 208.9 | 764.3 |
| headroom.headroom_out_mv | 431.7 | 513.8 | 569.3 | 727 | 445.7 | 600.1 | 502 | 658.8 | 376.5 | 529.6 | 283.6 | 807.2 |
| headroom.headroom_daclf_mv | 374.8 | 444.5 | 509.3 | 663.8 | 374.4 | 524.6 | 440.9 | 594.4 | 305.9 | 454.7 | 200.3 | 720.4 |
| headroom.headroom_dachf_mv | 449.1 | 523.9 | 572 | 728.3 | 466 | 619.1 | 503.8 | 659.2 | 397.9 | 549.8 | 311 | 776.2 |
| headroom.headroom_bias_mv | 712.1 | 782.4 | 803.9 | 979.7 | 750.8 | 925.8 | 741.8 | 917.6 | 688.5 | 863.4 | 633.7 | 996.5 |
| headroom.divider_switch_mv | 1.181 | 0.8269 | 1.019 | 0.9413 | 0.9666 | 0.9329 | 0.8642 | 0.82 | 0.9191 | 0.9367 | 1.139 | 0.7188 |
| pdoff.off_current_ua | 4.828 | 3.488 | 4.085 | 4.507 | 3.923 | 4.324 | 4.103 | 4.523 | 3.959 | 4.366 | 4.624 | 3.941 |
| wakeup.wake_us | 0.6487 | 0.4478 | 0.6257 | 0.4164 | 0.4636 | 0.3874 | 0.5811 | 0.4028 | 0.4433 | 0.3629 | 0.4495 | 0.4155 |
| wakeup.cm_error_2us_mv | 0.6023 | 0.1621 | 0.5429 | 0.4954 | 0.3588 | 0.3126 | 0.4443 | 0.3992 | 0.3543 | 0.3362 | 0.5046 | 0.3934 |
| eye.eye_mv | 101.2 | 110.5 | 108.9 | 117.2 | 123.1 | 131 | 108.8 | 116.9 | 123.4 | 131.2 | 110.2 | 116.5 |
| eye.bit_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| eye.power_mw | 62.04 | 50.11 | 47.55 | 55.23 | 62.09 | 71.71 | 47.93 | 55.73 | 62.34 | 72.14 | 82.26 | 45.26 |
<!-- end: generated by runs/crossings.py -->

## Gain margin with mismatch at tt

`make mismatch` runs the loop bench at tt with 50 fixed-seed mismatch samples.

<!-- begin: generated by runs/mismatch.py, do not edit -->
Run: signoff sim signoff/mamdle.toml loop --corner tt --samples 50 (signoff's fixed seeds), on circuits/ and layout/ as committed in a54d321, extracted bias, core, output, preamp netlists. The first column is the same bench without mismatch.

| Figure | No mismatch | Least | Mean | Sigma | Greatest | Samples under 3 dB |
|---|---|---|---|---|---|---|
| loop.margin_both_db | 4.32 | 3.997 | 4.352 | 0.1659 | 4.775 | 0 |
| loop.margin_lf_db | 8.663 | 8.356 | 8.7 | 0.177 | 9.178 | 0 |
| loop.margin_hf_db | 9.674 | 9.283 | 9.71 | 0.1838 | 10.12 | 0 |
| loop.tap_ratio | 0.8902 | 0.8754 | 0.8903 | 0.006819 | 0.9117 |  |

The least margin_both_db, 3.997 dB, is sample 44. Sigma is the sample standard deviation over the 50 samples.
<!-- end: generated by runs/mismatch.py -->

## Overdriven input

`make overdrive` runs benches/overdrive.sp: the eye bench's PRBS7, channel and coupling at 1.6 Vpp differential
into a matched load (3.2 Vpp EMF behind 100 ohm), then back at the normal 400 mVpp (800 mVpp EMF), with the eye
bench beside it at each corner.

<!-- begin: generated by runs/overdrive.py, do not edit -->
Run: signoff sim runs/overdrive.toml overdrive eye --corner tt,ss_hot_low,ff_hot_low, on circuits/ and layout/ as committed in a54d321, extracted bias, core, output, preamp netlists. The overdrive bench sends the eye bench's PRBS7 at 5 Gb/s through its channel and coupling at 1.6 Vpp differential into a matched load for 381 bits, then at the normal 400 mVpp for 381 bits. A bit is back in the normal eye when its sample at the normal eye's phase is no more than 5% of that eye short of the least one or the greatest zero of the last pattern.

| Figure | tt | ss_hot_low | ff_hot_low |
|---|---|---|---|
| overdrive.overdriven_eye_mv: inner eye of the overdriven stretch after its first pattern (mV) | 133.9 | 166.8 | 151.8 |
| overdrive.overdriven_bit_errors: bit errors of that stretch | 0 | 0 | 0 |
| overdrive.normal_eye_mv: inner eye of the last pattern at the normal swing (mV) | 122.5 | 99.52 | 78.82 |
| overdrive.recovery_ns: from the first normal bit to the first bit after which every bit is back in the normal eye (ns) | 0.2 | 0.2 | 0.2 |
| overdrive.recovery_bit_errors: bit errors from the first normal bit to the end | 0 | 0 | 0 |
| eye.eye_mv: inner eye of the eye bench at the normal swing throughout (mV) | 122.2 | 99.48 | 78.8 |
| eye.bit_errors: bit errors of the eye bench | 0 | 0 | 0 |
<!-- end: generated by runs/overdrive.py -->

On the earlier run of 3589d9e, with the core alone drawn, a 2% band still gave a recovery of one bit at all
three corners (measure.eye.recovery on that run's raw files), and no band at all gave 244 bits at tt and 192
at ss_hot_low and ff_hot_low: a shift of under 2% of the normal eye lasted well into the normal stretch. Its
cause was not traced; the 1 us time constant of the input coupling is a candidate. Those two readings were
not repeated on the run above.

## Noise budget at ff_hot_low

Noise is highest at ff_hot_low, where the low poly resistance and 85 C leave the preamp its least gain, so
every later stage counts for more at the input. `make noise-budget` splits the noise bench there into its
terms.

<!-- begin: generated by runs/noise_budget.py, do not edit -->
Run: signoff sim signoff/crossings.toml noise --corner ff_hot_low, then the same deck with one summary point, on circuits/ and layout/ as committed in a54d321, extracted bias, core, output, preamp netlists. Each term is the integral of that group's noise from 10 MHz to 5 GHz, referred to the source EMF. The terms add in power to 547 uV, against 547 uV for the whole. Devices are grouped by the nets that they join in their own block, read from the netlist that the run simulated.

| Term | Devices | uV rms | Share of the power |
|---|---|---|---|
| output pair | 2 | 266 | 23.7% |
| PRE1 pair | 2 | 198 | 13.2% |
| PRE2 pair | 2 | 160 | 8.5% |
| output back-termination | 8 | 147 | 7.2% |
| LF tap pair | 2 | 141 | 6.6% |
| line terminations | 4 | 140 | 6.5% |
| load resistor | 1 | 138 | 6.3% |
| HF tap pair | 2 | 133 | 5.9% |
| buffer pair | 2 | 133 | 5.9% |
| R_S loads | 4 | 125 | 5.2% |
| input terminations | 8 | 106 | 3.7% |
| source resistors | 2 | 99 | 3.3% |
| PRE1 loads | 6 | 90 | 2.7% |
| line inductor loss | 16 | 59 | 1.2% |
| output tail | 2 | 1 | 0.0% |
| buffer tail | 2 | 1 | 0.0% |
| tail_dacs | 40 | 1 | 0.0% |
| preamp tails and common mode | 82 | 1 | 0.0% |
| tap-code and pd ties and source reference | 14 | 0 | 0.0% |
| bias | 23 | 0 | 0.0% |
| dummies | 16 | 0 | 0.0% |
<!-- end: generated by runs/noise_budget.py -->

## Common-mode divider 20% low

The inputs are AC-coupled outside the IP, so the preamp's common-mode divider alone sets the input pins' bias
and PRE1's input common mode. tests/faults/vcm_low.patch takes the common-mode tap one unit down the
divider's bottom leg, in the preamp's schematic and layout alike, so that the divider reads 70.5 um over
110 um of poly, about 0.61 of vdd against 0.76. On a copy of the project with the patch applied by
`patch -p1` and `make -B layout extracted` run, the preamp still passed DRC and LVS, and
`signoff sim signoff/mamdle.toml headroom --corner C` gave, with the extracted preamp, core and output:

| Corner | headroom_mv clean | headroom_mv with the fault | Caught |
|---|---|---|---|
| tt | 346.8 | 117.9 | no |
| ss_cold | 286.7 | 72.17 | no |
| ss_hot | 241.2 | 29.47 | yes |
| ff_cold | 482.1 | 237.1 | no |
| ss_hot_low | 161.1 | -35.29 | yes |

The clean column is the CI run of e73d31e, before the keeper and the divider's switches were added. The least
device with the fault is PRE1's tail. The headroom row catches it at the two hot slow corners, so
signoff/mamdle.toml plants it as the fault vcm_low with fails = "spec:headroom", and CI reports it caught. The
crossing rows and the other benches were not run with the fault.

Since the keeper was added, the fault's divider reads about 0.61 of vdd while the keeper, which keeps the old
ratio at ten times the resistance, lifts vcm to about 0.625 of vdd. In the CI run of af29ee3 the fault run of
the headroom row read -16.3 mV at ss_hot_low and stayed above 50 mV at the other four locked corners (the
highest 264.6 mV), so the row still catches it, now at one corner. Its build is now the preamp's alone.

## Power-down outside CI

Leakage is highest with fast transistors at 85 C and 1.89 V, which no configuration of CI holds. In power-down
about 5 mm of NMOS tail and mirror width and 2.4 mm of PMOS bias width stand with most of vdd across them.
`make powerdown` runs the off-current and wake-up benches there, and one whole wake-up followed by data at tt.

<!-- begin: generated by runs/powerdown.py, do not edit -->
Runs: signoff sim runs/powerdown.toml with each bench below at its corner, on circuits/ and layout/ as committed in a54d321. The off current and the wake-up are run at ff_hot_1v89 (ff, 1.89 V, 85 C, res low, cap low), where leakage is highest and no configuration of CI goes. The wake-up with data runs at tt: pd falls at 100 ns, the input stays at its mean level for 2 us after that, and PRBS7 at 5 Gb/s then runs through the bench channel for two patterns, of which the second is measured as in the eye bench, at the eye bench's 4 ps largest step throughout.

| Bench | Corner | Netlists | Figure | Value |
|---|---|---|---|---|
| pdoff | ff_hot_1v89 | extracted bias, core, output, preamp | supply current with pd high (uA) | 5.088 |
| pdoff | ff_hot_1v89 | extracted bias, core, output, preamp | supply current before pd rises (mA) | 48.44 |
| wakeup | ff_hot_1v89 | extracted bias, core, output, preamp | from pd falling until every tail is within 1% and the pins within 10 mV (us) | 0.349 |
| wakeup | ff_hot_1v89 | extracted bias, core, output, preamp | largest tail-current error 2 us after pd falls (%) | 0.00957 |
| wakeup | ff_hot_1v89 | extracted bias, core, output, preamp | pins' common-mode error 2 us after pd falls (mV) | 0.2642 |
| wake_eye | tt | extracted bias, core, output, preamp | inner eye of the second pattern of data after waking (mV) | 122.2 |
| wake_eye | tt | extracted bias, core, output, preamp | bit errors of that pattern | 0 |
<!-- end: generated by runs/powerdown.py -->

## Code changes while running

`make codestep` steps the tap codes while PRBS7 runs through the bench channel, at ff_hot_low and ff_cold_high.

<!-- begin: generated by runs/codestep.py, do not edit -->
Run: signoff sim of the codestep bench (benches/codestep.sp) once a case, on runs/codestep.toml with circuits/ and layout/ as committed in a54d321, extracted bias, core, output, preamp netlists, no mismatch. PRBS7 at 5 Gb/s and 400 mVpp runs through the bench channel. After one pattern to settle and one at code pair A, the lower three bits of each stepping tap move to B at a bit boundary, B holds for 191 bits, and the codes step back for 64 more bits. The upper bit (code3) moves the skew before the lower bits (first) or after them (last). Every bit is sampled at the best phase of the pattern at A. Recovery is counted from the first pin edge of each step to the last bit that lies more than 5% of that code's eye from the same pattern position at that code, settled (the pattern at A, or the last 64 bits at B). The step to B is judged on the bits whose pattern position those 64 bits hold, which are the first 64 after it. Bit errors count from the first step to the end, decided at 0 V.

| Corner | Case | Skew (ps) | Upper bit | Bit errors | Recovery up (bits) | Recovery back (bits) | Eye A (mV) | Eye B (mV) | S common-mode step (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low | LF 7 to 8, HF at 15 | 0 | together | 0 | 0 | 0 | 90.41 | 88.16 | -52.85 |
| ff_hot_low | LF 7 to 8, HF at 15 | 100 | first | 0 | 2 | 2 | 90.41 | 88.16 | -118.8 |
| ff_hot_low | LF 7 to 8, HF at 15 | 100 | last | 0 | 2 | 0 | 90.41 | 88.16 | -123.9 |
| ff_hot_low | LF 7 to 8, HF at 15 | 200 | first | 0 | 0 | 2 | 90.41 | 88.16 | -129 |
| ff_hot_low | LF 7 to 8, HF at 15 | 200 | last | 0 | 2 | 0 | 90.41 | 88.16 | -120.4 |
| ff_hot_low | LF 7 to 8, HF at 15 | 300 | first | 0 | 2 | 3 | 90.41 | 88.16 | -125 |
| ff_hot_low | LF 7 to 8, HF at 15 | 300 | last | 0 | 3 | 0 | 90.41 | 88.16 | -120.4 |
| ff_hot_low | LF 7 to 8, HF at 15 | 400 | first | 0 | 0 | 3 | 90.41 | 88.16 | -128.5 |
| ff_hot_low | LF 7 to 8, HF at 15 | 400 | last | 0 | 3 | 0 | 90.41 | 88.16 | -120.4 |
| ff_hot_low | LF 15 to 0, HF at 15 | 0 | together | 0 | 3 | 3 | 78.8 | 54.72 | 149.8 |
| ff_hot_low | LF 15 to 0, HF at 15 | 100 | first | 0 | 4 | 4 | 78.8 | 54.72 | 149 |
| ff_hot_low | LF 15 to 0, HF at 15 | 100 | last | 0 | 3 | 3 | 78.8 | 54.72 | 149.1 |
| ff_hot_low | LF 15 to 0, HF at 15 | 200 | first | 0 | 3 | 4 | 78.8 | 54.72 | 149 |
| ff_hot_low | LF 15 to 0, HF at 15 | 200 | last | 0 | 4 | 3 | 78.8 | 54.72 | 149.1 |
| ff_hot_low | LF 15 to 0, HF at 15 | 300 | first | 0 | 4 | 5 | 78.8 | 54.72 | 149 |
| ff_hot_low | LF 15 to 0, HF at 15 | 300 | last | 0 | 4 | 3 | 78.8 | 54.72 | 149.1 |
| ff_hot_low | LF 15 to 0, HF at 15 | 400 | first | 0 | 4 | 5 | 78.8 | 54.72 | 149 |
| ff_hot_low | LF 15 to 0, HF at 15 | 400 | last | 0 | 4 | 3 | 78.8 | 54.72 | 149.1 |
| ff_hot_low | HF 7 to 8, LF at 15 | 0 | together | 0 | 0 | 0 | 94.42 | 91.45 | -55.99 |
| ff_hot_low | HF 7 to 8, LF at 15 | 100 | first | 0 | 0 | 2 | 94.42 | 91.45 | -98.6 |
| ff_hot_low | HF 7 to 8, LF at 15 | 100 | last | 0 | 0 | 0 | 94.42 | 91.45 | -98.71 |
| ff_hot_low | HF 7 to 8, LF at 15 | 200 | first | 0 | 0 | 2 | 94.42 | 91.45 | -107.1 |
| ff_hot_low | HF 7 to 8, LF at 15 | 200 | last | 0 | 3 | 0 | 94.42 | 91.45 | -96.52 |
| ff_hot_low | HF 7 to 8, LF at 15 | 300 | first | 0 | 2 | 3 | 94.42 | 91.45 | -98.07 |
| ff_hot_low | HF 7 to 8, LF at 15 | 300 | last | 0 | 4 | 0 | 94.42 | 91.45 | -96.52 |
| ff_hot_low | HF 7 to 8, LF at 15 | 400 | first | 0 | 0 | 3 | 94.42 | 91.45 | -106.4 |
| ff_hot_low | HF 7 to 8, LF at 15 | 400 | last | 0 | 4 | 0 | 94.42 | 91.45 | -96.52 |
| ff_hot_low | HF 15 to 0, LF at 15 | 0 | together | 0 | 3 | 2 | 78.8 | 56.02 | 104.2 |
| ff_hot_low | HF 15 to 0, LF at 15 | 100 | first | 0 | 4 | 3 | 78.8 | 56.02 | 104.2 |
| ff_hot_low | HF 15 to 0, LF at 15 | 100 | last | 0 | 4 | 3 | 78.8 | 56.02 | 104.2 |
| ff_hot_low | HF 15 to 0, LF at 15 | 200 | first | 0 | 4 | 1 | 78.8 | 56.02 | 104.2 |
| ff_hot_low | HF 15 to 0, LF at 15 | 200 | last | 0 | 4 | 2 | 78.8 | 56.02 | 104.2 |
| ff_hot_low | HF 15 to 0, LF at 15 | 300 | first | 0 | 5 | 4 | 78.8 | 56.02 | 104.2 |
| ff_hot_low | HF 15 to 0, LF at 15 | 300 | last | 0 | 4 | 3 | 78.8 | 56.02 | 104.2 |
| ff_hot_low | HF 15 to 0, LF at 15 | 400 | first | 0 | 5 | 3 | 78.8 | 56.02 | 104.2 |
| ff_hot_low | HF 15 to 0, LF at 15 | 400 | last | 0 | 4 | 3 | 78.8 | 56.02 | 104.2 |
| ff_hot_low | both 15 to 0 | 0 | together | 0 | 16 | 5 | 78.8 | 3.827 | 248.8 |
| ff_hot_low | both 15 to 0 | 100 | first | 0 | 17 | 4 | 78.8 | 3.827 | 248.1 |
| ff_hot_low | both 15 to 0 | 100 | last | 0 | 16 | 5 | 78.8 | 3.827 | 248.1 |
| ff_hot_low | both 15 to 0 | 200 | first | 0 | 17 | 4 | 78.8 | 3.827 | 248.1 |
| ff_hot_low | both 15 to 0 | 200 | last | 0 | 16 | 5 | 78.8 | 3.827 | 248.1 |
| ff_hot_low | both 15 to 0 | 300 | first | 0 | 18 | 5 | 78.8 | 3.827 | 248.1 |
| ff_hot_low | both 15 to 0 | 300 | last | 0 | 16 | 5 | 78.8 | 3.827 | 248.1 |
| ff_hot_low | both 15 to 0 | 400 | first | 0 | 17 | 5 | 78.8 | 3.827 | 248.1 |
| ff_hot_low | both 15 to 0 | 400 | last | 0 | 16 | 5 | 78.8 | 3.827 | 248.1 |
| ff_cold_high | LF 7 to 8, HF at 15 | 0 | together | 0 | 0 | 2 | 115.5 | 115.2 | -75.99 |
| ff_cold_high | LF 7 to 8, HF at 15 | 100 | first | 0 | 0 | 2 | 115.5 | 115.2 | -127.4 |
| ff_cold_high | LF 7 to 8, HF at 15 | 100 | last | 0 | 0 | 2 | 115.5 | 115.2 | -108.6 |
| ff_cold_high | LF 7 to 8, HF at 15 | 200 | first | 0 | 2 | 3 | 115.5 | 115.2 | -125.4 |
| ff_cold_high | LF 7 to 8, HF at 15 | 200 | last | 0 | 3 | 2 | 115.5 | 115.2 | -108.8 |
| ff_cold_high | LF 7 to 8, HF at 15 | 300 | first | 0 | 3 | 3 | 115.5 | 115.2 | -122.3 |
| ff_cold_high | LF 7 to 8, HF at 15 | 300 | last | 0 | 0 | 2 | 115.5 | 115.2 | -108.8 |
| ff_cold_high | LF 7 to 8, HF at 15 | 400 | first | 0 | 4 | 4 | 115.5 | 115.2 | -124.3 |
| ff_cold_high | LF 7 to 8, HF at 15 | 400 | last | 0 | 4 | 4 | 115.5 | 115.2 | -108.8 |
| ff_cold_high | LF 15 to 0, HF at 15 | 0 | together | 0 | 2 | 3 | 110.7 | 112.6 | -135.8 |
| ff_cold_high | LF 15 to 0, HF at 15 | 100 | first | 0 | 2 | 3 | 110.7 | 112.6 | -128 |
| ff_cold_high | LF 15 to 0, HF at 15 | 100 | last | 0 | 3 | 4 | 110.7 | 112.6 | -132.6 |
| ff_cold_high | LF 15 to 0, HF at 15 | 200 | first | 0 | 3 | 4 | 110.7 | 112.6 | -121.7 |
| ff_cold_high | LF 15 to 0, HF at 15 | 200 | last | 0 | 3 | 4 | 110.7 | 112.6 | -121 |
| ff_cold_high | LF 15 to 0, HF at 15 | 300 | first | 0 | 2 | 4 | 110.7 | 112.6 | 118.2 |
| ff_cold_high | LF 15 to 0, HF at 15 | 300 | last | 0 | 3 | 4 | 110.7 | 112.6 | 118.2 |
| ff_cold_high | LF 15 to 0, HF at 15 | 400 | first | 0 | 3 | 5 | 110.7 | 112.6 | 118.2 |
| ff_cold_high | LF 15 to 0, HF at 15 | 400 | last | 0 | 4 | 5 | 110.7 | 112.6 | -120.2 |
| ff_cold_high | HF 7 to 8, LF at 15 | 0 | together | 0 | 0 | 2 | 114.1 | 113.7 | -74.57 |
| ff_cold_high | HF 7 to 8, LF at 15 | 100 | first | 0 | 0 | 2 | 114.1 | 113.7 | -107.6 |
| ff_cold_high | HF 7 to 8, LF at 15 | 100 | last | 0 | 0 | 2 | 114.1 | 113.7 | -88.97 |
| ff_cold_high | HF 7 to 8, LF at 15 | 200 | first | 0 | 2 | 3 | 114.1 | 113.7 | -105 |
| ff_cold_high | HF 7 to 8, LF at 15 | 200 | last | 0 | 0 | 2 | 114.1 | 113.7 | -88.92 |
| ff_cold_high | HF 7 to 8, LF at 15 | 300 | first | 0 | 2 | 3 | 114.1 | 113.7 | -102.8 |
| ff_cold_high | HF 7 to 8, LF at 15 | 300 | last | 0 | 0 | 2 | 114.1 | 113.7 | -88.92 |
| ff_cold_high | HF 7 to 8, LF at 15 | 400 | first | 0 | 2 | 4 | 114.1 | 113.7 | -104 |
| ff_cold_high | HF 7 to 8, LF at 15 | 400 | last | 0 | 0 | 2 | 114.1 | 113.7 | -88.92 |
| ff_cold_high | HF 15 to 0, LF at 15 | 0 | together | 0 | 2 | 3 | 110.7 | 114.8 | -128.9 |
| ff_cold_high | HF 15 to 0, LF at 15 | 100 | first | 0 | 2 | 3 | 110.7 | 114.8 | -120.1 |
| ff_cold_high | HF 15 to 0, LF at 15 | 100 | last | 0 | 0 | 3 | 110.7 | 114.8 | -123.1 |
| ff_cold_high | HF 15 to 0, LF at 15 | 200 | first | 0 | 0 | 4 | 110.7 | 114.8 | -114.2 |
| ff_cold_high | HF 15 to 0, LF at 15 | 200 | last | 0 | 0 | 4 | 110.7 | 114.8 | -114.3 |
| ff_cold_high | HF 15 to 0, LF at 15 | 300 | first | 0 | 0 | 4 | 110.7 | 114.8 | -101.4 |
| ff_cold_high | HF 15 to 0, LF at 15 | 300 | last | 0 | 0 | 4 | 110.7 | 114.8 | -107.2 |
| ff_cold_high | HF 15 to 0, LF at 15 | 400 | first | 0 | 0 | 5 | 110.7 | 114.8 | -98.46 |
| ff_cold_high | HF 15 to 0, LF at 15 | 400 | last | 0 | 0 | 4 | 110.7 | 114.8 | -115 |
| ff_cold_high | both 15 to 0 | 0 | together | 0 | 4 | 5 | 110.7 | 88.44 | -263.5 |
| ff_cold_high | both 15 to 0 | 100 | first | 0 | 3 | 5 | 110.7 | 88.44 | -253.5 |
| ff_cold_high | both 15 to 0 | 100 | last | 0 | 4 | 5 | 110.7 | 88.44 | -255.1 |
| ff_cold_high | both 15 to 0 | 200 | first | 0 | 4 | 6 | 110.7 | 88.44 | -240.1 |
| ff_cold_high | both 15 to 0 | 200 | last | 0 | 4 | 5 | 110.7 | 88.44 | -234.7 |
| ff_cold_high | both 15 to 0 | 300 | first | 0 | 4 | 6 | 110.7 | 88.44 | -215.7 |
| ff_cold_high | both 15 to 0 | 300 | last | 0 | 5 | 6 | 110.7 | 88.44 | -222.7 |
| ff_cold_high | both 15 to 0 | 400 | first | 0 | 5 | 7 | 110.7 | 88.44 | -207.3 |
| ff_cold_high | both 15 to 0 | 400 | last | 0 | 5 | 6 | 110.7 | 88.44 | -224.6 |

The worst case is both 15 to 0 at ff_hot_low, skew 300 ps with the upper bit first: 0 bit errors and a recovery of 18 bits.
<!-- end: generated by runs/codestep.py -->

## Operating point of the most supply current

The supply current is highest with slow transistors at 85 C and 1.89 V with low poly resistance, because the
bias outputs rise with vdd and the loads, terminations and R_S take the most current there. No configuration
of CI holds that corner. `make current-density` runs it once, and the drawn blocks' straps are sized from its
currents (layout notes, Current density).

<!-- begin: generated by runs/current_density.py, do not edit -->
Run: signoff sim runs/current_density.toml supply_op --corner ss_hot_1v89 (ss, 1.89 V, 85 C, res low, cap low), on circuits/ and layout/ as committed in a54d321, extracted bias, core, output, preamp netlists. Both taps are at full code and the pins rest on a quiet, AC-coupled 100 ohm source. Each current is the average from 3.5 to 4 us of a transient from power-up. The supply takes 50.58 mA. Every device's current is in build/current_density/currents.csv; the table lists each branch of 0.3 mA or more, by schematic instance (transistors) or Magic's instance (resistor units).

| Block | Device | Kind | Current (mA) |
|---|---|---|---|
| pre | xmt1 | mosfet | 12.938 |
| pre | xmt2 | mosfet | 6.502 |
| pre | xm1n | mosfet | 6.469 |
| pre | xm1p | mosfet | 6.469 |
| pre | xm2n | mosfet | 3.251 |
| pre | xm2p | mosfet | 3.251 |
| pre | x85.x0 | resistor | 3.143 |
| pre | x49.x0 | resistor | 3.143 |
| pre | x241.x0 | resistor | 3.143 |
| pre | x462.x0 | resistor | 3.143 |
| pre | x60.x0 | resistor | 2.156 |
| pre | x540.x0 | resistor | 2.156 |
| pre | x169.x0 | resistor | 2.156 |
| pre | x358.x0 | resistor | 2.156 |
| pre | x332.x0 | resistor | 2.156 |
| pre | x429.x0 | resistor | 2.156 |
| pre | xmd | mosfet | 0.628 |
| core | xbuf_xmt | mosfet | 6.562 |
| core | xbuf_xmn | mosfet | 3.281 |
| core | xbuf_xmp | mosfet | 3.281 |
| core | xdaclf_xms3 | mosfet | 1.919 |
| core | xtaplf_xmn | mosfet | 1.799 |
| core | xtaplf_xmp | mosfet | 1.799 |
| core | xdachf_xms3 | mosfet | 1.319 |
| core | xtaphf_xmn | mosfet | 1.236 |
| core | xtaphf_xmp | mosfet | 1.236 |
| core | xdaclf_xms2 | mosfet | 0.960 |
| core | xdachf_xms2 | mosfet | 0.659 |
| core | xbuf_xmd | mosfet | 0.627 |
| core | xdaclf_xms1 | mosfet | 0.480 |
| core | xdachf_xms1 | mosfet | 0.330 |
| line | xrnearp | resistor | 1.928 |
| line | xrnearn | resistor | 1.928 |
| line | rp7 | resistor | 1.353 |
| line | rp8 | resistor | 1.353 |
| line | rp6 | resistor | 1.353 |
| line | rn7 | resistor | 1.353 |
| line | rn8 | resistor | 1.353 |
| line | rp4 | resistor | 1.353 |
| line | rp5 | resistor | 1.353 |
| line | xrfarn | resistor | 1.353 |
| line | xrfarp | resistor | 1.353 |
| line | rp2 | resistor | 1.353 |
| line | rp3 | resistor | 1.353 |
| line | rn6 | resistor | 1.353 |
| line | rp1 | resistor | 1.353 |
| line | rn4 | resistor | 1.353 |
| line | rn5 | resistor | 1.353 |
| line | rn2 | resistor | 1.353 |
| line | rn1 | resistor | 1.353 |
| line | rn3 | resistor | 1.353 |
| out | xmt | mosfet | 16.389 |
| out | xmp | mosfet | 8.195 |
| out | xmn | mosfet | 8.195 |
| out | x46.x0 | resistor | 2.049 |
| out | x50.x0 | resistor | 2.049 |
| out | x84.x0 | resistor | 2.049 |
| out | x119.x0 | resistor | 2.049 |
| out | x23.x0 | resistor | 2.049 |
| out | x96.x0 | resistor | 2.049 |
| out | x118.x0 | resistor | 2.049 |
| out | x135.x0 | resistor | 2.049 |
| bias | xpre | mosfet | 0.628 |
| bias | xbuf | mosfet | 0.627 |
<!-- end: generated by runs/current_density.py -->

## Pad capacitance at the inputs

<!-- begin: generated by runs/pad.py, do not edit -->
Run: signoff sim runs/pad.toml eye eye_pad s11 s11_pad --corner tt --samples 0, on circuits/ and layout/ as committed in a54d321, extracted bias, core, output, preamp netlists. The pad benches are copies of the s11 and eye benches with 250 fF from each input pin (inp, inn) to ground, for the pad and its ESD diodes, after the source's coupling capacitors.

| Figure at tt | Bare pins | 250 fF a pin |
|---|---|---|
| S11, worst from 10 MHz to 2.5 GHz (dB) | -18.34 | -13.41 |
| S11 at 2.5 GHz (dB) | -18.34 | -13.41 |
| Inner eye (mV) | 122.2 | 121.9 |
| Bit errors | 0 | 0 |
<!-- end: generated by runs/pad.py -->
