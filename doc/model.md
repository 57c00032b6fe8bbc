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

## Other channels, codes and swings

The preamp testbench feeds one copy of the preamp through the bench channel, so the model's channel path is
the simulated one. For a channel of another loss (`make channel-range`, `make levers`) the model computes the
pins' voltage from the channel's own ABCD (benches/gen_channel.py), the eye bench's 50 ohm a side and 10 nF
coupling, and the preamp's input impedance from its testbench; with S held the preamp's Norton current
follows the pins, so it is scaled by the same ratio. Through the bench channel this reproduces the simulated
pin voltage within 0.00001 dB and 0.000001 rad. A tap at code c keeps its full-code curve's shape, scaled to c / 15 of the
current and to the gm ratio of its small-signal terms, as a square-law pair's would be; a tap at code 0 keeps
only its small-signal term. Through 8 to 16 dB the model's large-signal PRBS7 eye lies within 5 mV of the
eye bench at tt and ss_hot_low (datasheet, Model against transistors). At low loss the code pair that it
picks is not the transistors' best: through 4 dB at tt the transistors open 151.6 mV with both taps off
against 132.2 mV at the model's pair (14, 14), because the blocks stay at the full-code operating point.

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
Circuit: circuits/ and layout/ as committed in a54d321. Each corner is one run of `signoff sim` of the model bench (extracted preamp, core and output); the transistor figures are the whole-circuit AC and .noise run inside that bench.

| Corner | Boost, model (dB) | Boost, transistors (dB) | boost_error_db | Peak, model (GHz) | Peak, transistors (GHz) | S21 error, codes 0 (dB) | S21 error, codes 8 (dB) | Margin at S, both (dB) | Margin at S, LF (dB) | Margin at S, HF (dB) | Noise, model (uV) | Noise, transistors (uV) | Eye PRBS7 5 Gb/s, model (mV) | Eye PRBS15 5 Gb/s, model (mV) | Eye PRBS15 6 Gb/s, model (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10.63 | 10.63 | 0.000 | 2.472 | 2.472 | 0.27 | 0.29 | 4.39 | 8.94 | 10.21 | 400 | 400 | 124.3 | 115.8 | 100.8 |
| ss_cold | 9.59 | 9.59 | 0.000 | 2.264 | 2.263 | 0.19 | 0.18 | 4.69 | 9.12 | 11.28 | 366 | 365 | 95.4 | 89.2 | 70.5 |
| ss_hot | 9.26 | 9.26 | 0.000 | 2.248 | 2.248 | 0.37 | 0.32 | 4.81 | 9.35 | 11.34 | 453 | 453 | 123.1 | 111.5 | 86.7 |
| ff_cold | 11.37 | 11.37 | 0.000 | 2.755 | 2.755 | 0.25 | 0.30 | 4.26 | 9.03 | 8.99 | 348 | 348 | 121.8 | 115.0 | 109.5 |
| ss_hot_low | 9.20 | 9.20 | 0.000 | 2.689 | 2.689 | 0.55 | 0.44 | 5.34 | 10.37 | 10.26 | 511 | 511 | 101.9 | 91.0 | 94.0 |
| ff_cold_high | 10.77 | 10.77 | 0.000 | 2.300 | 2.300 | 0.22 | 0.25 | 4.20 | 8.46 | 10.65 | 304 | 304 | 109.6 | 104.9 | 87.3 |
| ff_hot_low | 10.54 | 10.54 | 0.000 | 2.728 | 2.728 | 0.67 | 0.50 | 4.68 | 9.53 | 9.56 | 539 | 538 | 82.6 | 74.0 | 79.8 |

Terms at full code, from the block benches:

| Term | tt | ss_cold | ss_hot | ff_cold | ss_hot_low | ff_cold_high | ff_hot_low |
|---|---|---|---|---|---|---|---|
| g_b R_T | 0.5791 | 0.5674 | 0.5817 | 0.5652 | 0.5503 | 0.5942 | 0.5639 |
| g_t R_S, LF | 0.6417 | 0.6744 | 0.6468 | 0.6174 | 0.5625 | 0.674 | 0.5902 |
| g_t R_S, HF | 0.5467 | 0.556 | 0.5535 | 0.5285 | 0.5031 | 0.554 | 0.5205 |
| line delay to node 6 (ps) | 148.2 | 159.2 | 160.1 | 144.9 | 142.8 | 158.6 | 143.2 |
| line delay to node 8 (ps) | 198.1 | 208.9 | 209.1 | 192.6 | 190.8 | 208.6 | 191.2 |
| R_S C_S pole (GHz) | 7.184 | 6.186 | 5.998 | 8.839 | 7.848 | 6.805 | 8.501 |
| output pole (GHz) | 5.693 | 4.772 | 4.68 | 7.328 | 6.599 | 5.123 | 7.129 |
| preamp -3 dB (GHz) | 6.051 | 4.966 | 4.762 | 7.766 | 6.869 | 5.35 | 7.778 |
| LF loop at -180 degrees (GHz) | 2.286 | 2.14 | 2.133 | 2.471 | 2.438 | 2.162 | 2.458 |
| HF loop at -180 degrees (GHz) | 2.923 | 2.656 | 2.63 | 3.253 | 3.194 | 2.691 | 3.225 |

Change of peak boost from tt, in dB, by the group of terms that takes the corner's value alone:

| Group | tt | ss_cold | ss_hot | ff_cold | ss_hot_low | ff_cold_high | ff_hot_low |
|---|---|---|---|---|---|---|---|
| g_b R_T | +0.00 | -0.33 | +0.08 | -0.40 | -0.82 | +0.45 | -0.44 |
| g_t R_S | +0.00 | +0.62 | +0.17 | -0.59 | -1.66 | +0.58 | -1.07 |
| line delay | +0.00 | -0.52 | -0.69 | +0.78 | +0.54 | -0.47 | +0.58 |
| R_S C_S | +0.00 | -0.29 | -0.35 | +0.30 | +0.15 | -0.10 | +0.25 |
| output and preamp poles | +0.00 | -0.57 | -0.68 | +0.53 | +0.32 | -0.33 | +0.51 |
| rest | +0.00 | +0.06 | +0.11 | +0.12 | +0.04 | +0.02 | +0.08 |
| change from tt | +0.00 | -1.04 | -1.37 | +0.74 | -1.43 | +0.15 | -0.08 |

Change of peak frequency from tt, in MHz, the same way:

| Group | tt | ss_cold | ss_hot | ff_cold | ss_hot_low | ff_cold_high | ff_hot_low |
|---|---|---|---|---|---|---|---|
| g_b R_T | +0 | -3 | +1 | -4 | -8 | +4 | -4 |
| g_t R_S | +0 | +1 | +2 | -5 | -12 | -0 | -6 |
| line delay | +0 | -157 | -164 | +216 | +198 | -156 | +200 |
| R_S C_S | +0 | -44 | -55 | +54 | +25 | -16 | +45 |
| output and preamp poles | +0 | -7 | -9 | +7 | +4 | -4 | +7 |
| rest | +0 | +2 | +0 | +14 | +10 | -0 | +15 |
| change from tt | +0 | -209 | -224 | +282 | +217 | -172 | +256 |

Share of the spread across these corners:

| Spread | g_b R_T | g_t R_S | line delay | R_S C_S | output and preamp poles | rest |
|---|---|---|---|---|---|---|
| boost: 2.17 dB (ss_hot_low to ff_cold) | 19% | 49% | 11% | 7% | 10% | 4% |
| peak frequency: 506 MHz (ss_hot to ff_cold) | -1% | -2% | 75% | 21% | 3% | 3% |

Split passives, the model against the recorded runs of doc/crossings.md:

| Case | Model | Figure | Model | Recorded run | Model less run |
|---|---|---|---|---|---|
| split_ss | ss_hot_low with cap high | ac.boost_db | 8.938 | 8.938 | -0.000 |
| split_ss | ss_hot_low with cap high | ac.peak_ghz | 2.389 | 2.389 | -0.000 |
| split_ss | ss_hot_low with cap high | loop.margin_both_db | 5.421 | 5.354 | +0.067 |
| split_ff | ff_cold_high with cap low | ac.boost_db | 11.071 | 11.070 | +0.001 |
| split_ff | ff_cold_high with cap low | ac.peak_ghz | 2.565 | 2.565 | -0.000 |
| split_ff | ff_cold_high with cap low | loop.margin_both_db | 4.153 | 4.078 | +0.075 |
<!-- end: generated by runs/model_budget.py -->
