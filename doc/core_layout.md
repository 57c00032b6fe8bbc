# Core layout

![Core layout](core_layout.png)

The core holds the buffer, both taps, both tail_dacs and the buffer's two MIM capacitors in one flat cell, `core`. It is drawn by `layout/core.tcl`, a Magic script that places the kit's own device generators (`sky130::sky130_fd_pr__nfet_01v8_draw` and its relatives, `sky130::guard_ring`, `sky130::sky130_fd_pr__cap_mim_m3_1_draw`) at computed coordinates and wires them with explicit rectangles. `make layout` writes `build/layout/core.gds`, and `make plot` redraws the picture above.

## Floorplan

The rows are stacked from the bottom up, each inside its own substrate ring. Neighbouring rings share an edge, so the rings form one vss net with the sources that they surround.

- The buffer tail mirror, folded into as many rows as its size entry asks. Its diode sits between the two halves of the middle row.
- The buffer pair, at the left.
- The LF and HF taps, side by side at the left.
- The tail_dacs, LF on the left and HF on the right. Each has a row of mirror units above a row of switches.
- The ib and supply decoupling capacitors, outside the rings.

Node S has no capacitor of its own that could absorb wiring, so every S wire is kept short. The pair and the taps sit at the left edge next to the S pins, and the S wires leave the taps on m4 straight to that edge. The line nodes (l0, l6 and l8) take the long wires to the right edge instead, since the line's own capacitors can give up what their wiring adds.

Gate and reference wires leave each row on m2 bars and turn into m3 wires in a channel on either side, where the pins are.

## Matching

- Each pair is one row of fingers with shared diffusion. Two fingers round one drain strip make a unit, and the units run B A A B, so both sides have the same centroid. A dummy finger closes each end, with gate, drain and source on the tail.
- Each tail_dac is one row of 16 unit slots with its diode in the centre, between two islands of eight. Legs 3, 2 and 1 are split evenly about the diode, and leg 0 faces a dummy unit in the far slot. Dummy fingers close every island.
- Each unit's switch sits right under the unit's drain strip. The switches of a leg are joined to its units on an m2 leg bar between the two rows, as in the schematic, where the switch of leg k is one device.
- The buffer tail is split into two islands a row around its diode.

## Wiring

- Every source and drain strip reaches an m2 strap across its island, and the pair straps carry m3 over their whole length. In the taps the tail strap runs between the S straps, so sp and sn don't face each other.
- The buffer drains carry m4 as well. Past the pair, l0n runs above the fingers and l0p below them to the right edge, to keep them apart.
- Gate contacts land on m2 bars above and below the fingers, one bar a net and side. The pairs alternate their gate contacts at l = 0.15, so each pair has bars on both sides. In the pair and taps rows an empty level separates the bars of two nets.
- The buffer tail runs down from the pair to its mirror on four 2 um m3 risers. Each tap tail climbs on a 1.5 um m4 wire to its switch row, and the HF tail jogs right below that row to reach its tail_dac.

## Pins

| Port | Layer | Place |
|---|---|---|
| sp, sn | m4 | left edge, taps row |
| bp, bn | m3 | left channel, buffer pair row |
| l0n, l0p | m4 | right edge, above and below the buffer pair |
| l6p, l6n, l8p, l8n | m3 | right channel, taps row |
| ib_buf | m3 | left channel, mirror rows |
| ib_lf, lf_code0 to lf_code3 | m3 | left channel, tail_dac row |
| ib_hf, hf_code0 to hf_code3 | m3 | right channel, tail_dac row |
| vdd | m4 | supply capacitor's top plate |
| vss | m1 | bottom guard ring |

## Checks

`signoff/core.toml` holds the core alone to both DRC decks (the kit's KLayout deck and Magic's full rules), to LVS against `circuits/core.spice` and the three blocks under it, and to one row of its own. The bench `core_dc` feeds each tail_dac a 100 uA reference, turns one tap on at full code and the other off, and prints the tap current over the reference (16.2 by the device ratio). The row `dac_full_scale` asks for 15.2 to 17.2, which one unit missing from a tail_dac would break.

| Corner | dac_full_scale |
|---|---|
| tt | 16.06 |
| ss_hot_low | 15.84 |
| ff_cold | 16.30 |

These are from the CI run of 542a7ec (`signoff run signoff/core.toml`, extracted).

The planted fault `dac_leg_open` drops the first unit of every leg from its leg bar, and LVS reports the mismatch.

Every bench of `signoff/mamdle.toml` and `signoff/crossings.toml` simulates this extraction in place of the core's schematic, since the core is listed there with its layout. The preamp abuts the core's left edge, and the wires between the drawn blocks keep estimates at their ports in `circuits/mamdle.spice`, sized from the floorplan (doc/floorplan.md).

## Extracted against schematic

Both runs are at tt (`signoff sim signoff/mamdle.toml ac --corner tt`, the same for loop, and with `--schematic` for the schematic run). Both have the same estimates for the wires outside the core at its ports; the schematic run has no wiring inside the core.

| Figure | Schematic | Extracted |
|---|---|---|
| peak_boost (dB) | 11.29 | 10.96 |
| peak_frequency (GHz) | 2.555 | 2.463 |
| lf_secondary_peak (dB) | 9.06 | 9.43 |
| gain_margin_both (dB) | 4.04 | 4.20 |
| gain_margin_lf (dB) | 8.47 | 8.62 |
| gain_margin_hf (dB) | 9.12 | 9.41 |

The extraction lowers the peak by 3.6%, mostly through S, which is worth about 1 MHz of peak a femtofarad, several times as much as a line node. The first floorplan, with each tap under its tail_dac and the pair in the middle, put 33 fF of wiring on each side of S. Placing the pair and the taps by the S pins halved that. The line's sections were then shortened and the wiring taken out of the MIM capacitors at nodes 0, 6 and 8, which centres the extracted peak between 2.24 GHz at ss_hot and 2.74 GHz at ff_cold.

Magic writes every finger as its own device, 412 in all, beside about 220 wiring capacitors. The benches simulate `build/extracted/core.merged.spice` instead, which `make extracted` writes with `layout/merge_fingers.py`: the fingers of each schematic transistor are gathered back into that one instance, with its whole width and finger count, and every capacitor is kept as Magic wrote it. Each instance then draws its mismatch once over its whole area, as the schematic does, and an eye run takes about a fifth of the time (the design notes give the figures). signoff checks that this netlist matches the schematic. The gain margin over 50 mismatch samples at tt on the extracted core is in the record of the runs outside CI.

The wiring inside the core adds 922 fF in all (`signoff extract signoff/core.toml core`, build/extracted/core.spice). At the ports it is mostly coupling to neighbouring nets.

| Net | Wiring (fF) | Of which to vss (fF) |
|---|---|---|
| sp, sn | 17.5, 17.7 | 1.4, 1.4 |
| bp, bn | 23.5, 26.0 | 5.8, 9.7 |
| l0p, l0n | 51.6, 48.3 | 5.2, 6.6 |
| l6p, l6n | 23.8, 28.2 | 5.2, 12.2 |
| l8p, l8n | 21.1, 27.5 | 7.6, 7.3 |

## Resizing

A resize is an edit of the `SIZES` block at the top of `layout/core.tcl`, which gives each device group its model, finger width w, length l and finger count nf, and the buffer tail's number of rows. The script then places and wires everything again, and the schematic in circuits/ must follow by hand, since LVS compares the two.

The script stops with a message where it can't draw a size:

- a pair side needs a multiple of 4 fingers for its B A A B units;
- mirrors, diodes and tail_dac units need an even finger count, and a length of at least 0.26 um, because shorter fingers alternate their gate contacts;
- a switch unit is one finger;
- the shortest strip of a row must hold its straps (3 straps need about 2 um fingers).
