# Preamp layout

![Preamp layout](preamp_layout.png)

The preamp is one flat cell, `preamp`, drawn by `layout/preamp.tcl` in the same way as the core: the kit's device generators (`sky130::sky130_fd_pr__nfet_01v8_draw` and `_pfet_01v8_draw` and their relatives, `sky130::sky130_fd_pr__res_high_po_5p73_draw` and `_1p41_draw`, `sky130::sky130_fd_pr__cap_mim_m3_1_draw`, `sky130::guard_ring`) are placed at computed coordinates and wired with explicit rectangles. `make layout` writes `build/layout/preamp.gds`, and `make plot` redraws the picture above.

The cell is drawn in the core's coordinates. Its right edge is at x = -9.1 um, which is the core's left edge, so the two cells abut when both are placed at the same origin. The cell spans x = -85.34 to -9.1 um and y = -128.43 to 77.64 um (76.2 um by 206.1 um, 15,711 um²). The common-mode divider, its keeper and its power-down switches take the lower 68.5 um and the 2 um added on the left.

## Floorplan

From the bottom up:

- The common-mode divider and its keeper, in two rows of 1.41 um poly units across the whole width.
- The ib capacitor, under the mirror, and to its right the divider's power-down switches XSdb and XSdt in one row.
- The tail mirror, in four rows of its own rings.
- A resistor row of nine units.
- The pairs row, PRE1 on the left and PRE2 at the right edge.
- A second resistor row of nine units.
- The capacitors: vcm's 2 pF over the termination, and the two PRE1 pole capacitors (9.88 um square) stacked over R_S.

Each resistor row holds, from left to right, four termination units, three PRE1 load units and two R_S units. inp and inn leave on m4 at x = -83.08 um, 2.3 um inside the left edge, where the floorplan brings the inputs in. Left of the resistor rows, where the divider stood before its keeper was added, the cell is now empty. vdd and vcm run from there down the cell's left side on m3 to the divider rows.

Node S sets about 1 MHz of the equaliser's peak frequency per femtofarad, so PRE2 sits at the right edge between the two R_S pairs. The S straps over PRE2's drains are 7 um long, and along the wire no R_S contact is more than 16 um from the core's edge. PRE2's tail, ap and an reach their places without passing over an R_S unit, and the tail strap keeps about 0.8 um from each S strap. sp and sn leave the cell on m4 bands at exactly the y of the core's S bands (sp 29.865 to 30.5 um, sn 27.8 to 28.435 um).

PRE1, the mirror, the termination, the divider and its switches are not tied to S and take the room above and below the core. The divider's rows hang below the core's bottom edge, where the core has nothing to abut.

## Matching

- PRE1 and PRE2 each form one row of fingers with shared diffusion. Two fingers round one drain strip make a unit, and the units run B A A B, with a dummy finger at each end tied to the tail.
- Every resistor group is split over the two rows with its sides swapped. The termination runs inp inn inp inn above the pairs and inn inp inn inp below, the PRE1 loads ap an ap and an ap an, and R_S sp sn and sn sp. A gradient in either direction then moves both sides alike. The groups abut, so the units at the ends of a group have neighbours. At each end of the rows, the end unit belongs to one side above the pairs and to the other side below them.
- The mirror rows put units of two fingers on either side of the diode in the order 1 2 1 (PRE1's tail, PRE2's tail, PRE1's tail), repeated six times and mirrored about the diode. Each row holds six diode fingers, so the diode and both tails share one centroid. Dummy fingers close every island.
- The divider is drawn as seven equal-width units, two of 21.5 um above vcm (T) and five of 27.5 um below it (B). The keeper is the same pattern ten times over (20 T and 50 B units), so it divides vdd in the divider's ratio as long as a gradient moves both alike.
- The divider's units sit in the middle of the upper row, in the order B B T T B B B (XRcmb5, XRcmb4, XRcmt1, XRcmt2, XRcmb3, XRcmb2, XRcmb1), with 16 keeper units on either side. The lower row holds the other 38 keeper units and one empty slot at its right end.
- The keeper's T units are drawn as ten pairs: two on each side of the divider in the upper row and six along the lower row, spaced evenly. Its B units fill the remaining slots, so both legs of the keeper spread over both rows and the full width, and the divider's units have keeper units of both legs on every side.
- In each of the two dividers, the centroid of the top leg lies close to that of the bottom leg: 1.3 um apart in the divider and 2.8 um apart in the keeper. A linear gradient of 1% per 100 um in sheet resistance, in any direction, then moves the two ratios apart by less than 0.2 mV.
- Within each row the T and B units have their tops in line, so their bottom ends lie 6 um apart. The units abut at the generator's own pitch (1.89 um), and the row's end units have neighbours on one side only, as in the resistor rows above.

## Wiring

- In each resistor row, the termination has two m2 buses over the contacts that face the pairs, one a side. The PRE1 loads and R_S have no bus. Each of their units is reached by its own riser from a via patch at that contact, so no signal bus runs over a unit of the other side. The far contacts share one m2 bus to vdd (loads and R_S) or to vcm (termination).
- Each pair has three straps. The drain straps lie near the strip ends (ap and sp above, an and sn below), 0.35 um in from the ends, and the tail strap is centred between them with about 0.85 um (PRE2) or 0.95 um (PRE1) of space on either side. PRE1's straps are on m2, 0.7 um high for the drains and 1.0 um for the tail. PRE2's tail strap is 0.7 um of m2 under m3. Its S straps are 0.45 um of m3 alone, reached from each drain strip through an m2 pad, so that they lie further from the gates and the tail strips that they cross.
- A resistor row reaches the drain strap on its own side on m3 and the strap on the far side on m4. The far risers pass through gaps in the tail strap's m3, and in PRE2 they run over a drain strip of their own net.
- sp leaves from the right end of its strap and sn from its far riser, so the two m4 bands run from there to the edge. A vss m4 shield runs between the bands up to 0.3 um from the edge.
- ap and an reach PRE2's gate bars through short m3 spines in the channel between the pairs. vdd joins the two rows' outer buses on a third spine there and runs to the cell's left side on m4.
- ap and an reach their pole capacitors from the upper resistor row over units of their own: ap on m3 from a riser over its inner unit, an on m3 from its far riser. Neither passes over an R_S unit.
- inp and inn reach PRE1's gate bars and the termination buses through spines left of PRE1, with vcm's spine next to them.
- The PRE1 tail leaves its strap on three 1.4 um m4 risers. The PRE2 tail rises on m4 over the lower row's inner an unit, jogs right just above the ring under the pairs, and climbs onto the left end of its strap, away from every S wire. Both tails drop onto their straps in every mirror row.
- Top plates of the capacitors are reached on m4 from below or from the left, away from the bottom plate contact that the generator draws on the right. Bottom plates reach a guard ring on m2 from an m3 tab, and m3 wires keep 1.6 um from every plate.
- vdd leaves the spine between the pairs on the m4 wire that carries the vdd pin, turns down at the cell's left side on m3 and reaches the divider rows. vcm leaves the termination's outer m2 bus at the same place, and runs down on m3 beside vdd.
- Over the top of the upper divider row, five m4 tracks (pd, pdb, vdd, vcm, dtop) run along the row. m3 wires drop from the switches onto the tracks and from the tracks onto the units. pd and pdb run on their tracks to the left edge, where their pins are. dbot needs no track, because XSdb's first drain strip lies over the divider's XRcmb5 and one m3 wire joins the two.
- Units in series are joined at their contact pads. Two neighbours are joined on m1. A join that passes other units runs on m1 where no pad lies on its band, which holds for a B unit passing under a T pair (the T units end 6 um higher) and for a T unit passing a run of B units at the T units' bottom end. Where pads do lie on the band, the join runs on m2 with a via at each end. The keeper's top leg changes rows on m3 at slots 2 and 36, and its bottom leg on m2 at the two ends of the rows.
- vcm reaches the divider on XRcmb1's top pad, where XRcmt2's m2 join also lands, and the keeper on the m2 join between XRkt20 and XRkb1. Both taps hang from the vcm track on their own m3 wires, so moving the divider's tap (the `vcm_low` fault) leaves the keeper on vcm.
- XSdt's vdd and dtop straps and XSdb's vss and dbot straps are 0.8 um m2 across the strips. XSdt's n-tap ring takes vdd from its vdd strap. XSdb's guard ring, and with it both divider rows' rings, joins the mirror's bottom ring on m1.

## Pins

| Port | Layer | Place (um) |
|---|---|---|
| sp | m4 | right edge, band 29.865 to 30.5, label at (-9.4, 30.185) |
| sn | m4 | right edge, band 27.8 to 28.435, label at (-9.4, 28.12) |
| inp | m4 | left side, (-83.08, 31.65) |
| inn | m4 | left side, (-83.08, 26.65) |
| vdd | m4 | left end of the wire from the pairs' spine, (-84.58, 40.705) |
| ib | m3 | spine left of the mirror, (-81.86, -31.8) |
| pd | m4 | left edge, on its track over the divider rows, (-85.19, -61.5) |
| pdb | m4 | left edge, on its track over the divider rows, (-85.19, -62.6) |
| vss | m1 | bottom mirror ring, (-79.66, -34.8) |

pd and pdb are 1.8 V CMOS inputs (pd high powers the divider down, pdb its complement from the bias block), so their wires carry no DC.

## Schematic changes

The divider in `circuits/preamp.spice` is written as the series units that are drawn (2 x 21.5 um and 5 x 27.5 um at w = 1.41), so that LVS compares like with like. The total lengths are unchanged, but each unit brings its own contact heads of about 220 ohm. The top leg is 2.8% and the bottom leg 3.5% higher than the single long devices, and vcm moves from 0.7583 to 0.7597 of vdd at tt. The pole capacitors are 9.88 um square instead of 11.5 um, so that each, with the drawn wiring on its node, gives what the 11.5 um capacitor gave the schematic alone (see Extracted wiring). Every other device keeps its schematic line. Magic extracts the resistors as `sky130_fd_pr__res_high_po_5p73` and `_1p41` without a width, and signoff matches them to the schematic's `sky130_fd_pr__res_high_po` at w = 5.73 and 1.41. The kit's models for the two names are the same device, so the extraction simulates as the schematic does.

The switches and the keeper are drawn exactly as the schematic writes them, XSdt as 48 fingers of 5 um at L = 0.25 um and XSdb as 8 fingers of 5 um at 0.15 um, each with a dummy finger at either end tied to its source, and the keeper as its 70 separate units. XSdt was first drawn at L = 0.15 um with 32 fingers; its leakage at ff_hot_low then moved the keeper 11 mV off the divider (see Keeper tracking), and the schematic and the SIZES block were changed together.

## Checks

`signoff/preamp.toml` holds the preamp alone to both DRC decks (the kit's KLayout deck and Magic's full rules), to LVS against `circuits/preamp.spice`, to extraction and to one row of its own. The bench `preamp_input` drives the pins from a 100 ohm differential source through 10 nF, feeds ib with 400 uA and loads each side of S with 100 fF. It prints the real part of the differential input impedance at 100 MHz. The row `preamp_rin` asks for 80 to 104 ohm. One termination unit left off would give 133 ohm at tt, and one unit wired to the other side 106.5 ohm.

| Corner | preamp_rin (ohm) |
|---|---|
| tt | 99.80 |
| ss_hot_low | 87.58 |
| ff_cold | 84.62 |

These are from `signoff run signoff/preamp.toml -j 2` on the drawing described here (extracted), which ended SIGNOFF PASS with zero DRC errors in both decks and a matching LVS. They equal those of the drawing before the keeper, to the figures shown.

The planted fault `termination_unit_open` enters the first termination unit of the upper row as a dummy, so neither of its ends is wired, and LVS reports the mismatch. The fault `vcm_low` of the whole circuit moves the divider's tap to XRcmb1's bottom pad, one unit down the bottom leg, in the layout and the schematic alike. With it applied to a copy of the tree, `signoff run signoff/preamp.toml --only lvs` still matches. It is caught by the headroom row of the whole circuit, which has not been rerun with it since the keeper was added.

### Keeper tracking

In power-down the keeper alone sets vcm, so the pins' common mode after a wake-up is off by the difference between the keeper's voltage and the divider's, which the outside coupling capacitors hold for about 150 us. The first drawing, with XSdt at L = 0.15 um, was run with pd low and with pd high at each locked corner and at the two crossing corners (plain ngspice with signoff's start-up file, extracted preamp, inputs AC-coupled). The difference was 0.37 to 0.75 mV at every corner but ff_hot_low, where it was 11.1 mV: XSdt leaked about 0.14 uA into the divider's top leg in power-down, and the keeper's 76 kohm turned that into 11.1 mV. At L = 0.25 um the same switch leaks about 40 pA there, and it drops 1.1 mV with pd low at ss_hot_low.

On the present drawing the wake-up bench of the whole circuit gives the pins' common-mode error 2 us after pd falls, on every drawn block's extraction: 0.43 mV at tt, 0.50 mV at ss_hot_low, 0.48 mV at ff_cold, 0.30 mV at ff_hot_low and 0.38 mV at ff_cold_high (signoff sim, bench wakeup, signoff/mamdle.toml and signoff/crossings.toml), and 0.26 mV at ff, 85 C, 1.89 V (make powerdown). The sign-off run of the whole circuit gives it at every corner.

## Extracted wiring

The wiring inside the preamp adds 1613 fF in all with XSdt at its final size (1580 fF with the first XSdt) (`signoff extract signoff/preamp.toml preamp`, build/extracted/preamp.spice), of which 243 fF came with the keeper, the switches and their wires on the first drawing. At the signal ports and the internal nodes ap and an, on the first drawing (the larger XSdt adds only to vdd, dtop and pd, and sp and sn read the same on both):

| Net | Wiring (fF) | Of which to vss (fF) | Largest couplings (fF) |
|---|---|---|---|
| sp | 13.9 | 3.8 | t2 6.3, sn 1.6, an 0.9, ap 0.7, vdd 0.5 |
| sn | 13.7 | 3.9 | t2 6.2, sp 1.6, ap 0.9, an 0.6, vdd 0.5 |
| ap | 62.1 | 17.1 | t1 27.8, an 6.7, inn 3.2, vdd 2.3, inp 1.8 |
| an | 65.4 | 20.6 | t1 27.7, ap 6.7, inp 4.2, vdd 2.8, t2 1.1 |
| inp | 39.6 | 12.1 | inn 16.1, an 4.2, t1 3.6, ap 1.8, vcm 1.7 |
| inn | 42.0 | 15.0 | inp 16.1, vcm 3.4, ap 3.2, t1 3.1 |
| ib | 490 | 283 | t1 141, t2 60, vcm 4.5 |
| vdd | 115.8 | 46.6 | dtop 30.1, vcm 14.3, pd 11.1, pdb 3.4, an 2.8 |

sp, sn, ap and an are the same as before the keeper was drawn (13.86 fF on sp and 13.75 fF on sn). inp and inn each gained 0.1 fF to vcm, which now runs down under the ends of their m4 wires. vdd gained the divider's wiring and XSdt's own drain and gate.

Before the straps were moved to the strip ends (112a587), sp and sn carried 17.7 and 17.4 fF (t2 7.9 and 8.2, sn to sp 2.5), and ap and an 78 and 82 fF (t1 32 and 33, 12.3 between them).

The design allows 10 fF of wiring on each side of S outside the core, and sp and sn still carry nearly 4 fF more. Most of what is left belongs to the devices rather than to the wires:

- Inside PRE2, each drain strip faces a tail strip on either side over its full 4 um. Magic gives 0.61 fF for each such pair of strips, which is 4.9 fF a side to t2, plus about 0.5 fF to the gates.
- Each R_S unit's contact head carries about 1.4 fF to the substrate and 0.17 fF to its vdd head, and the heads of neighbouring units in a row see each other through 0.3 fF. With two units a side and the units interleaved, this is about 4.1 fF a side, of which 0.6 fF is to the other side of S and 0.3 fF to ap or an.

These add up to about 9.5 fF a side before any strap, riser or band is drawn. Meeting 10 fF would need fewer or smaller R_S heads or a PRE2 with fewer drain strips, which are schematic changes.

The S wiring has been drawn three times. The first cut gave 17.7 fF on sp and 17.4 fF on sn. Moving the drain straps to the strip ends, with m3 on the tail strap alone, one riser a resistor unit and no bus, gave 14.2 and 13.9 fF. The third attempt put the S straps on m3 (13.9 and 13.8 fF) and narrowed them from 0.5 to 0.45 um (13.9 and 13.75 fF). Taking the vss shield away from between the bands lowered the totals by 0.1 fF but raised the coupling between sp and sn by 0.17 fF, so the shield stays. Dropping the outer R_S units to the bands beside PRE2 instead of over it gave 14.0 and 13.9 fF, because the two drops run side by side. 0.4 um straps leave too little room for the via2 and via3 cuts. The wires now add about 4.3 fF a side to what the devices carry.

Coupling to a common-mode node such as t1 or t2 loads a differential signal as fully as capacitance to vss does, and coupling between the two sides of a pair counts twice. Counted that way, the wiring is 15.4 fF on sp and 15.3 fF on sn, and 68.8 fF on ap and 72.1 fF on an (70.4 fF on average). The pole capacitors take up the latter. A MIM of side s gives 2 s^2 + 0.76 s fF, so the 11.5 um capacitor alone gave the schematic 273.2 fF, and 9.88 um gives 202.7 fF, which with 70.4 fF of wiring makes 273.2 fF.

On the bench above, swept from 100 MHz up, the extracted preamp of ef9d104 had its gain from the source to S fall 3 dB at 5.14 GHz at tt, 5.84 GHz at ss_hot_low and 6.48 GHz at ff_cold. On 112a587 it fell at 4.44, 5.07 and 5.66 GHz, and the schematic with 11.5 um capacitors falls at 5.38, 6.22 and 6.95 GHz. The wiring on S, which has no capacitor of its own to absorb it, is still in these figures.

## Current density

The kit has no electromigration rules, so we hold every drawn metal strap, bar and riser to 0.65 mA/um on m1 and m2, 1.5 mA/um on m3 and m4 and 2.3 mA/um on m5, at its DC current at ss, 85 C, 1.89 V with low poly resistance. li1 and single contacts have no such estimate and are not held. Where several straps join, a via array has at least as many cuts across the current's path as the narrower strap's width allows.

Every strap of the divider, the keeper and the switches carries 61 uA or less (56 uA through each switch and divider unit, 5 uA through the keeper), so they are drawn at the widths that their vias need: 0.5 um on m3 and m4, 0.8 um for the switches' m2 straps, and the 1.31 um contact pad between units. None of them reaches 1 mA.

The straps below carry more than 1 mA. Their currents are taken at tt as PRE1's tail 8 mA, PRE2's tail 4 mA, each side's PRE1 load 4 mA (three units, 1.33 mA each) and each side's R_S 5 mA (PRE2's 2 mA and up to 3 mA from the taps), and scaled by 1.45 to the estimate's corner. A strap that collects current along its length is given the current of its most loaded section, from the places of its risers. The ratio is the current over what the width allows at the estimate, and every strap above 1 is over. They have not been resized.

| Strap | Layer | Width (um) | Current, tt (mA) | Current, estimate (mA) | Ratio | IR drop (mV) |
|---|---|---|---|---|---|---|
| vdd wire from the pin to the pairs' spine | m4 | 1.0 | 18 | 26.1 | 17.4, over | 74 over 60.5 um |
| vdd spine between the resistor rows | m3 | 0.8 | 9 | 13.1 | 10.9, over | 18 over 23 um |
| Outer vdd bus, R_S side of the spine | m2 | 1.95 | 5 | 7.3 | 5.7, over | 3.3 |
| Outer vdd bus, load side of the spine | m2 | 1.95 | 4 | 5.8 | 4.6, over | 3.1 |
| vss return along the guard rings to the vss pin | m1 | 0.23 | 6.2 | 9.0 | 60, over | 340 over 70 um |
| Mirror vss strap, each half of a row | m2 | 1.65 | 1.55 | 2.3 | 2.1, over | 3.0 |
| PRE1 tail strap t1, right of the last riser | m2 and m3 | 1.0 each | 3.1 | 4.4 | 2.1, over | 0.8 |
| PRE1 tail strap at a riser window | m2 | 1.0 | 1.6 | 2.4 | 3.6, over | |
| t1 risers, three | m4 | 1.4 | 2.67 each | 3.9 | 1.8, over | 4.4 |
| t2 riser | m4 | 1.4 | 4 | 5.8 | 2.8, over | 7.1 |
| t2 jog under the pairs | m4 | 0.8 | 4 | 5.8 | 4.8, over | 2.3 |
| t2 climb to PRE2's strap | m4 | 1.0 | 4 | 5.8 | 3.9, over | 1.6 |
| PRE2 tail strap t2 | m2 and m3 | 0.7 each | 4 | 5.8 | 3.9, over | 1.3 |
| PRE2 tail strap at a riser window | m2 | 0.7 | 2.2 | 3.2 | 7.0, over | |
| Mirror t1 strap, each row | m2 and m3 | 2.55 each | 2 | 2.9 | 0.53 | |
| Mirror t2 strap, each row | m2 and m3 | 2.55 each | 1 | 1.45 | 0.26 | |
| PRE1 drain straps ap, an | m2 | 0.7 | 2.1 | 3.0 | 6.7, over | |
| PRE1 load risers | m3 or m4 | 0.8 | 1.33 | 1.9 | 1.6, over | |
| S straps sp, sn | m3 | 0.45 | 4.4 | 6.4 | 9.5, over | |
| S bands to the core's edge | m4 | 0.635 | 3 | 4.4 | 4.6, over | |
| R_S risers | m3 or m4 | 0.5 | 2.5 | 3.6 | 4.8, over | |

The IR drops use the extraction's sheet resistances (125 mohm on m1 and m2, 47 mohm on m3 and m4), with half the end-to-end drop for a strap that collects its current evenly. The vdd wire and the rings' vss return assume that vdd and vss enter the cell only at their pins. At the level above, vdd can be fed along its m4 wire and vss along the rings, which would take most of those drops away. The mirror's t1 and t2 straps are the only ones within their estimates.

