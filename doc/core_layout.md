# Core layout

![Core layout](core_layout.png)

The core holds the buffer, both taps, both tail_dacs and the buffer's two MIM capacitors in one flat cell, `core`. It is drawn by `layout/core.tcl`, a Magic script that places the kit's own device generators (`sky130::sky130_fd_pr__nfet_01v8_draw` and its relatives, `sky130::guard_ring`, `sky130::sky130_fd_pr__cap_mim_m3_1_draw`) at computed coordinates and wires them with explicit rectangles. `make layout` writes `build/layout/core.gds`, and `make plot` redraws the picture above. The picture shows metal 1 to metal 4 and leaves out the m5 vss plate and column.

## Floorplan

The rows are stacked from the bottom up, each inside its own substrate ring. Neighbouring rings share an edge, so the rings form one vss net, which meets the sources' vss at one place only (Wiring).

- The buffer tail mirror, folded into as many rows as its size entry asks. Its diode sits between the two halves of the middle row.
- The buffer pair, at the left.
- The LF and HF taps, side by side at the left.
- The tail_dacs, LF on the left and HF on the right. Each has a row of mirror units above a row of switches.
- The ib and supply decoupling capacitors, outside the rings.

An m5 plate over both mirror rows carries vss to the pin at the lower left. The tail_dacs reach it on an m5 column just right of the taps.

Node S has no capacitor of its own that could absorb wiring, so every S wire is kept short. The pair and the taps sit at the left edge next to the S pins, and the S wires leave the taps on m4 straight to that edge. The line nodes (l0, l6 and l8) take the long wires to the right edge instead, since the line's own capacitors can give up what their wiring adds.

Gate and reference wires leave each row on m2 bars and turn into m3 wires in a channel on either side, where the pins are.

## Matching

- Each pair is one row of fingers with shared diffusion. Two fingers round one drain strip make a unit, and the units run B A A B, so both sides have the same centroid. A dummy finger closes each end, with gate, drain and source on the tail.
- Each tail_dac is one row of 16 unit slots with its diode in the centre, between two islands of eight. Legs 3, 2 and 1 are split evenly about the diode, and leg 0 faces a dummy unit in the far slot. Dummy fingers close every island.
- Each unit's switch sits right under the unit's drain strip. The switches of a leg are joined to its units on an m2 leg bar between the two rows, as in the schematic, where the switch of leg k is one device.
- The buffer tail is split into two islands a row around its diode.

## Wiring

Every strap, bar and riser is sized from its DC current (Current density), so straps differ in height and layers from row to row.

- Every source and drain strip reaches an m2 strap across its island. Where a strap needs more, m3 and m4 run over it along its whole length, joined to it by vias throughout.
- In the buffer pair, l0n takes the top strap, l0p the middle one and the tail the bottom one. The drain straps are 0.9 um of m2, m3 and m4 and the tail strap 0.7 um of m2 and m3, and the three share out the strips with 0.6 um gaps, so the two drains and the tail face each other no more closely than the currents need. Past the pair, l0n runs above the fingers and l0p below them to the right edge on 2.3 um of m4, to keep them apart.
- The buffer tail runs down from the pair to its mirror on four 2 um risers, m3 and m4 up to the pair's ring and m3 alone beside the l0p strap. Each mirror row's tail strap is its top strap, 1.1 um of m2, m3 and m4. In the diode's row the m4 stops under the pair's end, where the l0p wire above begins, and the diode's ib strap lies between the tail and vss straps on 1.1 um of m2.
- In the taps the tail strap runs between the S straps, so sp and sn don't face each other. The S straps are 0.635 um of m2 and m3, with 1.05 um of m4 over them across the LF tap, where they still carry the HF tap's current as well. From the LF tap to the pins they are 2.1 um of m4. The bands keep the inner edges of the first drawing and widen away from each other, and the pins stay at the first drawing's band centres, where the preamp's S bands meet them. The tail straps are 0.5 um of m2 and m3, with m4 over them within 2.3 um of their risers.
- The LF tail leaves its strap on 2.5 um of m4 just past sp's second strip in the LF tap. Where it crosses sp, sp drops its m4 and widens on m2 and m3 to 1.15 um. The tail jogs right under the switch row and lands on the left end of its switch strap. The HF tail climbs on 1.8 um of m4 clear of that landing into the switch row and runs over the LF switches to its own switch strap.
- Each tail_dac unit's current runs straight down a 0.4 um m1 column to its switch. The leg bar between the two rows joins the units of one leg and carries only their differences.
- The bottom mirror row's vss strap is 2.3 um of m2, m3 and m4 and joins the m5 plate through a via4 along its whole length. The buffer's risers cross the diode row's vss strap, so that one stays on m2 and climbs to the plate in stacks every 4 um between the risers. The tail_dacs' vss strap is m2 and m3, and it drops to the plate on a 3.2 um m5 column that crosses the buffer pair's drain straps rather than the wider l0 wires. The rings join vss only at the left end of the bottom row's vss strap, so no supply current runs in their 0.23 um m1.
- Gate contacts land on m2 bars above and below the fingers, one bar a net and side. The pairs alternate their gate contacts at l = 0.15, so each pair has bars on both sides. In the pair and taps rows an empty level separates the bars of two nets.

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
| vss | m5 | vss plate over the bottom guard ring, lower left |

Every pin keeps its place, and vss moves up to m5, where the plate that carries its current lies. At the recorded operating point of Current density the core returns 13.64 mA to vss, and l0p, l0n, sp and sn carry 3.28, 3.28, 3.04 and 3.04 mA, so the level above must land vss on at least 5.9 um of m5 and each of the others on at least 2.2 um (l0) or 2.0 um (S) of m4 to stay within the estimates. The preamp's S bands, 2.1 um wide, meet the core's whole.

## Current density

The kit gives no electromigration rules, so we hold every metal strap, bar and riser of the core at its DC current to the estimates that the architecture adopts (MAMDLE architecture, section Current density in the drawn blocks): 0.65 mA/um on m1 and m2, 1.5 mA/um on m3 and m4 and 2.3 mA/um on m5. li1 and single contacts have no estimate and are not held. Neither is the m1 that the kit's generators draw over each source and drain, 0.23 um wide, which belongs to the device. Below their straps the taps' drain strips carry up to 0.33 mA in it (2.2 times the m1 estimate), the LF tail_dac's unit drains and switches 0.24 mA (1.6 times) and the buffer pair's drain strips 0.15 mA (1.0 times).

The currents are those of the recorded operating point at ss, 85 C, 1.89 V with low poly resistance and both taps at full code (`make current-density`, recorded in Crossings, mismatch, overdrive and the common-mode fault, section Operating point of the most supply current, with every device's current in build/current_density/currents.csv): 6.56 mA in the buffer tail and 3.28 mA a side in its pair, 1.80 and 1.24 mA a side in the LF and HF taps, 3.60 and 2.47 mA through their tail_dacs, and 13.64 mA into vss with the three diodes. vdd carries no DC current in the core, because the line feeds the buffer's drains.

A strap that collects current along its length is taken at its most loaded section, from the places of its strips and each finger's share of its device's current. Where layers are stacked along a strap, the current divides as their conductances, so m3 and m4 carry about 2.7 times what m2 does, and the ratio below is that of the most loaded layer. The buffer tail and the vss straps and plate are joined in loops, so their currents come from a resistance network of the straps. Every via array between two straps covers their whole overlap, so it has as many cuts across the current's path as the narrower strap allows.

| Strap | Layer | Width (um) | Current (mA) | Ratio | IR drop |
|---|---|---|---|---|---|
| l0p, l0n straps over the pair, into their drops | m2, m3, m4 | 0.9 | 3.08, 2.87 | 0.96, 0.90 | |
| l0p, l0n drops and wires to the pins | m4 | 2.3 | 3.28 | 0.95 | |
| Buffer tail strap under the pair | m2, m3 | 0.7 | 1.33 | 0.92 | 2.7 mV, pair to the farthest mirror finger |
| Buffer tail risers, left to right | m3, m4 (m3 alone in the pair's row) | 2.0 | 1.30, 1.40, 1.55, 2.30 | 0.77 at most | |
| Mirror tail straps, bottom row and diode row | m2, m3, m4 (diode row: m4 under the pair only) | 1.1 | 2.21, 1.98 | 0.56, 0.87 | |
| sp, sn bands from the pins to the LF tap | m4 | 2.1 | 3.04 | 0.96 | |
| sp, sn straps over the LF tap | m2, m3 and m4 | 0.635 and 1.05 | 2.59 | 0.90 | |
| sp strap under the LF tail | m2, m3 | 1.15 | 2.14 | 0.90 | |
| sp, sn straps over the HF tap | m2, m3 | 0.635 | 1.24 | 0.94 | |
| LF tail strap beside its riser | m2, m3, m4 | 0.5 | 1.12 | 0.63 | |
| HF tail strap beside its riser | m2, m3, m4 | 0.5 | 1.70 | 0.95 | |
| LF tail riser, jog and landing | m4 | 2.5 | 3.60 | 0.96 | 1.5 mV over 22.6 um |
| HF tail riser and run to its switches | m4 | 1.8 | 2.47 | 0.92 | 3.0 mV over 47 um |
| LF and HF switch straps | m2, m3 | 3.7 | 3.60, 2.47 | 0.47, 0.32 | 0.5 mV, 0.3 mV along the switches |
| tail_dacs' vss strap, right and left of the column | m2, m3 | 3.65 | 4.78, 1.32 | 0.63, 0.18 | 1.2 mV to the column |
| tail_dacs' vss column | m5 | 3.2 | 6.46 | 0.88 | 2.4 mV over 41 um |
| vss plate with the bottom row's vss strap, at the pin | m5 over m2, m3, m4 | 9.34 over 2.3 | 13.64 | 0.47 | 0.6 mV to the column, 1.2 mV to the farthest mirror finger |

Below 1 mA, ib_buf's strap in the diode row carries 0.63 mA on 1.1 um of m2 (0.88) and its m3 spine the same on 0.8 um (0.52), each switch's m1 column 0.24 mA (LF) or 0.165 mA (HF) on 0.4 um (0.92 and 0.63), and the diode row's vss strap at most 0.40 mA between stacks (0.56).

The IR drops use the sheet resistances of the kit's Magic extraction rules at the typical corner: 125 mohm/sq on m1 and m2, 47 mohm/sq on m3 and m4 and 29 mohm/sq on m5. The high corner (145, 56 and 36 mohm/sq) adds about a fifth. vss is taken to leave the plate at the pin. The farthest tail_dac unit then sits 4.2 mV above the pin, and the HF tail loses 3.0 mV on its way to the switches, against the 200 mV that the headroom bench leaves the LF tail_dac at ss_hot_low. The extraction holds no resistance, so no bench sees these drops.

## Checks

`signoff/core.toml` holds the core alone to both DRC decks (the kit's KLayout deck and Magic's full rules), to LVS against `circuits/core.spice` and the three blocks under it, and to one row of its own. The bench `core_dc` feeds each tail_dac a 100 uA reference, turns one tap on at full code and the other off, and prints the tap current over the reference (16.2 by the device ratio). The row `dac_full_scale` asks for 15.2 to 17.2, which one unit missing from a tail_dac would break.

| Corner | dac_full_scale |
|---|---|
| tt | 16.06 |
| ss_hot_low | 15.84 |
| ff_cold | 16.30 |

These are from `signoff run signoff/core.toml -j 2` on the drawing with its straps sized for current (extracted), which passed. They are the same as before the straps were sized.

The planted fault `dac_leg_open` drops the first unit of every leg from its leg bar, and LVS reports the mismatch.

Every bench of `signoff/mamdle.toml` and `signoff/crossings.toml` simulates this extraction in place of the core's schematic, since the core is listed there with its layout. The preamp abuts the core's left edge, and the wires between the drawn blocks keep estimates at their ports in `circuits/mamdle.spice`, sized from the floorplan notes.

## Extracted against schematic

Both runs are at tt (`signoff sim signoff/mamdle.toml ac --corner tt`, the same for loop, and with `--schematic` for the schematic run). The extracted run takes the preamp, core, output and bias from their extractions and the schematic run takes every block from its schematic. Both have the same estimates for the wires between blocks.

| Figure | Schematic | Extracted |
|---|---|---|
| peak_boost (dB) | 11.60 | 10.63 |
| peak_frequency (GHz) | 2.590 | 2.462 |
| lf_secondary_peak (dB) | 8.35 | 9.55 |
| gain_margin_both (dB) | 4.04 | 4.32 |
| gain_margin_lf (dB) | 8.44 | 8.67 |
| gain_margin_hf (dB) | 9.18 | 9.65 |

The extraction lowers the peak by 4.9%, mostly through S, which is worth about 1 MHz of peak a femtofarad, several times as much as a line node. The first floorplan, with each tap under its tail_dac and the pair in the middle, put 33 fF of wiring on each side of S. Placing the pair and the taps by the S pins halved that. The line's sections were then shortened and the wiring taken out of the MIM capacitors at nodes 0, 6 and 8, which centres the extracted peak between 2.24 GHz at ss_hot and 2.74 GHz at ff_cold.

Magic writes every finger as its own device, 412 in all, beside about 220 wiring capacitors. The benches simulate `build/extracted/core.merged.spice` instead, which `make extracted` writes with `layout/merge_fingers.py`: the fingers of each schematic transistor are gathered back into that one instance, with its whole width and finger count, and every capacitor is kept as Magic wrote it. Each instance then draws its mismatch once over its whole area, as the schematic does, and an eye run takes about a fifth of the time (the design notes give the figures). signoff checks that this netlist matches the schematic. The gain margin over 50 mismatch samples at tt on the extracted core is in the record of the runs outside CI.

The wiring inside the core adds 1008 fF in all (`signoff extract signoff/core.toml core`, build/extracted/core.spice), against 922 fF before the straps were sized for current. Most of the difference lies between vss and the buffer tail under the m5 plate (56 fF) and between the two tap tails where the HF tail runs over the LF switches (7 fF), and no signal port carries it. At the ports it is mostly coupling to neighbouring nets. The counted figure treats coupling to a common-mode node (the tails, the ib nets, vdd) as capacitance to vss and counts coupling between the two sides of a pair twice.

| Net | Wiring (fF) | Of which to vss (fF) | Counted (fF) | Counted before sizing (fF) |
|---|---|---|---|---|
| sp, sn | 19.1, 18.9 | 1.7, 1.8 | 20.7, 20.4 | 19.1, 19.2 |
| bp, bn | 23.8, 26.5 | 5.9, 9.9 | 30.9, 33.6 | 30.6, 33.2 |
| l0p, l0n | 51.4, 49.1 | 6.5, 8.1 | 61.9, 59.5 | 63.1, 59.8 |
| l6p, l6n | 24.0, 28.6 | 5.3, 12.4 | 25.3, 29.9 | 25.1, 29.5 |
| l8p, l8n | 21.6, 27.7 | 7.8, 7.4 | 22.9, 29.0 | 22.4, 28.7 |

Sizing the S straps added 1.6 fF on sp and 1.2 fF on sn, counted. The wider bands from the pins take 0.5 fF a side, and the widening of sp under the LF tail 0.5 fF, 0.2 fF of it to l8p's gate bar above. m4 over the tail strap beside each riser shields sp from sn, so it costs nothing counted. Putting the l0 wires on 2.3 um of m4 added about 2.5 fF a side and the tail_dacs' vss column 0.6 fF. m5 wires of 1.6 um were tried instead and gave 1 fF more, because their thick sides couple l0p to l0n. Spreading the pair's three straps to 0.6 um gaps took back more than all of that on l0p and nearly all on l0n. The column also adds about 0.2 fF to bp and bn where it crosses their gate bars.

With the preamp, output and bias extractions held fixed, the sized core lowers the peak by 1.9 MHz at every corner: from 2.2404 to 2.2385 GHz at ss_hot, 2.4639 to 2.4620 GHz at tt and 2.7453 to 2.7435 GHz at ff_cold (`signoff sim signoff/mamdle.toml ac`, read from its traces to 0.1 MHz). That leaves 38.5 MHz inside the window at ss_hot, under the 40 MHz that MAMDLE architecture asks (section Floorplan and the drawn blocks), and 56.5 MHz at ff_cold. The gain margin with both taps at ff_cold_high goes from 4.133 to 4.139 dB (`signoff sim signoff/crossings.toml loop`) and the eye at ff_hot_low from 78.58 to 78.49 mV (eye, the same configuration). The headroom at ss_hot_low stays at 160.6 mV (`signoff sim signoff/mamdle.toml headroom`), where the preamp binds.

## Resizing

A resize is an edit of the `SIZES` block at the top of `layout/core.tcl`, which gives each device group its model, finger width w, length l and finger count nf, and the buffer tail's number of rows, and each strap its width with the current it was sized for. The script then places and wires everything again, and the schematic in circuits/ must follow by hand, since LVS compares the two. A resize that changes a current must be followed by its straps, from a new recorded operating point.

The script stops with a message where it can't draw a size:

- a pair side needs a multiple of 4 fingers for its B A A B units;
- mirrors, diodes and tail_dac units need an even finger count, and a length of at least 0.26 um, because shorter fingers alternate their gate contacts;
- a switch unit is one finger;
- the shortest strip of a row must hold its straps (3 straps need about 2 um fingers), and the buffer pair's and taps' strap widths must leave 0.4 um gaps on their strips;
- each tap tail's riser must stay within its tap, and the LF tail's jog must fit between the taps' ring and the switch row.
