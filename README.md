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

## Model

A Python model of the filter (`model/`) takes every block's small-signal admittance, its static transfer
curve and its .noise from block testbenches that the `model` bench runs at each corner, on the same netlists
as the whole circuit. It reads like its loop equation, S = A_pre x / (1 + a_LF + a_HF + a_Cgd), and predicts
S21 at every pair of tap codes, the gain margin, PRBS15 eyes at 5 and 6 Gb/s with the blocks' limiting in
place, and an input-referred noise estimate. doc/model.md describes it and keeps its error budget over the
corners.

## Results

The datasheet, doc/datasheet.md, gives every row at every corner from one CI run (`.ci/run` on a clean clone
of commit 9883302, 1196 s on 8 cores, with an empty HOME), which runs `signoff run` on each configuration in
signoff/. The core (buffer, taps and tail_dacs) is simulated from its Magic extraction in every bench, and
the other blocks (preamp, line, output, bias) from their schematics with estimated wires at the core's
ports. signoff's own table calls such a run "on the schematic" because some of its cells are schematics,
while each run's cells.spice shows "core, extracted by Magic".

In that run every row is met at every corner where it is held. The 12 dB boost stretch row is missed
everywhere and the 6 Gb/s eye stretch row is met. The drawn core passes DRC, LVS and its own row. The planted
faults are caught: `startup_dead` by the startup row, `vcm_low` (the common-mode divider 20% low) by the
headroom row, `hf_tap_early` (the HF tap brought out at node 5) by the peak-frequency row, and
`dac_leg_open` (one unit of each tail_dac leg left off) by LVS of the core. The crossings that are no row, the
split-passive cases, 50 mismatch samples of the loop bench, an overdriven input and the noise budget at
ff_hot_low are recorded in doc/crossings.md. What is not met or not built yet is listed in `signoff/pending`,
which CI prints.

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
`signoff/crossings.toml`. `make model-budget` runs the model bench at every locked corner and crossing row
and writes the error budget into `doc/model.md`. After a whole sign-off run, `make datasheet` redraws the
datasheet's plots and tables from `build/signoff`, and `make touchstone` writes the model's two-ports at tt
for every code pair into `build/touchstone` (generated, not committed).

## Files

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit a block: preamp, buffer, tap, tail_dac, line (with its inductor model), output, bias; core and mamdle are the levels above |
| `benches/` | plain ngspice decks: ac, loop, step, eye, eye6, noise, s11, startup, headroom, overdrive and the core's own core_dc; the bench channel, the PRBS7 stimuli and the headroom bench's device copies, all generated |
| `measure/` | measurements that ngspice cannot make (peak, margin, settling, eye, recovery, start-up, headroom), run as the benches' post scripts |
| `model/` | the filter model: its block testbenches and command bench, the loop equation, the large-signal eye, the noise estimate, the datasheet's plots and tables, Touchstone output, and the bench channel's element values, which generate `benches/channel.spice` |
| `layout/` | the core's Magic script and its plot |
| `runs/` | the runs outside CI (crossings, mismatch, overdrive, noise budget, model budget) and their configurations |
| `signoff/` | the sign-off configurations (the locked corners, the crossing rows and the drawn core), the locked limits and the pending list |
| `tests/` | pytest tests of the measurements, the channel, the model and the runs, and the planted faults |
| `doc/` | the datasheet, the model's description and error budget, design review table, design notes, core layout notes and the record of the runs outside CI |
