# Output stage layout

![Output stage layout](output_layout.png)

The output stage holds the pair, the back-termination, the two pole capacitors, the tail mirror and its ib capacitor in one flat cell, `output`. It is drawn by `layout/output.tcl`, a Magic script in the manner of the core's, which places the kit's own generators at computed coordinates and wires them with explicit rectangles. `make layout` writes `build/layout/output.gds`, and `make plot` redraws the picture above. The cell is 111.0 by 54.5 um (x from -4.9 to 106.1, y from -0.5 to 53.96 in its own coordinates).

## Floorplan

The rows are stacked from the bottom up, each inside its own substrate ring, and neighbouring rings share an edge.

- The tail mirror, folded into two rows. The diode sits between the two halves of the upper row.
- The pair, at the left edge next to the ip and in pins.
- The back-termination, one row of eight units, with its two output bars between it and the pair.

Supply current enters and leaves on wide bands (section Current density). A vdd band of m3 and m4 covers the back-termination row and runs out to the vdd pin on the left edge. vss leaves the upper mirror row down a bar in the left channel and the lower row along the bottom guard ring, where the vss pin is.

The capacitors stand to the right of the rings. The ib capacitor sits beside the mirror, and the two pole capacitors are stacked at the right edge, outn's beside the mirror and outp's beside the pair and the back-termination. Each output pin leaves its capacitor's top plate on the right edge, so outp and outn are 25.5 um apart there. Each pole capacitor is a 21.9 um MIM (0.98 pF), which with the cell's own wiring on its output gives the 1.1 pF that sets the output pole near 5 GHz.

The kit draws a MIM capacitor with the bottom plate's contact as an m4 strip along one side. The pole capacitors are turned so that this strip lies on the top edge (outp) or the bottom edge (outn), which leaves the left side free for the wire in and the right side for the pin.

ip and in arrive on m3 spines in the left channel, two slots (2.8 um) apart, and their gate bars are separated by an empty level on each side of the pair.

## Matching

- The pair is one row of 42 fingers of 5 um with shared diffusion. Two fingers round one drain strip make a unit, and the units run B A A B, so both sides have the same centroid. A dummy finger closes each end, with gate, drain and source on the tail.
- The back-termination units alternate A B A B A B A B, A on outp and B on outn. Each side has one end unit, and the two centroids lie one unit pitch (6.33 um) apart.
- The tail is split into four islands of 20 fingers, two a row around the centre. The diode's two fingers sit between the islands of the upper row. Dummy fingers close every island.

## Wiring

Strap widths and their currents are set in the SIZES block of `layout/output.tcl`.

- In the pair the outn strap runs along the top of the strips, the outp strap through the middle and the tail strap along the bottom, so that the tail leaves downwards on one plate while the outp risers climb. Every strap carries m3 over its length.
- Four risers a drain net leave the pair, each 2.0 um wide. outn climbs on m3 to its bar, and outp climbs on m4 across the outn strap and bar to its own bar.
- The tail leaves the whole length of its strap through one m4 plate, 18.4 um wide, which drops onto the tail bands of both mirror rows.
- Two 3.3 um bars of m2 and m3 run under the resistors, outn nearer the pair and outp 2 um above it. Each unit's bottom end drops on a 3.4 um m1 stub to its own bar. outp's m2 is left open where an outn stub passes under it. Past its last unit each bar goes on as 1.6 um of m3 to the right edge.
- The top ends share an m2 bar under the 6.1 um vdd band of m3 and m4.
- Every mirror strip carries 0.5 um of m1. In each mirror row a tail band (m2, m3 and m4, 4.1 um) covers the upper half of the strips and a vss band (m2 and m3, 4.8 um) the lower half. In the upper row the diode's ib band runs between the two, out to the ib spine.
- The upper row's vss band leaves at the left into a 6.8 um bar of m3 and m4 in the left channel, which drops to the lower row's vss band. That band (m2, m3 and m4) reaches below the bottom guard ring and carries the vss pin. The guard rings join vss at the pin alone, so they carry no supply current.
- outp goes straight from its bar into its capacitor's top plate on m4. outn turns down just outside the ring and reaches its capacitor through the gap between the two pole capacitors.
- The ib gate bars and the ib band join an m3 spine in the right channel, which runs down to the ib pin on the bottom edge. An m4 strap joins the spine to the ib capacitor's top plate.
- The lower row's vss band continues on m2 to the ib capacitor's bottom plate, whose m3 is joined to both pole capacitors' plates. The plates hang from that one tie, so no supply current flows through them. The vias stay off the plate, because none may sit under the capacitor.

## Pins

| Port | Layer | x, y (um) | Place |
|---|---|---|---|
| ip | m3 | -1.2, 30.37 | left channel, slot 0, pair row |
| in | m3 | -4.0, 30.37 | left channel, slot 2, pair row |
| outp | m4 | 105.8, 38.11 | right edge, outp capacitor |
| outn | m4 | 105.8, 12.61 | right edge, outn capacitor |
| ib | m3 | 53.64, 0.3 | bottom edge, right channel |
| vdd | m4 over m3 | -4.6, 48.11 | left edge, vdd band |
| vss | m4 over m3 | 1.0, 0.0 | lower vss band, over the bottom guard ring |

Note that the in spine lies between the ip spine and the edge, so a wire to ip from the left must cross it on m4. vdd and vss kept their places when the straps were sized from their currents. Their labels now lie on the bands' m4, and vss no longer sits on the ring's m1.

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

These are from `signoff run signoff/output.toml -j 2` on the extracted layout with the straps of the section Current density, the same figures as on commit 7871268 before the resize.

The row asks for 0.73 to 0.935. We set each limit halfway between an extreme corner and the same corner with a slip, which we simulated on the schematic:

| Corner | One back-termination unit left off | One pair finger on the wrong side |
|---|---|---|
| tt | 0.924 | 0.825 |
| ss_hot_low | 0.805 | 0.713 |
| ff_cold | 0.959 | 0.864 |

A missing unit fails the row at ff_cold and a misplaced finger at ss_hot_low. LVS catches both as well.

## Extracted wiring at the ports

The wiring inside the cell adds 595 fF in all (`signoff extract signoff/output.toml output`, build/extracted/output.spice, with the straps of the section Current density). Before the straps were sized from their currents it added 486 fF, and the table gives those figures in brackets.

| Net | Wiring (fF) | To vss (fF) | Largest coupling (fF) |
|---|---|---|---|
| ip | 16.3 (15.9) | 4.0 (4.0) | in 4.4, outn 3.7, tail 3.6, outp 0.6 |
| in | 18.9 (18.2) | 7.2 (7.3) | ip 4.4, tail 2.7, outn 2.1, outp 2.0 |
| outp | 111.7 (106.5) | 58.5 (58.4) | tail 23.6, outn 22.5, vdd 4.5, in 2.0, ip 0.6 |
| outn | 121.7 (111.1) | 70.8 (66.4) | outp 22.5, tail 19.3, ip 3.7, vdd 2.7, in 2.1 |
| ib | 158.3 (150.7) | 110.3 (108.4) | tail 46.8 |

Most of the vss figure at outp, outn and ib is not wiring. Magic counts m4 over m3 inside a MIM capacitor as a parasitic, although the capacitor's top plate lies between them. A bare 23.3 um capacitor extracts with 48.2 fF between its plates besides the device, and a 22.2 um one with 43.9 fF, so each 21.9 um pole capacitor carries about 43 fF of it. Without it, the outputs carry about 16 fF (outp) and 28 fF (outn) to vss. outn's stubs run past the outp bar to the lower bar, and its wire reaches the capacitor through the gap, which accounts for the difference.

Of the 22.5 fF between outp and outn (15.7 fF before), the capacitors and the wires outside the rings add only about 1.3 fF. The rest lies where the two nets are interleaved, in the pair and the resistor row, and where they cross on the way to their bars. The crossings grew with the straps, and the first drawing of the wider bars, stubs and risers gave 27.6 fF. Opening outp's m2 over the outn stubs, so that they face m3 alone, took off about 4 fF. With the straps' widths fixed by their currents, the crossings can't shrink much further. Counting outp to outn twice, as the schematic's pole capacitor does, each output now carries about 134 fF (outp) and 144 fF (outn) against 122 and 127 fF before, about 1.3% more on the 1.1 pF that sets the output pole. The tail plate and bands raise the tail's own capacitance from 193 to 282 fF, which no differential path sees.

We measured what the resize does to the whole circuit by running the benches twice on the same preamp, core and bias extractions, once with this stage as it was before and once as drawn now: `signoff sim signoff/mamdle.toml ac --corner tt,ss_hot,ff_cold`, `signoff sim signoff/crossings.toml loop --corner ff_cold_high` and `signoff sim signoff/crossings.toml eye --corner ff_hot_low`, each with `--samples 0`.

| Bench | Corner | Figure | Before | Now |
|---|---|---|---|---|
| ac | tt | boost_db, peak_ghz | 10.65, 2.464 | 10.63, 2.464 |
| ac | ss_hot | boost_db, peak_ghz | 9.273, 2.2406 | 9.252, 2.2402 |
| ac | ff_cold | boost_db, peak_ghz | 11.40, 2.7454 | 11.38, 2.7451 |
| loop | ff_cold_high | margin_both_db | 4.132 | 4.134 |
| eye | ff_hot_low | eye_mv | 78.51 | 78.68 |

The peak moves by 0.5 MHz at most and the boost by 0.02 dB. The preamp extraction in these runs was a later one than that of commit 741a235, and it alone moved the ss_hot peak from 2.247 to 2.241 GHz.

## Current density

The kit gives no electromigration rules, so we hold every metal strap, bar and riser of the cell to 0.65 mA/um on m1 and m2, 1.5 mA/um on m3 and m4 and 2.3 mA/um on m5 at its DC current. li1 and single contacts have no such estimate and are not held. Neither is the m1 that the kit's generator draws along the pair's diffusion strips, which no strap arrangement can hold at the pair's finger width (see below).

The currents are those of the operating point of the most supply current, recorded by `make current-density` on commit 56dc422 (ss, 85 C, 1.89 V, low resistance, both taps at full code, extracted netlists, build/current_density/currents.csv). In this stage xmt carries 16.39 mA, xmp and xmn 8.19 mA each, each back-termination unit 2.05 mA and xmd 0.156 mA. vdd feeds the 16.39 mA through the back-termination, and vss takes 16.55 mA. The extraction holds no resistance, so the straps don't change these currents.

A strap that collects current along its length is rated at its most loaded section. The split among parallel risers and along the output bars and pair straps comes from a nodal model of the drawn straps, each a resistor from its sheet resistance and size, with the units and drains as current sources. The rightmost riser of each net takes the most, because most units lie to the right of the pair. Where a strap is drawn on two or three layers joined along its length, the current divides by their sheet conductance (m3 takes 73% beside m2 of the same width), and the ratio given is that of the more loaded layer. Every via array covers the whole overlap of the two straps that it joins, so it has as many cuts across the current's path as the narrower strap allows (for example 4 via3 cuts across a 2.0 um riser and 10 via1 cuts across a 3.4 um stub).

| Strap | Layer | Width (um) | Current (mA) | Ratio | IR drop (mV) |
|---|---|---|---|---|---|
| vdd band, pin to the first unit | m3 and m4 | 6.1 | 16.39 | 0.90 | 1.9, pin to the last unit |
| Unit stubs, eight | m1 | 3.4 | 2.05 each | 0.93 | |
| outn bar, last outn riser to the next unit | m2 and m3 | 3.3 | 6.15 | 0.90 | |
| outp bar, last outp riser to the next unit | m2 and m3 | 3.3 | 4.10 | 0.60 | |
| outp bar, open m2 over the outn stub at x = 23.1 | m3 | 3.3 | 4.10 | 0.83 | |
| outp risers, four | m4 | 2.0 | 1.66 to 2.62 | 0.87 | |
| outn risers, four | m3 | 2.0 | 1.86 to 2.40 | 0.80 | |
| Pair outn strap, most loaded section | m2 and m3 | 1.3 | 2.40 | 0.89 | |
| Pair outp strap, most loaded section | m2 and m3 | 1.3 | 1.80 | 0.67 | |
| Pair tail strap, left of the tail plate | m2 and m3 | 1.3 | 1.23 | 0.46 | |
| Tail plate, pair to the upper row | m4 | 18.4 | 16.39 | 0.59 | 0.56, pair to the lower row |
| Tail plate, upper to lower row | m4 | 18.4 | 8.20 | 0.30 | |
| Tail band of each row, right of the plate | m2, m3 and m4 | 4.1 | 4.51 | 0.31 | 0.33 |
| vss band of the upper row, left end | m2 and m3 | 4.8 | 8.35 | 0.84 | 1.43 |
| vss bar in the left channel | m3 and m4 | 6.8 | 8.35 | 0.41 | 0.45 |
| vss band of the lower row, to the pin | m2, m3 and m4 | 5.9 | 8.20 | 0.39 | 0.69 |

Every other metal carries less than 1 mA. The m2 under the vdd band takes about 5% of the band's current, 0.7 mA at most. The ib band and spine carry xmd's 0.156 mA. The narrow ends of the output bars, the wires to the pole capacitors, the capacitors' plates and the guard rings carry no DC.

Each mirror strip carries two fingers' current, 0.41 mA. Its m1 is widened to 0.5 um, and the tail and vss bands each cover about half of its 10 um, so at most 0.24 mA runs along a strip's m1 beyond its band (0.48 mA/um, 0.74 of the estimate).

The pair's strips are 5 um long on a 0.48 um pitch, with the generator's 0.23 um of m1 along each, and a drain or tail strip carries two fingers' current, 0.82 mA. Each of the three straps covers 1.3 um of a strip, so up to 0.58 mA runs along the m1 of an outn or tail strip to its strap (2.5 mA/um, 3.9 times the estimate) and 0.30 mA along an outp strip, which is strapped in the middle. The pitch leaves room for at most 0.34 um of m1, and even with m2 laid along each strip over its m1 the top and bottom straps would each have to cover nearly half of it. Holding these strips needs shorter fingers, which is a change of the schematic's finger count.

The IR drops use the kit's typical sheet resistances (125 mohm/sq on m1 and m2, 47 mohm/sq on m3 and m4, from res_typical__cap_typical in the kit's ngspice models). The kit's low corner with its temperature coefficients (3.2e-3 to 3.4e-3 per kelvin from 30 C) comes within 5% of the same values at 85 C. vdd and vss enter the cell at their pins alone, and each drop runs from the pin to the farthest device. The table leaves out the vias, which Magic's extraction rules put at 4.5 ohm a via1 cut and 3.41 ohm a via2 or via3 cut. The largest are in the tail's path: each pair tail strip reaches its strap through four via1 cuts (0.9 mV at 0.82 mA), and the strap's via2 and via3 arrays drop about 0.4 mV each. The tail path from a pair strip to the farthest tail drain thus drops about 2.6 mV, and the mirror's sources lie within 1.9 mV of the vss pin. These are small beside the 50 mV that the headroom row asks for, so no bar is widened beyond its estimate for IR drop.

Before this sizing the whole tail current returned to the vss pin along the guard ring's 0.23 um m1, and the vdd bar was 1.65 um of m2 under 2.5 um of m3.
