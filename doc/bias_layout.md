# Bias layout

![Bias layout](bias_layout.png)

The bias holds the constant-gm beta multiplier, its PMOS mirror, the five PMOS outputs, the start-up branch and the power-down switches in one flat cell, `bias`. It is drawn by `layout/bias.tcl` in the manner of the core's script, which places the kit's own generators (`sky130::sky130_fd_pr__nfet_01v8_draw`, `sky130::sky130_fd_pr__pfet_01v8_draw`, `sky130::sky130_fd_pr__res_high_po_2p85_draw` and `sky130::guard_ring`) at computed coordinates and wires them with explicit rectangles. `make layout` writes `build/layout/bias.gds`, and `make plot` redraws the picture above. The cell is 98.7 by 83.7 um (x from -7.7 to 90.96, y from -0.5 to 83.22 in its own coordinates).

## Floorplan

The NMOS rows sit at the bottom, each inside its own p-tap ring, and the PMOS rows above them, each inside its own n-tap ring. Neighbouring rings of one kind share an edge, so the PMOS rows stand in one n-well. From the bottom up:

- The multiplier, in two rows of Xdiode and Xwide. Xres stands in a column of its own at their right, between two dummy units.
- The switch row. The start-up devices (Xinject, Xsense and Xstartoff) sit at its left end, right above the multiplier and next to the nbias, pbias and start spines. Xinvn and Xnoff follow, then the five output clamps, each under the riser of its own output.
- The mirror row, with Xpdiode and Xpmirror centred under the outputs. Xinvp, Xpoff and Xpullup sit at its left end.
- Xpre's row, then Xbuf's row.
- The LF and HF row, which holds half of Xhf, Xlf, the other half of Xhf and then Xout.

Five m3 spines run up the left channel (pbias, nbias, start, pd and pdb), and the vdd trunk runs up the right edge. The outputs are together in the three top rows, and each output's drain leaves its own row straight for its pin.

## Matching

- Xdiode and Xwide have different sources, so their units can't share diffusion. Each multiplier row holds five islands in units of two fingers round a shared drain, two Xwide units, one Xdiode unit, four Xwide units, one Xdiode unit and two Xwide units, and both rows repeat that order. Both devices then have their centroid at the centre of the array in x and in y. A dummy finger closes each end of every island, tied to that island's source (degen for Xwide, vss for Xdiode).
- Xpdiode and Xpmirror share one island of units running B A A B round vdd, with a dummy finger at each end.
- Xhf is split into two islands of eight fingers on either side of Xlf, so the two share a centroid along their row. Their ratio is what the row of this block holds, and it needs no other device to match.
- Xpre and Xbuf are each one island of 64 fingers over the same x span. Every output island has a dummy finger at each end, tied to vdd.
- Xres is the middle unit of three, all drawn by the same generator. The outer two are dummies with both ends on vss.

## Wiring

- Every PMOS row carries its pbias gate bar on m2 above the fingers, joined to the pbias spine in the left channel. The multiplier's nbias gate bars and drain straps join the nbias spine in the same way.
- In each output row the drain strap lies above the vdd strap, and in the LF and HF row ib_hf's strap runs on top over both halves of Xhf, with ib_lf's and ib_out's below it. Each multiplier row has four straps (nbias, pbias, degen and vss).
- ib_pre leaves the left end of its strap on a 1 um m4 wire to the left edge. ib_buf climbs from its strap on a 1 um m4 riser over the LF and HF row to the top edge. ib_lf and ib_hf climb on 0.8 um m3 risers to the top edge, and ib_out leaves on m4 to the right edge.
- Each clamp's drain reaches its output on an m3 riser from the switch row. For ib_lf and ib_hf this is the same wire that goes on to the pin.
- The multiplier's degen straps reach an m3 riser inside the resistor column, which drops onto Xres's top contact through an m2 bus. Xres's bottom end and both ends of each dummy are joined to the ring on m1.
- The switch row's devices are single fingers with their gate contacts on top, on m2 bars for nbias, start and pd. Their sources and drains drop on m1 to bars below the row for vss, start, nbias, pbias and pdb. The small PMOS in the mirror row have their gates on bars below the row and their drains on bars above it, and their sources reach the n-tap ring on m1.
- Every PMOS row's vdd strap runs right onto the vdd trunk, a 2 um m3 wire fed from the pin at its top, and drops onto the n-tap ring on its way, which ties the well.
- vss is the p-tap rings, with a 1 um m2 bar over the bottom ring that holds the pin. The multiplier's vss straps drop onto the ring at both ends.
- The inner nets nbias, pbias and start are labelled on their spines and degen on its riser, so the extraction keeps their names.

## Pins

| Port | Layer | x, y (um) | Place |
|---|---|---|---|
| ib_pre | m4 | -7.4, 48.18 | left edge, Xpre's row |
| ib_buf | m4 | 20.0, 82.92 | top edge |
| ib_lf | m3 | 31.87, 82.92 | top edge, over Xlf |
| ib_hf | m3 | 56.29, 82.92 | top edge, over Xhf's right half |
| ib_out | m4 | 90.66, 74.63 | right edge, LF and HF row |
| pd | m4 | -7.4, 21.1 | left edge, switch row |
| pdb | m4 | -7.4, 23.88 | left edge, mirror row |
| vdd | m3 | 89.96, 82.92 | top edge, on the vdd trunk |
| vss | m2 | 1.0, 0.0 | bottom edge, on the m2 bar |

ib_buf, ib_lf and ib_hf are ordered from left to right as the core's pins are, and pdb leaves on the left towards the preamp.

## Current density

We hold every drawn strap to the plan's limits (Current density in the drawn blocks), 0.65 mA/um on m1 and m2 and 1.5 mA/um on m3 and m4, at its DC current at ss, 85 C, 1.89 V with low resistance. On the extraction that corner gives 627.6 uA on ib_pre, 626.9 uA on ib_buf, 229.1 uA on ib_lf, 154.9 uA on ib_hf, 156.3 uA on ib_out and 2.06 mA from vdd (`signoff sim signoff/bias.toml bias_dc --corner ss_hot_low --at vdd=1.89`). That is 3% above ss_hot_low, because the multiplier's current follows its resistor and mobility rather than the supply. The recorded operating point of the whole circuit at that corner (`make current-density`, doc/crossings.md) gives the same output currents within 0.1%. The script's SIZES block gives every strap's width with its current.

Only the vdd trunk carries more than 1 mA.

| Strap | Layer | Width (um) | Current (mA) | Of the limit | IR drop |
|---|---|---|---|---|---|
| vdd trunk, pin to the LF and HF row | m3 | 2.0 | 2.06 | 0.69 | 0.5 mV over 10.5 um |
| vdd trunk, LF and HF row to Xbuf's row | m3 | 2.0 | 1.52 | 0.51 | 0.3 mV over 9.2 um |

Below Xbuf's row the trunk carries 0.89 mA and then 0.26 mA, and from the pin to the mirror row it drops about 1.1 mV in all. The extraction holds capacitance only, so no simulation sees this drop. The largest of the other straps are the m4 wires of ib_pre and ib_buf (1 um at 0.63 mA, 0.42 of the limit), the vss bar (1 um of m2 at 0.26 mA, 0.40) and the m2 straps of Xpre's and Xbuf's rows (5.7 um at 0.63 mA, 0.17).

The n-tap ring's m1 runs beside the trunk on the right edge and takes about 4% of its current, 0.06 mA on 0.23 um (0.42 of the limit). Each multiplier row sends at most 0.07 mA into the p-tap ring's m1 (0.47). li1 and single contacts have no estimate, so they are not held.

## Checks

`signoff/bias.toml` holds the bias alone to both DRC decks (the kit's KLayout deck and Magic's full rules), to LVS against `circuits/bias.spice` and to one row of its own. The bench `bias_dc` holds pd low through 1 kohm, loads each output with an nfet diode like the mirror input it feeds, ramps the supply in 1 us and prints each output current and the supply current at the end of a 5 us transient, with the ratio of ib_lf to ib_hf. The bias sets its own operating point, so the bench reads its currents after a start-up rather than from an operating point. The row `bias_ratio` asks for 1.45 to 1.51, 2% either side of the device ratio 283.3/191.4 = 1.480.

| Corner | ib_pre (uA) | ib_buf (uA) | ib_lf (uA) | ib_hf (uA) | ib_out (uA) | bias_ratio |
|---|---|---|---|---|---|---|
| tt | 394.0 | 393.7 | 144.0 | 97.3 | 98.2 | 1.4796 |
| ss_hot_low | 610.3 | 609.5 | 222.7 | 150.6 | 151.9 | 1.4785 |
| ff_cold | 435.4 | 435.0 | 159.1 | 107.5 | 108.6 | 1.4800 |

These are from the extraction (`signoff run signoff/bias.toml -j 2`, which passed, and `signoff sim signoff/bias.toml bias_dc` at each corner for the currents). The schematic gives the same ratio to within 0.0002 at every corner. Mismatch is not simulated.

The whole-circuit benches still simulate the bias from its schematic, since `signoff/mamdle.toml` lists it with no layout.

## Schematic against layout

The generators draw half a finger on the 5 nm grid, so the outputs' fingers are given to 10 nm. The extraction holds 775.04 um for Xpre and Xbuf against 774.8 um, 283.2 um for Xlf against 283.3 um, 191.36 um for Xhf against 191.4 um and 193.76 um for Xout against 193.7 um. Every width lies within 0.05% of the schematic, and the width ratio of Xlf to Xhf is 1.4799 against 1.4802.

Xres is drawn by the 2.85 um generator and extracts as `sky130_fd_pr__res_high_po_2p85` with l = 8.05, which LVS reads as res_high_po with w = 2.85. LVS drops the shorted dummy fingers and the two dummy resistors, so `circuits/bias.spice` is unchanged.

`make build/extracted/bias.merged.spice` has signoff extract the cell and gathers each transistor's fingers back into its schematic instance with `layout/merge_fingers.py`. Every extracted finger maps to one of the 22 schematic transistors or to one of three groups of shorted dummies (on degen, vss and vdd), and the three resistors are copied as Magic wrote them.

## Resizing

A resize is an edit of the `SIZES` block at the top of `layout/bias.tcl`, and the schematic must follow by hand. Every size there keeps its decimal point, because the shared procedures halve w and l and Tcl halves an integer to an integer.

The PMOS generator puts its gate contacts 45 nm further from the channel than the NMOS one, so this script starts its gate bars 0.75 um from the channel, where the other blocks use 0.7 um.

The script stops with a message where it can't draw a size:

- The multiplier's islands must hold exactly the finger counts of Xdiode and Xwide.
- The mirror needs a multiple of 4 fingers a device for its B A A B units.
- A clamp must stand clear of the switches to its left, and the small PMOS must fit left of the mirror.
