# Filter model

The model in `model/` predicts MAMDLE's response from its blocks. The command bench `model` runs it once at
every corner that signoff holds: it simulates each block in its own testbench through the corner's header and
netlist (the core from its Magic extraction), builds the filter from those results, and runs the whole
circuit's AC and .noise beside it in the same folder. Nothing is carried from one run to the next. Any
ngspice error, missing raw file or unreadable trace stops the bench with a message that names the file.

## Loop equation

With every block linearised at the whole circuit's operating point (the ac bench at full code), node S obeys

    S = A_pre x / (1 + a_LF + a_HF + a_Cgd)
    a_k = -(g_b R_T) (g_t,k R_S) s(f) l_k(f) t_k(f)
    S21 = 2 A_pre (g_b R_T) l_8(f) A_out / (1 + a_LF + a_HF + a_Cgd)

where x is the source EMF, A_pre the preamp's Norton current times Z_S, g_b the buffer's transconductance,
R_T the loaded line's transresistance to its far end, g_t,k a tap's transconductance and R_S the resistance
at S. The scalars are taken at 100 MHz and the shapes carry the rest: s(f) is Z_S / R_S (the R_S C_S pole),
l_k(f) the line's delay and loss to tap k together with the buffer's own roll-off and what S feeds onto the
line through the taps' gate-drain capacitance, t_k(f) the tap's own roll-off, and A_out the output stage into
the bench load. a_Cgd is the loop through the buffer's gate-drain capacitance. Solved this way the equation
is the nodal solution of the block matrices, which the bench checks (nodal_check_db).

| Testbench | Block | What it gives |
|---|---|---|
| whole | mamdle, ac bench circuit | the operating point of every port, and S21 at code pairs (15, 15), (15, 0), (0, 0) and (8, 8) |
| preamp | preamp and bias, S held | Norton current at S per volt of EMF from the ac bench's source and through the bench channel, the admittance at S, the pin voltage, and its .noise current at S |
| core | core (extracted) and bias, all four ports held | the 4 by 4 admittance at S, l0, l6 and l8 at each of the 16 codes, and its .noise current at S and at l0 |
| line | line | the 3 by 3 admittance at l0, l6 and l8 |
| output | output stage and bias | gain into the ac bench's load, admittance at l8 and at the output pins, and its .noise at the pins |
| large | core, preamp and output stage | static transfer of the buffer, both taps, the preamp and the output stage about the operating point |
| whole_noise | mamdle, noise bench circuit | input-referred .noise of the whole circuit |

The taps are one drawn cell used twice, so at a code pair (l, h) each tap's share of the admittance at S is
half of what the two add in the run where both sit at that code. The estimated wire loads at the core's and
the output's ports are read from `circuits/mamdle.spice`.

## What the model leaves out

- **The loop's break point.** The model reads its return ratio, a_LF + a_HF + a_Cgd, at S, where the taps'
  currents meet. The loop bench breaks the loop at the buffer gates instead. Both give the same closed loop,
  and with both taps the two margins agree within 0.1 dB, but with one tap alone the model reads 0.2 to 0.7 dB
  more margin than the loop bench.
- **The operating point at other codes.** The blocks are held at the full-code operating point, so the voltage
  at S, which the tap currents set, does not follow the code. S21 at code pairs (0, 0) and (8, 8) differs from
  the transistors by up to about 0.7 dB below 8 GHz (the table below gives each corner).
- **Dynamic large-signal effects.** The large-signal eye uses each block's static transfer curve followed by
  its small-signal shape. The transistors overshoot the limited level by about 15 mV at tt, which the model
  does not show.

## Long patterns

The equaliser limits at its normal input. At tt the buffer delivers 1.96 mA at 0.2 V across S where its
small-signal gm would give 2.9 mA, and the preamp compresses by the same third at 0.2 V across its pins. A
small-signal version of the model read the PRBS7 eye at 5 Gb/s as 148 mV against the eye bench's 122.5 mV,
and at 6 Gb/s as 100 mV against 120.9 mV (tt, extracted core). The model instead solves the loop in the time
domain over one whole period of the pattern, with the static curves of the preamp, the buffer, both taps and
the output stage in place. It applies the blocks in turn until v(S) moves by less than 1 uV, which takes about
a dozen steps. The PRBS7 eye then reads 123.5 mV at 5 Gb/s and 118.1 mV at 6 Gb/s at tt (`make model-budget`).
Over the seven corners of the CI run that the datasheet names, the model's PRBS7 eye at 5 Gb/s lies within
4.8 mV of the eye bench, and at 6 Gb/s within 8.4 mV of the eye6 bench at its five corners, reading low at
the slow corners. The bench channel and the stimulus's
raised-cosine edges are the eye bench's own. PRBS15 (32767 bits, runs of up to 15 equal bits) gives a smaller
eye than PRBS7 at every corner.

## Noise

The noise estimate adds the preamp's and the core's Norton noise currents and the output stage's noise
voltage through the model's transimpedances, and the line's correlated thermal noise from its admittance,
2kT(Y + Y^H). It takes the blocks as uncorrelated and leaves out the taps' gate noise, so it is an estimate.
Both the estimate and the whole circuit's .noise in the same bench are integrated by trapezoids over the
50-points-a-decade sweep, which reads about 2% under ngspice's own total that the noise bench prints.

## Error budget

Over the five locked corners and the two crossing rows the full-code boost spans 2.2 dB, from ss_hot to
ff_cold, and the peak frequency 0.5 GHz between the same two corners. Both follow the passives rather than
the transistors:
- The line's delay carries three quarters of both spreads. The MIM capacitance sets it, and the high
  capacitance of ss_hot gives the longest delay, the lowest peak and the least boost.
- The R_S C_S pole and the output and preamp poles add most of the rest of the boost spread, and the S pole a
  fifth of the peak's.
- The gm terms, g_b R_T and g_t R_S, move the other way: they are higher at ss_hot than at ff_cold and take
  back about three fifths of the boost spread. The loop gain follows the ratio of the poly loads as designed,
  and the delay and the poles are what is left to spread.
- The rest, the tap shapes and the interplay of the groups, is at most 0.11 dB and 13 MHz at any corner.

## Runs

`make model-budget` runs the model bench at the five locked corners and the two crossing rows, with at most
`RUNJOBS` runs at a time, and writes the section below. The error budget splits each corner's change in peak
boost and peak frequency from tt into groups of terms: the group takes the corner's value alone, with every
other term at tt, and what the groups leave is the rest. The spread's share compares the corners of least and
greatest value. `make touchstone` writes the model's two-ports at tt for every code pair into
`build/touchstone` (generated, not committed).

<!-- begin: generated by runs/model_budget.py, do not edit -->
Circuit: circuits/ and layout/ as committed in dc25bba. Each corner is one run of `signoff sim` of the model bench (extracted core); the transistor figures are the whole-circuit AC and .noise run inside that bench.

| Corner | Boost, model (dB) | Boost, transistors (dB) | boost_error_db | Peak, model (GHz) | Peak, transistors (GHz) | S21 error, codes 0 (dB) | S21 error, codes 8 (dB) | Margin at S, both (dB) | Margin at S, LF (dB) | Margin at S, HF (dB) | Noise, model (uV) | Noise, transistors (uV) | Eye PRBS7 5 Gb/s, model (mV) | Eye PRBS15 5 Gb/s, model (mV) | Eye PRBS15 6 Gb/s, model (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10.96 | 10.96 | 0.000 | 2.463 | 2.463 | 0.27 | 0.29 | 4.26 | 8.89 | 9.92 | 399 | 399 | 123.5 | 115.8 | 102.6 |
| ss_cold | 9.85 | 9.85 | 0.000 | 2.256 | 2.256 | 0.19 | 0.19 | 4.58 | 9.06 | 11.02 | 365 | 364 | 96.0 | 89.8 | 71.9 |
| ss_hot | 9.53 | 9.53 | 0.000 | 2.241 | 2.241 | 0.36 | 0.33 | 4.69 | 9.28 | 11.07 | 452 | 451 | 123.5 | 112.4 | 88.5 |
| ff_cold | 11.74 | 11.74 | 0.000 | 2.739 | 2.739 | 0.25 | 0.31 | 4.13 | 8.99 | 8.71 | 348 | 347 | 120.9 | 114.3 | 110.2 |
| ss_hot_low | 9.55 | 9.55 | 0.000 | 2.680 | 2.680 | 0.54 | 0.44 | 5.20 | 10.32 | 9.97 | 509 | 509 | 101.2 | 90.6 | 93.7 |
| ff_cold_high | 11.06 | 11.06 | 0.000 | 2.290 | 2.290 | 0.22 | 0.26 | 4.09 | 8.40 | 10.39 | 303 | 303 | 110.6 | 105.9 | 88.8 |
| ff_hot_low | 10.90 | 10.90 | 0.000 | 2.714 | 2.714 | 0.68 | 0.51 | 4.55 | 9.48 | 9.28 | 537 | 537 | 81.9 | 72.4 | 81.1 |

Terms at full code, from the block benches:

| Term | tt | ss_cold | ss_hot | ff_cold | ss_hot_low | ff_cold_high | ff_hot_low |
|---|---|---|---|---|---|---|---|
| g_b R_T | 0.5752 | 0.5634 | 0.5779 | 0.5611 | 0.5459 | 0.5911 | 0.5599 |
| g_t R_S, LF | 0.6418 | 0.6744 | 0.6468 | 0.6172 | 0.5625 | 0.6738 | 0.59 |
| g_t R_S, HF | 0.5467 | 0.556 | 0.5535 | 0.5283 | 0.5031 | 0.5538 | 0.5203 |
| line delay to node 6 (ps) | 152.1 | 162.6 | 163.4 | 149.6 | 147.5 | 162 | 147.8 |
| line delay to node 8 (ps) | 201.7 | 212.3 | 212.5 | 196.5 | 194.7 | 212 | 195.1 |
| R_S C_S pole (GHz) | 7.778 | 6.697 | 6.493 | 9.571 | 8.49 | 7.371 | 9.203 |
| output pole (GHz) | 5.758 | 4.766 | 4.674 | 7.521 | 6.776 | 5.114 | 7.318 |
| preamp -3 dB (GHz) | 6.276 | 5.02 | 4.811 | 8.297 | 7.308 | 5.422 | 8.31 |
| LF loop at -180 degrees (GHz) | 2.268 | 2.124 | 2.117 | 2.448 | 2.418 | 2.144 | 2.437 |
| HF loop at -180 degrees (GHz) | 2.901 | 2.641 | 2.616 | 3.221 | 3.165 | 2.673 | 3.194 |

Change of peak boost from tt, in dB, by the group of terms that takes the corner's value alone:

| Group | tt | ss_cold | ss_hot | ff_cold | ss_hot_low | ff_cold_high | ff_hot_low |
|---|---|---|---|---|---|---|---|
| g_b R_T | +0.00 | -0.35 | +0.08 | -0.42 | -0.86 | +0.49 | -0.45 |
| g_t R_S | +0.00 | +0.63 | +0.17 | -0.61 | -1.70 | +0.59 | -1.10 |
| line delay | +0.00 | -0.58 | -0.76 | +0.91 | +0.65 | -0.54 | +0.68 |
| R_S C_S | +0.00 | -0.26 | -0.31 | +0.26 | +0.13 | -0.09 | +0.23 |
| output and preamp poles | +0.00 | -0.61 | -0.72 | +0.54 | +0.34 | -0.37 | +0.52 |
| rest | +0.00 | +0.06 | +0.11 | +0.10 | +0.03 | +0.02 | +0.07 |
| change from tt | +0.00 | -1.11 | -1.43 | +0.78 | -1.41 | +0.10 | -0.07 |

Change of peak frequency from tt, in MHz, the same way:

| Group | tt | ss_cold | ss_hot | ff_cold | ss_hot_low | ff_cold_high | ff_hot_low |
|---|---|---|---|---|---|---|---|
| g_b R_T | +0 | -3 | +1 | -4 | -8 | +4 | -4 |
| g_t R_S | +0 | -0 | +2 | -5 | -9 | -1 | -5 |
| line delay | +0 | -158 | -166 | +214 | +197 | -157 | +199 |
| R_S C_S | +0 | -41 | -50 | +49 | +23 | -14 | +41 |
| output and preamp poles | +0 | -7 | -9 | +7 | +4 | -4 | +7 |
| rest | +0 | +1 | -1 | +13 | +9 | -0 | +13 |
| change from tt | +0 | -208 | -222 | +275 | +217 | -173 | +250 |

Share of the spread across these corners:

| Spread | g_b R_T | g_t R_S | line delay | R_S C_S | output and preamp poles | rest |
|---|---|---|---|---|---|---|
| boost: 2.21 dB (ss_hot to ff_cold) | -23% | -36% | 75% | 26% | 57% | -0% |
| peak frequency: 497 MHz (ss_hot to ff_cold) | -1% | -1% | 76% | 20% | 3% | 3% |

Split passives, the model against the recorded runs of doc/crossings.md:

| Case | Model | Figure | Model | Recorded run | Model less run |
|---|---|---|---|---|---|
| split_ss | ss_hot_low with cap high | ac.boost_db | 9.144 | 9.144 | +0.000 |
| split_ss | ss_hot_low with cap high | ac.peak_ghz | 2.377 | 2.377 | -0.000 |
| split_ss | ss_hot_low with cap high | loop.margin_both_db | 5.321 | 5.260 | +0.061 |
| split_ff | ff_cold_high with cap low | ac.boost_db | 11.515 | 11.520 | -0.005 |
| split_ff | ff_cold_high with cap low | ac.peak_ghz | 2.560 | 2.560 | -0.000 |
| split_ff | ff_cold_high with cap low | loop.margin_both_db | 4.010 | 3.941 | +0.069 |
<!-- end: generated by runs/model_budget.py -->
