# MAMDLE

MAMDLE is a continuous-time receive equaliser for a 5 Gb/s backplane lane in SKY130. It is a double-loop,
all-pole travelling-wave IIR filter. A two-stage preamp sums the input into node S. A centre buffer drives
a 50 ohm lumped LC line of eight 24.85 ps sections from S. Two tap cells read the line at node 6 (HF) and at
the far end, node 8 (LF), and feed their currents back into S. Each loop peaks where its round-trip delay
is half a period, so together they lift the gain near 2.5 GHz. The feedback is negative at DC, so the boost
comes from poles and the filter has no zeros. Each tap's tail current is set by a 4-bit code on static
pins. Circuits are hand-written SPICE on sky130A, and the core (buffer, taps and tail_dacs) is drawn in Magic.

```
 inp/inn ──► PRE1 ──► PRE2 ──► S ──► buffer ──► line n0 ─ … ─ n6 ─ n7 ─ n8 ──► output ──► outp/outn
 100 ohm                       ▲ ▲                            │         │      (pole near 5 GHz)
                               │ └────────── HF tap ◄─────────┘         │
                               └──────────── LF tap ◄───────────────────┘
   moderate-inversion bias ──► tail mirrors;  tail_dac x2 ◄── lf_code[3:0], hf_code[3:0]
```

The inputs must be AC-coupled outside the IP, as on a backplane receiver. The preamp terminates each pin in
50 ohm to its own common-mode divider at 0.76 vdd, and that divider alone sets the pins' bias. The output is
DC-coupled into a 100 ohm differential load. The tap codes take 1.8 V CMOS levels.

The full-code loop gain follows the ratio of the poly loads rather than their absolute value, because the
signal pairs run well below their gm peak (the buffer is a 128 um low-threshold pair at 16 uA/um) and the
bias core sits in moderate inversion, where its current tracks what those pairs need. Over the five locked
corners and the two crossing rows the both-taps margin spreads about 1 dB.

## Results

Every figure comes from one CI run (`.ci/run` on a clean clone of commit 542a7ec, 1228 s on 8 cores),
which runs `signoff run` on each configuration in signoff/. The core (buffer, taps and tail_dacs) is
simulated from its Magic extraction in every bench, and the other blocks (preamp, line, output, bias) from
their schematics with estimated wires at the core's ports. signoff's own table calls such a run "on the
schematic" because some of its cells are schematics, while each run's cells.spice shows "core, extracted by
Magic".

The first five columns are the locked corners of signoff/mamdle.toml: tt (1.8 V, 27 C), ss_cold (ss,
1.71 V, -20 C, res and cap high), ss_hot (ss, 1.71 V, 85 C, high), ff_cold (ff, 1.89 V, -20 C, low) and
ss_hot_low (ss, 1.71 V, 85 C, low). The last two are the crossing rows of signoff/crossings.toml:
ff_cold_high (ff, 1.89 V, -20 C, high) and ff_hot_low (ff, 1.71 V, 85 C, low). A blank cell is a corner
where the row is not held.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ss_hot_low | ff_cold_high | ff_hot_low |
|---|---|---|---|---|---|---|---|---|
| function_typical (bit errors) | 0 | 0 | | | | | | |
| function (bit errors) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| peak_boost (dB) | at least 8 | 10.96 | 9.85 | 9.53 | 11.74 | 9.55 | 11.06 | 10.90 |
| peak_frequency (GHz) | 2.2 to 2.8 | 2.463 | 2.256 | 2.241 | 2.739 | 2.680 | 2.290 | 2.714 |
| lf_secondary_peak (dB) | at least 6 | 9.43 | 10.63 | 10.75 | 7.93 | 7.53 | 10.37 | 7.73 |
| gain_margin_both (dB) | at least 3 | 4.20 | 4.51 | 4.62 | 4.08 | 5.12 | 4.03 | 4.49 |
| gain_margin_lf (dB) | at least 3 | 8.62 | 8.85 | 8.97 | 8.71 | 9.88 | 8.19 | 9.05 |
| gain_margin_hf (dB) | at least 3 | 9.40 | 10.55 | 10.48 | 8.26 | 9.29 | 9.89 | 8.59 |
| settling_both (ns) | at most 5 | 0.85 | 1.23 | 0.91 | 0.78 | 1.28 | 1.40 | 1.47 |
| settling_lf (ns) | at most 5 | 0.82 | 1.71 | 0.96 | 0.82 | 0.85 | 1.88 | 0.86 |
| settling_hf (ns) | at most 5 | 0.99 | 1.79 | 1.14 | 1.00 | 0.72 | 2.02 | 0.72 |
| startup (us) | at most 5 | 1.16 | 1.47 | 1.21 | 1.11 | 1.19 | | |
| eye_opening (mV) | at least 60 | 122.5 | 98.5 | 126.3 | 122.6 | 98.1 | 111.7 | 77.1 |
| noise (uV rms, input-referred) | at most 600 | 407 | 373 | 462 | 352 | 518 | 309 | 545 |
| power (mW, with data) | at most 90 | 58.7 | | | | | | |
| s11 (dB) | at most -10 | -20.5 | -19.6 | -18.9 | -17.9 | -18.9 | | |
| headroom (mV, project) | at least 50 | 345 | 285 | 239 | 480 | 159 | 527 | 259 |
| model_agreement (dB) | at most 1 | | | | | | | not measured, pending (no model yet) |
| boost_stretch (dB) | at least 12 (stretch) | 10.96 | 9.85 | 9.53 | 11.74 | 9.55 | 11.06 | 10.90 |
| eye_6g_stretch (mV) | at least 40 (stretch) | 120.9 | 94.4 | 117.5 | 122.0 | 107.6 | | |

The mismatch rows take 10 fixed-seed samples each, in the same run.

| Row | Corner | Limit | Least | Greatest |
|---|---|---|---|---|
| eye_mismatch (mV) | tt | at least 60 | 117.3 | 127.0 |
| gain_margin_mismatch (dB) | tt | at least 3 | 4.01 | 4.62 |
| boost_mismatch_ss_hot_low (dB, project) | ss_hot_low | at least 8 | 9.18 | 9.81 |
| gain_margin_mismatch_ff_cold_high (dB, project) | ff_cold_high | at least 3 | 3.84 | 4.63 |

Every row is met at every corner where it is held, except model_agreement, which waits for the model. The
boost stretch row is missed everywhere (9.53 dB at ss_hot at worst) and the 6 Gb/s eye stretch row is met.
The drawn core passes DRC, LVS and its own row (signoff/core.toml, full-code tail_dac current over its
reference, 15.84 at worst at ss_hot_low against 15.2 to 17.2). The planted faults are caught: `startup_dead` by the startup row, `vcm_low` (the common-mode
divider 20% low) by the headroom row, and `dac_leg_open` (one unit of each tail_dac leg left off) by LVS of
the core. The crossings that are no row, the split-passive cases, 50 mismatch samples of the loop bench, an
overdriven input and the noise budget at ff_hot_low are recorded in doc/crossings.md. What is not met or not
built yet is listed in `signoff/pending`, which CI prints.

## Running it

On a fresh machine, from the project's root, the first command installs the Python packages, draws the core
and runs the sign-off of every configuration in signoff/, and the second runs the tests:

```
make setup signoff
python3 -m pytest -q tests
```

The project needs the machine's `signoff` command, which is its sign-off. It runs every bench at every
corner, with mismatch where a row asks for it, plants the faults, and holds each figure to the
specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. It also needs
ngspice 45, Magic 8.3, netgen and KLayout, the sky130A kit under `PDK_ROOT`, and Python 3.11 with the
packages in `requirements.txt`.
While designing, `make sim BENCH=ac CORNER=tt` runs one bench at one corner.

The core (buffer, taps and tail_dacs) is drawn by Magic from `layout/core.tcl`, and `make build` includes
`make layout`, which writes `build/layout/core.gds`. `signoff run signoff/core.toml` holds the drawn core to
DRC, LVS and its own row, and `make plot` redraws `doc/core_layout.png` with KLayout's Python module
(`PYTHON_EXE`). Both need the machine's Magic 8.3 and KLayout.

Four runs stay outside CI and write their sections of `doc/crossings.md`, using at most three ngspice runs
at a time (`RUNJOBS`): `make crossings` (every bench once at each crossing that is no row, and the two
split-passive cases), `make mismatch` (the loop bench at tt with 50 mismatch samples), `make overdrive`
(a 1.6 Vpp input, then the normal 400 mVpp) and `make noise-budget` (the noise bench at ff_hot_low split
into its terms). The crossing rows are judged in CI through
`signoff/crossings.toml`.

## Files

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit a block: preamp, buffer, tap, tail_dac, line (with its inductor model), output, bias; core and mamdle are the levels above |
| `benches/` | plain ngspice decks: ac, loop, step, eye, eye6, noise, s11, startup, headroom, overdrive and the core's own core_dc; the bench channel, the PRBS7 stimuli and the headroom bench's device copies, all generated |
| `measure/` | measurements that ngspice cannot make (peak, margin, settling, eye, recovery, start-up, headroom), run as the benches' post scripts |
| `model/channel.py` | the bench channel's element values, which generate `benches/channel.spice` |
| `layout/` | the core's Magic script and its plot |
| `runs/` | the runs outside CI (crossings, mismatch, overdrive, noise budget) and their configurations |
| `signoff/` | the sign-off configurations (the locked corners, the crossing rows and the drawn core), the locked limits and the pending list |
| `tests/` | pytest tests of the measurements, the channel and the runs, and the planted faults |
| `doc/` | design review table, design notes, core layout notes and the record of the runs outside CI |
