# Output stage layout

![Output stage layout](output_layout.png)

The output stage holds the pair, the back-termination, the two pole capacitors, the tail mirror and its ib capacitor in one flat cell, `output`. It is drawn by `layout/output.tcl`, a Magic script in the manner of the core's, which places the kit's own generators at computed coordinates and wires them with explicit rectangles. `make layout` writes `build/layout/output.gds`, and `make plot` redraws the picture above. The cell is 111.0 by 50.9 um (x from -4.9 to 106.1, y from -0.21 to 50.72 in its own coordinates).

## Floorplan

The rows are stacked from the bottom up, each inside its own substrate ring, and neighbouring rings share an edge.

- The tail mirror, folded into two rows. The diode sits between the two halves of the upper row.
- The pair, at the left edge next to the ip and in pins.
- The back-termination, one row of eight units.

The capacitors stand to the right of the rings. The ib capacitor sits beside the mirror, and the two pole capacitors are stacked at the right edge, outn's beside the mirror and outp's beside the pair and the back-termination. Each output pin leaves its capacitor's top plate on the right edge, so outp and outn are 25.5 um apart there. Each pole capacitor is a 21.9 um MIM (0.98 pF), which with the cell's own wiring on its output gives the 1.1 pF that sets the output pole near 5 GHz.

The kit draws a MIM capacitor with the bottom plate's contact as an m4 strip along one side. The pole capacitors are turned so that this strip lies on the top edge (outp) or the bottom edge (outn), which leaves the left side free for the wire in and the right side for the pin.

ip and in arrive on m3 spines in the left channel, two slots (2.8 um) apart, and their gate bars are separated by an empty level on each side of the pair.

## Matching

- The pair is one row of 42 fingers of 5 um with shared diffusion. Two fingers round one drain strip make a unit, and the units run B A A B, so both sides have the same centroid. A dummy finger closes each end, with gate, drain and source on the tail.
- The back-termination units alternate A B A B A B A B, A on outp and B on outn. Each side has one end unit, and the two centroids lie one unit pitch (6.33 um) apart.
- The tail is split into four islands of 20 fingers, two a row around the centre. The diode's two fingers sit between the islands of the upper row. Dummy fingers close every island.

## Wiring

- In the pair the tail strap runs between the outn strap (top) and the outp strap (bottom), so the two drains don't face each other. Every strap carries m3 over its length.
- Four risers a net leave the pair. outn climbs on m3 to its bar, outp climbs on m4 across the outn strap and bar to its own bar, and the tail drops on m4 to the tail straps of both mirror rows, which reach left under the pair.
- Two m2 and m3 bars run under the resistors, outn nearer the pair and outp 2 um above it. Each unit's bottom end drops on a 1.6 um m1 stub to its own bar. The top ends share a vdd bar, widened on m3 and taken to the left edge.
- outp goes straight from its bar into its capacitor's top plate on m4. outn turns down just outside the ring and reaches its capacitor through the gap between the two pole capacitors.
- The ib gate bars and the diode strap join an m3 spine in the right channel, which runs down to the ib pin on the bottom edge. An m4 strap joins the spine to the ib capacitor's top plate.
- The mirror's vss straps continue on m2 to the ib capacitor's bottom plate, whose m3 is joined to both pole capacitors' plates. The vias stay off the plate, because none may sit under the capacitor.

## Pins

| Port | Layer | x, y (um) | Place |
|---|---|---|---|
| ip | m3 | -1.2, 30.37 | left channel, slot 0, pair row |
| in | m3 | -4.0, 30.37 | left channel, slot 2, pair row |
| outp | m4 | 105.8, 38.11 | right edge, outp capacitor |
| outn | m4 | 105.8, 12.61 | right edge, outn capacitor |
| ib | m3 | 53.64, 0.3 | bottom edge, right channel |
| vdd | m3 | -4.6, 48.11 | left edge, back-termination row |
| vss | m1 | 1.0, 0.0 | bottom guard ring |

Note that the in spine lies between the ip spine and the edge, so a wire to ip from the left must cross it on m4.

## Schematic against layout

The kit's Magic has a res_high_po generator only for each fixed width. A 5.73 um unit is drawn by `sky130::sky130_fd_pr__res_high_po_5p73_draw` with a 2.08 um body, and Magic extracts it as `sky130_fd_pr__res_high_po_5p73` with l = 2.24. signoff's LVS reads that name as res_high_po with w = 5.73, so the schematic keeps `sky130_fd_pr__res_high_po w=5.73 l=2.24 m=4` a side. The two models differ slightly: at tt one unit reads 196.4 ohm with the generic model and 194.5 ohm with the fixed-width one, so the extracted netlist simulates a back-termination about 1% lower than the schematic.

LVS merges the fingers and drops the shorted dummies, so every other device matches as the schematic states it. `circuits/output.spice` is unchanged.

## Checks

`signoff/output.toml` holds the output stage to both DRC decks (the kit's KLayout deck and Magic's full rules), to LVS against `circuits/output.spice` and to one row of its own. The bench `output_gain` feeds ib with 106 uA from vdd, as the bias block does, holds both gates at vdd - 55 mV behind 25 ohm a side (the line's far end, a 50 ohm differential source), loads the outputs with 100 ohm between them and prints the differential gain from the gates to the outputs at 100 MHz.

| Corner | output_gain (V/V) |
|---|---|
| tt | 0.868 |
| ss_hot_low | 0.750 |
| ff_cold | 0.908 |

These are from `signoff run signoff/output.toml -j 2` on commit 7871268 (extracted), which passed in 15 s.

The row asks for 0.73 to 0.935. We set each limit halfway between an extreme corner and the same corner with a slip, which we simulated on the schematic:

| Corner | One back-termination unit left off | One pair finger on the wrong side |
|---|---|---|
| tt | 0.924 | 0.825 |
| ss_hot_low | 0.805 | 0.713 |
| ff_cold | 0.959 | 0.864 |

A missing unit fails the row at ff_cold and a misplaced finger at ss_hot_low. LVS catches both as well.

## Extracted wiring at the ports

The wiring inside the cell adds 486 fF in all (`signoff extract signoff/output.toml output`, build/extracted/output.spice).

| Net | Wiring (fF) | To vss (fF) | Largest coupling (fF) |
|---|---|---|---|
| ip | 15.9 | 4.0 | in 4.4, outn 3.5, tail 2.2, outp 1.8 |
| in | 18.2 | 7.3 | ip 4.4, tail 2.2, outp 2.1, outn 1.7 |
| outp | 106.5 | 58.4 | tail 26.2, outn 15.7, in 2.1, vdd 2.1, ip 1.8 |
| outn | 111.1 | 66.4 | tail 22.0, outp 15.7, ip 3.5, in 1.7, vdd 1.0 |
| ib | 150.7 | 108.4 | tail 40.9 |

Most of the vss figure at outp, outn and ib is not wiring. Magic counts m4 over m3 inside a MIM capacitor as a parasitic, although the capacitor's top plate lies between them. A bare 23.3 um capacitor extracts with 48.2 fF between its plates besides the device, and a 22.2 um one with 43.9 fF, so each 21.9 um pole capacitor carries about 43 fF of it. Without it, the outputs carry about 16 fF (outp) and 24 fF (outn) to vss, and outn's longer path through the gap accounts for the difference. Of the 15.7 fF between outp and outn, the capacitors and the wires outside the rings add only about 1.3 fF. The rest lies where the two nets are interleaved, in the pair and the resistor row, and where they cross on the way to their bars. Doubling the gap between the bars took off only 1.3 fF.
