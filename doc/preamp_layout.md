# Preamp layout

![Preamp layout](preamp_layout.png)

The preamp is one flat cell, `preamp`, drawn by `layout/preamp.tcl` in the same way as the core: the kit's device generators (`sky130::sky130_fd_pr__nfet_01v8_draw` and its relatives, `sky130::sky130_fd_pr__res_high_po_5p73_draw` and `_1p41_draw`, `sky130::sky130_fd_pr__cap_mim_m3_1_draw`, `sky130::guard_ring`) are placed at computed coordinates and wired with explicit rectangles. `make layout` writes `build/layout/preamp.gds`, and `make plot` redraws the picture above.

The cell is drawn in the core's coordinates. Its right edge is at x = -9.1 um, which is the core's left edge, so the two cells abut when both are placed at the same origin. The cell spans x = -83.38 to -9.1 um and y = -59.9 to 77.64 um (74.3 um by 137.5 um).

## Floorplan

From the bottom up:

- The ib capacitor, under the mirror.
- The tail mirror, in four rows of its own rings.
- A resistor row of nine units.
- The pairs row, PRE1 on the left and PRE2 at the right edge.
- A second resistor row of nine units.
- The capacitors: vcm's 2 pF over the termination, and the two PRE1 pole capacitors (9.88 um square) stacked over R_S.

Each resistor row holds, from left to right, four termination units, three PRE1 load units and two R_S units. The common-mode divider stands in its own ring left of the resistor rows, and inp and inn leave on m4 at its left side.

Node S sets about 1 MHz of the equaliser's peak frequency per femtofarad, so PRE2 sits at the right edge between the two R_S pairs. The S straps over PRE2's drains are 7 um long, and along the wire no R_S contact is more than 16 um from the core's edge. PRE2's tail, ap and an reach their places without passing over an R_S unit, and the tail strap keeps about 0.8 um from each S strap. sp and sn leave the cell on m4 bands at exactly the y of the core's S bands (sp 29.865 to 30.5 um, sn 27.8 to 28.435 um).

PRE1, the mirror, the termination and the divider are not tied to S and take the room above and below the core.

## Matching

- PRE1 and PRE2 each form one row of fingers with shared diffusion. Two fingers round one drain strip make a unit, and the units run B A A B, with a dummy finger at each end tied to the tail.
- Every resistor group is split over the two rows with its sides swapped. The termination runs inp inn inp inn above the pairs and inn inp inn inp below, the PRE1 loads ap an ap and an ap an, and R_S sp sn and sn sp. A gradient in either direction then moves both sides alike. The groups abut, so the units at the ends of a group have neighbours. At each end of the rows, the end unit belongs to one side above the pairs and to the other side below them.
- The mirror rows put units of two fingers on either side of the diode in the order 1 2 1 (PRE1's tail, PRE2's tail, PRE1's tail), repeated six times and mirrored about the diode. Each row holds six diode fingers, so the diode and both tails share one centroid. Dummy fingers close every island.
- The divider is drawn as seven equal-width units, two of 21.5 um above vcm and five of 27.5 um below it.

## Wiring

- In each resistor row, the termination has two m2 buses over the contacts that face the pairs, one a side. The PRE1 loads and R_S have no bus. Each of their units is reached by its own riser from a via patch at that contact, so no signal bus runs over a unit of the other side. The far contacts share one m2 bus to vdd (loads and R_S) or to vcm (termination).
- Each pair has three straps. The drain straps lie near the strip ends (ap and sp above, an and sn below), 0.35 um in from the ends, and the tail strap is centred between them with about 0.85 um (PRE2) or 0.95 um (PRE1) of space on either side. PRE1's straps are on m2, 0.7 um high for the drains and 1.0 um for the tail. PRE2's tail strap is 0.7 um of m2 under m3. Its S straps are 0.45 um of m3 alone, reached from each drain strip through an m2 pad, so that they lie further from the gates and the tail strips that they cross.
- A resistor row reaches the drain strap on its own side on m3 and the strap on the far side on m4. The far risers pass through gaps in the tail strap's m3, and in PRE2 they run over a drain strip of their own net.
- sp leaves from the right end of its strap and sn from its far riser, so the two m4 bands run from there to the edge. A vss m4 shield runs between the bands up to 0.3 um from the edge.
- ap and an reach PRE2's gate bars through short m3 spines in the channel between the pairs. vdd joins the two rows' outer buses on a third spine there and runs to the divider on m4.
- ap and an reach their pole capacitors from the upper resistor row over units of their own: ap on m3 from a riser over its inner unit, an on m3 from its far riser. Neither passes over an R_S unit.
- inp and inn reach PRE1's gate bars and the termination buses through spines left of PRE1, with vcm's spine next to them.
- The PRE1 tail leaves its strap on three 1.4 um m4 risers. The PRE2 tail rises on m4 over the lower row's inner an unit, jogs right just above the ring under the pairs, and climbs onto the left end of its strap, away from every S wire. Both tails drop onto their straps in every mirror row.
- Top plates of the capacitors are reached on m4 from below or from the left, away from the bottom plate contact that the generator draws on the right. Bottom plates reach a guard ring on m2 from an m3 tab, and m3 wires keep 1.6 um from every plate.

## Pins

| Port | Layer | Place (um) |
|---|---|---|
| sp | m4 | right edge, band 29.865 to 30.5, label at (-9.4, 30.185) |
| sn | m4 | right edge, band 27.8 to 28.435, label at (-9.4, 28.12) |
| inp | m4 | left side of the divider, (-83.08, 31.65) |
| inn | m4 | left side of the divider, (-83.08, 26.65) |
| vdd | m4 | wire to the divider's top, (-81.375, 40.705) |
| ib | m3 | spine left of the mirror, (-81.86, -31.8) |
| vss | m1 | bottom mirror ring, (-79.66, -34.8) |

## Schematic changes

The divider in `circuits/preamp.spice` is written as the series units that are drawn (2 x 21.5 um and 5 x 27.5 um at w = 1.41), so that LVS compares like with like. The total lengths are unchanged, but each unit brings its own contact heads of about 220 ohm. The top leg is 2.8% and the bottom leg 3.5% higher than the single long devices, and vcm moves from 0.7583 to 0.7597 of vdd at tt. The pole capacitors are 9.88 um square instead of 11.5 um, so that each, with the drawn wiring on its node, gives what the 11.5 um capacitor gave the schematic alone (see Extracted wiring). Every other device keeps its schematic line. Magic extracts the resistors as `sky130_fd_pr__res_high_po_5p73` and `_1p41` without a width, and signoff matches them to the schematic's `sky130_fd_pr__res_high_po` at w = 5.73 and 1.41. The kit's models for the two names are the same device, so the extraction simulates as the schematic does.

## Checks

`signoff/preamp.toml` holds the preamp alone to both DRC decks (the kit's KLayout deck and Magic's full rules), to LVS against `circuits/preamp.spice`, to extraction and to one row of its own. The bench `preamp_input` drives the pins from a 100 ohm differential source through 10 nF, feeds ib with 400 uA and loads each side of S with 100 fF. It prints the real part of the differential input impedance at 100 MHz. The row `preamp_rin` asks for 80 to 104 ohm. One termination unit left off would give 133 ohm at tt, and one unit wired to the other side 106.5 ohm.

| Corner | preamp_rin (ohm) |
|---|---|
| tt | 99.80 |
| ss_hot_low | 87.58 |
| ff_cold | 84.62 |

These are from `signoff run signoff/preamp.toml -j 2` on 802bbe9 (extracted), which ended SIGNOFF PASS.

The planted fault `termination_unit_open` enters the first termination unit of the upper row as a dummy, so neither of its ends is wired, and LVS reports the mismatch.

## Extracted wiring

The wiring inside the preamp adds 1336 fF in all (`signoff extract signoff/preamp.toml preamp`, build/extracted/preamp.spice). At the signal ports and the internal nodes ap and an, on 802bbe9:

| Net | Wiring (fF) | Of which to vss (fF) | Largest couplings (fF) |
|---|---|---|---|
| sp | 13.9 | 3.8 | t2 6.3, sn 1.6, an 0.9, ap 0.7, vdd 0.5 |
| sn | 13.7 | 3.9 | t2 6.2, sp 1.6, ap 0.9, an 0.6, vdd 0.5 |
| ap | 62.1 | 17.1 | t1 27.8, an 6.7, inn 3.2, vdd 2.3, inp 1.8 |
| an | 65.4 | 20.6 | t1 27.7, ap 6.7, inp 4.2, vdd 2.8, t2 1.1 |
| inp | 39.4 | 12.1 | inn 16.1, an 4.2, t1 3.6, ap 1.8 |
| inn | 41.9 | 15.0 | inp 16.1, vcm 3.3, ap 3.2, t1 3.1 |
| ib | 488 | 286 | t1 141, t2 60 |
| vdd | 30.0 | 17.7 | vcm 3.4, an 2.8, ap 2.3 |

Before the straps were moved to the strip ends (112a587), sp and sn carried 17.7 and 17.4 fF (t2 7.9 and 8.2, sn to sp 2.5), and ap and an 78 and 82 fF (t1 32 and 33, 12.3 between them).

The design allows 10 fF of wiring on each side of S outside the core, and sp and sn still carry nearly 4 fF more. Most of what is left belongs to the devices rather than to the wires:

- Inside PRE2, each drain strip faces a tail strip on either side over its full 4 um. Magic gives 0.61 fF for each such pair of strips, which is 4.9 fF a side to t2, plus about 0.5 fF to the gates.
- Each R_S unit's contact head carries about 1.4 fF to the substrate and 0.17 fF to its vdd head, and the heads of neighbouring units in a row see each other through 0.3 fF. With two units a side and the units interleaved, this is about 4.1 fF a side, of which 0.6 fF is to the other side of S and 0.3 fF to ap or an.

These add up to about 9.5 fF a side before any strap, riser or band is drawn. Meeting 10 fF would need fewer or smaller R_S heads or a PRE2 with fewer drain strips, which are schematic changes.

The S wiring has been drawn three times. The first cut gave 17.7 fF on sp and 17.4 fF on sn. Moving the drain straps to the strip ends, with m3 on the tail strap alone, one riser a resistor unit and no bus, gave 14.2 and 13.9 fF. The third attempt put the S straps on m3 (13.9 and 13.8 fF) and narrowed them from 0.5 to 0.45 um (13.9 and 13.75 fF). Taking the vss shield away from between the bands lowered the totals by 0.1 fF but raised the coupling between sp and sn by 0.17 fF, so the shield stays. Dropping the outer R_S units to the bands beside PRE2 instead of over it gave 14.0 and 13.9 fF, because the two drops run side by side. 0.4 um straps leave too little room for the via2 and via3 cuts. The wires now add about 4.3 fF a side to what the devices carry.

Coupling to a common-mode node such as t1 or t2 loads a differential signal as fully as capacitance to vss does, and coupling between the two sides of a pair counts twice. Counted that way, the wiring is 15.4 fF on sp and 15.3 fF on sn, and 68.8 fF on ap and 72.1 fF on an (70.4 fF on average). The pole capacitors take up the latter. A MIM of side s gives 2 s^2 + 0.76 s fF, so the 11.5 um capacitor alone gave the schematic 273.2 fF, and 9.88 um gives 202.7 fF, which with 70.4 fF of wiring makes 273.2 fF.

On the bench above, swept from 100 MHz up, the extracted preamp of ef9d104 had its gain from the source to S fall 3 dB at 5.14 GHz at tt, 5.84 GHz at ss_hot_low and 6.48 GHz at ff_cold. On 112a587 it fell at 4.44, 5.07 and 5.66 GHz, and the schematic with 11.5 um capacitors falls at 5.38, 6.22 and 6.95 GHz. The wiring on S, which has no capacitor of its own to absorb it, is still in these figures.
