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

Figures come from one whole sign-off run (`signoff run signoff/mamdle.toml`) on the schematic netlists with
estimated wire loads, made before the core was drawn. Every bench now simulates the extracted core instead,
and that whole run has not been repeated yet. The ac and loop figures at tt after extraction are compared
with these in Core layout, under Extracted against schematic. Corners: tt (1.8 V, 27 C),
ss_cold (1.71 V, -20 C, res and cap high), ss_hot (1.71 V, 85 C, high), ff_cold (1.89 V, -20 C, low).
Mismatch rows take 10 fixed-seed samples at tt.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| function_typical (bit errors, eye bench) | 0 | 0 | | | | met |
| function (bit errors, eye bench) | 0 | 0 | 0 | 0 | 0 | met |
| peak_boost (dB) | at least 8 | 10.29 | 10.00 | 10.00 | 10.74 | met |
| peak_frequency (GHz) | 2.2 to 2.8 | 2.482 | 2.280 | 2.274 | 2.740 | met |
| lf_secondary_peak (dB) | at least 6 | 7.90 | 9.05 | 9.36 | 6.59 | met |
| gain_margin_both (dB) | at least 3 | 4.65 | 4.53 | 4.48 | 4.68 | met |
| gain_margin_lf (dB) | at least 3 | 9.17 | 8.91 | 8.81 | 9.50 | met |
| gain_margin_hf (dB) | at least 3 | 9.41 | 10.31 | 10.07 | 8.36 | met |
| settling_both (ns) | at most 5 | 2.00 | 1.81 | 1.82 | 1.85 | met |
| settling_lf (ns) | at most 5 | 0.96 | 1.03 | 1.03 | 1.22 | met |
| settling_hf (ns) | at most 5 | 0.80 | 0.90 | 0.91 | 1.05 | met |
| startup (us) | at most 5 | 0.97 | 1.00 | 0.97 | 0.98 | met |
| eye_opening (mV) | at least 60 | 121.9 | 124.7 | 156.2 | 91.0 | met |
| eye_mismatch (mV, 10 samples at tt) | at least 60 | 93.8 to 133.5 | | | | met |
| gain_margin_mismatch (dB, 10 samples at tt) | at least 3 | 3.86 to 5.87 | | | | met |
| noise (uV rms, input-referred) | at most 600 | 434 | 407 | 451 | 380 | met |
| power (mW, with data) | at most 90 | 66.5 | | | | met |
| s11 (dB) | at most -10 | -20.5 | -19.7 | -18.8 | -17.9 | met |
| model_agreement (dB) | at most 1 | | | | | not measured, pending (no model yet) |
| boost_stretch (dB) | at least 12 | 10.29 | 10.00 | 10.00 | 10.74 | stretch, missed |
| eye_6g_stretch (mV) | at least 40 | 113.5 | 97.1 | 112.1 | 122.2 | stretch, met |

The tap ratio printed by the loop bench (|a_HF| over |a_LF| at their own -180 degree points) is 0.94 at tt,
0.84 at ss_cold, 0.86 at ss_hot and 1.07 at ff_cold. The planted start-up fault (`startup_dead`) is caught
by the startup row, and the planted layout fault (`dac_leg_open`) by LVS of the drawn core. What is not met
or not built yet is listed in `signoff/pending`, which CI prints.

## Running it

On a fresh machine, from the project's root, the first command installs the Python packages and runs the
whole circuit's sign-off, and the second runs the tests:

```
make setup signoff
python3 -m pytest -q tests
```

The project needs the machine's `signoff` command, which is its sign-off. It runs every bench at every
corner, with mismatch where a row asks for it, plants the faults, and holds each figure to the
specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. It also needs
ngspice 45, the sky130A kit under `PDK_ROOT`, and Python 3.11 with the packages in `requirements.txt`.
While designing, `make sim BENCH=ac CORNER=tt` runs one bench at one corner.

The core (buffer, taps and tail_dacs) is drawn by Magic from `layout/core.tcl`, and `make build` includes
`make layout`, which writes `build/layout/core.gds`. `signoff run signoff/core.toml` holds the drawn core to
DRC, LVS and its own row, and `make plot` redraws `doc/core_layout.png` with KLayout's Python module
(`PYTHON_EXE`). Both need the machine's Magic 8.3 and KLayout.

Three runs stay outside CI and write their sections of `doc/crossings.md`, using at most three ngspice runs
at a time (`RUNJOBS`): `make crossings` (every bench once at each crossing that is no row, and the two
split-passive cases), `make mismatch` (the loop bench at tt with 50 mismatch samples) and `make overdrive`
(a 1.6 Vpp input, then the normal 400 mVpp). The crossing rows are judged in CI through
`signoff/crossings.toml`.

## Files

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit a block: preamp, buffer, tap, tail_dac, line (with its inductor model), output, bias; core and mamdle are the levels above |
| `benches/` | plain ngspice decks: ac, loop, step, eye, eye6, noise, s11, startup, headroom, overdrive and the core's own core_dc; the bench channel, the PRBS7 stimuli and the headroom bench's device copies, all generated |
| `measure/` | measurements that ngspice cannot make (peak, margin, settling, eye, recovery, start-up, headroom), run as the benches' post scripts |
| `model/channel.py` | the bench channel's element values, which generate `benches/channel.spice` |
| `layout/` | the core's Magic script and its plot |
| `runs/` | the runs outside CI (crossings, mismatch, overdrive) and their configurations |
| `signoff/` | the sign-off configurations (the locked corners, the crossing rows and the drawn core), the locked limits and the pending list |
| `tests/` | pytest tests of the measurements, the channel and the runs, and the planted faults |
| `doc/` | design review table, design notes, core layout notes and the record of the runs outside CI |
