# Preamp layout

![Preamp layout](preamp_layout.png)

The preamp is one flat cell, `preamp`, drawn by `layout/preamp.tcl` in the same way as the core: the kit's device generators (`sky130::sky130_fd_pr__nfet_01v8_draw` and `_pfet_01v8_draw` and their relatives, `sky130::sky130_fd_pr__res_high_po_5p73_draw` and `_1p41_draw`, `sky130::sky130_fd_pr__cap_mim_m3_1_draw`, `sky130::guard_ring`) are placed at computed coordinates and wired with explicit rectangles. `make layout` writes `build/layout/preamp.gds`, and `make plot` redraws the picture above. The picture leaves out m5, which carries the supply bars, PRE2's tail out of the pair and the two R_S risers that cross PRE2.

The cell is drawn in the core's coordinates. Its right edge is at x = -9.1 um, which is the core's left edge, so the two cells abut when both are placed at the same origin. The cell spans x = -85.34 to -9.1 um and y = -128.43 to 77.64 um (76.2 um by 206.1 um, 15,711 um²). The common-mode divider, its keeper and its power-down switches take the lower 68.5 um and the 2 um added on the left.

## Floorplan

From the bottom up:

- The common-mode divider and its keeper, in two rows of 1.41 um poly units across the whole width.
- The ib capacitor, under the mirror, and to its right the divider's power-down switches XSdb and XSdt in one row.
- The tail mirror, in four rows of its own rings.
- A resistor row of ten columns, one of them empty.
- The pairs row, PRE1 on the left and PRE2 near the right edge.
- A second resistor row of ten columns.
- The capacitors: vcm's 2 pF over the termination, and the two PRE1 pole capacitors (9.74 um square) stacked over R_S.

Each resistor row holds, from left to right, four termination units, three PRE1 load units, an empty column and two R_S units. The loads sit over the middle of PRE1, so that its drain straps carry little current along their length. The empty column lets PRE2's tail cross the lower row and the pole capacitors' wires cross the upper one, clear of every signal head. inp and inn leave on m4 at x = -83.08 um, 2.3 um inside the left edge, where the floorplan brings the inputs in. The rows end at x = -73.52 um. Left of them, vdd comes down the cell's left side on an m5 bar from its pin to the lower row, and vdd and vcm run down on m3 to the divider rows.

Node S sets about 1 MHz of the equaliser's peak frequency per femtofarad, so PRE2 sits near the right edge between the two R_S pairs. It stands 2.9 um in from the ring, so that the riser from the lower right R_S unit passes beside it. The S straps over PRE2's drains are about 8 um long, and along the wire no R_S contact is more than 14 um from the core's edge. PRE2's tail, ap and an reach their places without passing over an R_S unit. sp and sn leave the cell at the core's S bands (sp 29.865 to 30.5 um, sn 27.8 to 28.435 um). The preamp's bands keep those inner edges and widen away from each other to 2.1 um (sp 29.865 to 31.965 um on m4, sn 26.335 to 28.435 um on m3, stepping up to m4 over the last 1.3 um before the edge).

PRE1, the mirror, the termination, the divider and its switches are not tied to S and take the room above and below the core. The divider's rows hang below the core's bottom edge, where the core has nothing to abut.

## Matching

- PRE1 and PRE2 each form one row of fingers with shared diffusion. Two fingers round one drain strip make a unit, and the units run B A A B, with a dummy finger at each end tied to the tail.
- Every resistor group is split over the two rows with its sides swapped. The termination runs inp inn inp inn above the pairs and inn inp inn inp below, the PRE1 loads ap an ap and an ap an, and R_S sp sn and sn sp. A gradient in either direction then moves both sides alike. The termination and the loads abut, so the units at the ends of those groups have neighbours. The loads and R_S end at the empty column, where in each row the end unit of each group belongs to one side above the pairs and to the other side below them, as at the outer ends of the rows.
- The mirror rows put units of two fingers on either side of the diode in the order 1 2 1 (PRE1's tail, PRE2's tail, PRE1's tail), repeated six times and mirrored about the diode. Each row holds six diode fingers, so the diode and both tails share one centroid. Dummy fingers close every island.
- The divider is drawn as seven equal-width units, two of 21.5 um above vcm (T) and five of 27.5 um below it (B). The keeper is the same pattern ten times over (20 T and 50 B units), so it divides vdd in the divider's ratio as long as a gradient moves both alike.
- The divider's units sit in the middle of the upper row, in the order B B T T B B B (XRcmb5, XRcmb4, XRcmt1, XRcmt2, XRcmb3, XRcmb2, XRcmb1), with 16 keeper units on either side. The lower row holds the other 38 keeper units and one empty slot at its right end.
- The keeper's T units are drawn as ten pairs: two on each side of the divider in the upper row and six along the lower row, spaced evenly. Its B units fill the remaining slots, so both legs of the keeper spread over both rows and the full width, and the divider's units have keeper units of both legs on every side.
- In each of the two dividers, the centroid of the top leg lies close to that of the bottom leg: 1.3 um apart in the divider and 2.8 um apart in the keeper. A linear gradient of 1% per 100 um in sheet resistance, in any direction, then moves the two ratios apart by less than 0.2 mV.
- Within each row the T and B units have their tops in line, so their bottom ends lie 6 um apart. The units abut at the generator's own pitch (1.89 um), and the row's end units have neighbours on one side only, as in the resistor rows above.

## Wiring

- In each resistor row, the termination has two m2 buses over the contacts that face the pairs, one a side, and one m2 bus to vcm over its far contacts. The PRE1 loads and R_S have no bus. Each of their inner contacts carries an m2 plate over the whole head, and its own riser leaves from there, so no signal bus runs over a unit of the other side. The plate shares the head's sideways current with m1, which alone would carry up to 2.2 mA in a head 2 um high.
- Each load and R_S unit's far contact is stacked from m1 to m5 over its whole width, with three via4 cuts up to its row's vdd bar. In the lower row the stack leaves out m4 within 0.4 um of a tail riser, so the two load units that a riser crosses keep one and two via4 cuts.
- PRE1 has three straps. ap lies near the top strip ends and an near the bottom ones, each 1.0 um of m3 reached from its own drain strips through m2 pads, so that no m2 of theirs runs over the tail strips. The tail strap t1 is 1.1 um of m2 under m3, centred between them with 0.75 um of space either side.
- PRE2's S straps are m3 at the strip ends, reaching 0.35 um past them over the gate contacts. They are 0.75 um deep, and 1.05 um only between each near R_S riser and the drains that it feeds, so that the rest keeps 1.0 um from the tail strap. The tail strap t2 is 1.2 um of m2 under m3, with m4 on it left of the sn riser.
- A load unit reaches the drain strap on its own side on m3 and the strap on the far side on m4, which lands on the far strap's m3. The R_S units left of the empty column reach their own side's strap on m3. The two on the right cross PRE2 on m5, where they lie furthest from the strips, the gates and each other: sn lands on its strap at the bottom of PRE2, and sp rises beside PRE2 to its band.
- sp leaves on its m4 band from the right end of its strap. sn runs on its strap, doubled by m4 from its riser, widens on m3 past PRE2 and steps up to m4 at the edge. A vss m4 shield runs between the bands up to 0.3 um from the edge.
- ap and an reach PRE2's gate bars through short m3 spines in the channel between the pairs. ap reaches its pole capacitor on m3 straight up from its PRE1 strap, and an on its own spine extended upwards, both through the upper row's empty column. Neither passes over an R_S unit.
- inp and inn reach PRE1's gate bars and the termination buses through spines left of PRE1, with vcm's spine next to them.
- The PRE1 tail leaves its strap on four m4 risers (3.0, 2.5, 2.5 and 2.7 um), spread along PRE1 in the room that the load risers leave, the last in the lower row's empty column. The PRE2 tail leaves its strap through two via4 cuts into an m5 hat over PRE2's left half, which carries it left over the channel and down beside PRE1. In the lower row's empty column it steps down to m3 and m4 together, and under the row it widens to 4.8 um of m4. Both tails drop onto their straps in every mirror row.
- Top plates of the capacitors are reached on m4 from below or from the left, away from the bottom plate contact that the generator draws on the right. Bottom plates reach a guard ring on m2 from an m3 tab, and m3 wires keep 1.6 um from every plate.
- vdd enters at its pin on the cell's left side and runs on m5: a 5.9 um bar down the left side and one along each resistor row's far contacts. The bars stand 1.15 um clear of the inner heads, step further back over R_S, and keep m5's 1.6 um from the R_S risers and PRE2's tail. The pin's own m4 pad also carries the divider's vdd down the left side on m3. vcm leaves the termination's outer m2 bus at the same place, and runs down on m3 beside it.
- vss leaves each mirror row on 3.7 um of m3 over the row's m2 strap, which also covers the ib strap, to a 9.0 um m5 trunk over the rows' left end. The trunk runs down to the vss pin on the mirror's bottom ring.
- Over the top of the upper divider row, five m4 tracks (pd, pdb, vdd, vcm, dtop) run along the row. m3 wires drop from the switches onto the tracks and from the tracks onto the units. pd and pdb run on their tracks to the left edge, where their pins are. dbot needs no track, because XSdb's first drain strip lies over the divider's XRcmb5 and one m3 wire joins the two.
- Units in series are joined at their contact pads. Two neighbours are joined on m1. A join that passes other units runs on m1 where no pad lies on its band, which holds for a B unit passing under a T pair (the T units end 6 um higher) and for a T unit passing a run of B units at the T units' bottom end. Where pads do lie on the band, the join runs on m2 with a via at each end. The keeper's top leg changes rows on m3 at slots 2 and 36, and its bottom leg on m2 at the two ends of the rows.
- vcm reaches the divider on XRcmb1's top pad, where XRcmt2's m2 join also lands, and the keeper on the m2 join between XRkt20 and XRkb1. Both taps hang from the vcm track on their own m3 wires, so moving the divider's tap (the `vcm_low` fault) leaves the keeper on vcm.
- XSdt's vdd and dtop straps and XSdb's vss and dbot straps are 0.8 um m2 across the strips. XSdt's n-tap ring takes vdd from its vdd strap. XSdb's guard ring, and with it both divider rows' rings, joins the mirror's bottom ring on m1.

## Pins

| Port | Layer | Place (um) |
|---|---|---|
| sp | m4 | right edge, band 29.865 to 31.965, label at (-9.4, 30.185) |
| sn | m4 | right edge, band 26.335 to 28.435, label at (-9.4, 28.12) |
| inp | m4 | left side, (-83.08, 31.65) |
| inn | m4 | left side, (-83.08, 26.65) |
| vdd | m5 | left side, where the vdd bars meet, (-84.58, 40.705) |
| ib | m3 | spine left of the mirror, (-81.86, -31.8) |
| pd | m4 | left edge, on its track over the divider rows, (-85.19, -61.5) |
| pdb | m4 | left edge, on its track over the divider rows, (-85.19, -62.6) |
| vss | m5 | foot of the vss trunk over the bottom mirror ring, (-79.66, -34.8) |

pd and pdb are 1.8 V CMOS inputs (pd high powers the divider down, pdb its complement from the bias block), so their wires carry no DC.

Every pin keeps its place. vdd and vss move up to m5, where the bars that carry their current meet. At the recorded operating point of Current density the cell draws 25.6 mA from vdd and returns 20.1 mA to vss, so the level above must land each on at least 11.1 um (vdd) and 8.8 um (vss) of m5 to stay within the estimate. The S bands keep the core's inner edges, so a wider core band that grows away from the other side meets them whole.

## Schematic changes

The divider in `circuits/preamp.spice` is written as the series units that are drawn (2 x 21.5 um and 5 x 27.5 um at w = 1.41), so that LVS compares like with like. The total lengths are unchanged, but each unit brings its own contact heads of about 220 ohm. The top leg is 2.8% and the bottom leg 3.5% higher than the single long devices, and vcm moves from 0.7583 to 0.7597 of vdd at tt. The pole capacitors are 9.74 um square instead of 11.5 um, so that each, with the drawn wiring on its node, gives what the 11.5 um capacitor gave the schematic alone (see Extracted wiring). Every other device keeps its schematic line. Magic extracts the resistors as `sky130_fd_pr__res_high_po_5p73` and `_1p41` without a width, and signoff matches them to the schematic's `sky130_fd_pr__res_high_po` at w = 5.73 and 1.41. The kit's models for the two names are the same device, so the extraction simulates as the schematic does.

The switches and the keeper are drawn exactly as the schematic writes them, XSdt as 48 fingers of 5 um at L = 0.25 um and XSdb as 8 fingers of 5 um at 0.15 um, each with a dummy finger at either end tied to its source, and the keeper as its 70 separate units. XSdt was first drawn at L = 0.15 um with 32 fingers; its leakage at ff_hot_low then moved the keeper 11 mV off the divider (see Keeper tracking), and the schematic and the SIZES block were changed together.

## Checks

`signoff/preamp.toml` holds the preamp alone to both DRC decks (the kit's KLayout deck and Magic's full rules), to LVS against `circuits/preamp.spice`, to extraction and to one row of its own. The bench `preamp_input` drives the pins from a 100 ohm differential source through 10 nF, feeds ib with 400 uA and loads each side of S with 100 fF. It prints the real part of the differential input impedance at 100 MHz. The row `preamp_rin` asks for 80 to 104 ohm. One termination unit left off would give 133 ohm at tt, and one unit wired to the other side 106.5 ohm.

| Corner | preamp_rin (ohm) |
|---|---|
| tt | 99.80 |
| ss_hot_low | 87.58 |
| ff_cold | 84.62 |

These are from `signoff run signoff/preamp.toml -j 2` on the drawing described here (extracted), which ended SIGNOFF PASS with zero DRC errors in both decks, a matching LVS and the planted fault caught. They equal those of the drawing before the straps were sized for current, and of the one before the keeper, to the figures shown.

The planted fault `termination_unit_open` enters the first termination unit of the upper row as a dummy, so neither of its ends is wired, and LVS reports the mismatch. The fault `vcm_low` of the whole circuit moves the divider's tap to XRcmb1's bottom pad, one unit down the bottom leg, in the layout and the schematic alike. With it applied to a copy of the tree, `signoff run signoff/preamp.toml --only lvs` still matches, as it does with `pd_switch_open`, which bridges XSdt in the layout and the schematic alike. It is caught by the headroom row of the whole circuit, which has not been rerun with it since the keeper was added.

### Keeper tracking

In power-down the keeper alone sets vcm, so the pins' common mode after a wake-up is off by the difference between the keeper's voltage and the divider's, which the outside coupling capacitors hold for about 150 us. The first drawing, with XSdt at L = 0.15 um, was run with pd low and with pd high at each locked corner and at the two crossing corners (plain ngspice with signoff's start-up file, extracted preamp, inputs AC-coupled). The difference was 0.37 to 0.75 mV at every corner but ff_hot_low, where it was 11.1 mV: XSdt leaked about 0.14 uA into the divider's top leg in power-down, and the keeper's 76 kohm turned that into 11.1 mV. At L = 0.25 um the same switch leaks about 40 pA there, and it drops 1.1 mV with pd low at ss_hot_low.

On the drawing before the straps were sized for current (the divider, the keeper and the switches are unchanged since), the wake-up bench of the whole circuit gave the pins' common-mode error 2 us after pd falls, on every drawn block's extraction: 0.43 mV at tt, 0.50 mV at ss_hot_low, 0.48 mV at ff_cold, 0.30 mV at ff_hot_low and 0.38 mV at ff_cold_high (signoff sim, bench wakeup, signoff/mamdle.toml and signoff/crossings.toml), and 0.26 mV at ff, 85 C, 1.89 V (make powerdown). The sign-off run of the whole circuit gives it at every corner.

## Extracted wiring

The wiring inside the preamp adds 1773 fF in all (`signoff extract signoff/preamp.toml preamp`, build/extracted/preamp.spice, on the drawing described here), against 1613 fF before the straps were sized for current. At the signal ports and the internal nodes ap and an:

| Net | Wiring (fF) | Of which to vss (fF) | Largest couplings (fF) |
|---|---|---|---|
| sp | 17.5 | 4.8 | t2 6.8, sn 2.6, an 1.3, vdd 1.2, ap 0.7 |
| sn | 18.1 | 4.7 | t2 7.6, sp 2.6, ap 1.3, vdd 1.2, an 0.8 |
| ap | 66.8 | 17.9 | t1 29.1, an 7.4, inn 4.1, vdd 3.0, inp 1.8 |
| an | 70.5 | 20.9 | t1 31.0, ap 7.4, inp 4.3, vdd 2.1, inn 1.5 |
| inp | 42.6 | 12.2 | inn 16.9, t1 4.7, an 4.3, ap 1.8, vcm 1.6 |
| inn | 45.5 | 15.1 | inp 16.9, ap 4.1, vcm 3.4, t1 3.2, an 1.5 |
| ib | 517 | 317 | t1 135, t2 58, vcm 4.5 |
| vdd | 181.8 | 72.8 | dtop 40.9, pd 18.1, vcm 17.0, t1 13.4, pdb 3.4 |

Before the straps were sized for current, sp carried 13.86 fF and sn 13.75 fF (t2 6.3 and 6.2, sn to sp 1.6), ap 62.1 fF and an 65.4 fF, and inp and inn 39.6 and 42.0 fF. Before the straps were moved to the strip ends (112a587), sp and sn carried 17.7 and 17.4 fF (t2 7.9 and 8.2, sn to sp 2.5), and ap and an 78 and 82 fF (t1 32 and 33, 12.3 between them).

The design allows 10 fF of wiring on each side of S outside the core. Most of the first 9.5 fF belongs to the devices rather than to the wires:

- Inside PRE2, each drain strip faces a tail strip on either side over its full 4 um. Magic gives 0.61 fF for each such pair of strips, which is 4.9 fF a side to t2, plus about 0.5 fF to the gates.
- Each R_S unit's contact head carries about 1.4 fF to the substrate and 0.17 fF to its vdd head, and the heads of neighbouring units in a row see each other through 0.3 fF. With two units a side and the units interleaved, this is about 4.1 fF a side, of which 0.6 fF is to the other side of S and 0.3 fF to ap or an.

Meeting 10 fF would need fewer or smaller R_S heads or a PRE2 with fewer drain strips, which are schematic changes. Holding the S wiring to the current-density estimates added 3.6 fF on sp and 4.4 fF on sn, and 1.0 fF between them. We took the share of each part by drawing it as before in a copy of an intermediate drawing and extracting again:

| Part | Drawn | Share on sp and sn (fF) |
|---|---|---|
| R_S riser to its own side | 2.2 um of m3, was 0.5 um | 0.6 and 0.6 |
| R_S riser across PRE2 | 1.6 um of m5, was 0.5 um of m4 | 0.9 and 0.6 |
| m2 plate over each R_S head | whole head, was the riser's own width | 0.4 and 0.5 |
| sn band past PRE2 | 2.1 um of m3, was its 0.75 um strap | 0.1 and 0.4 |

The rest is spread over the deeper S straps, the bands and the head stacks. Each riser that crosses PRE2 couples, with its head, about 1.3 fF to the other side of S, which is most of the 2.6 fF between sp and sn. Partial head plates, near risers on m4, and near risers of m3 and m4 together at 1.1 um each saved 0.1 fF or less, or added to it. Giving each side both its R_S units on one side of PRE2 would remove the two crossing risers, but it would give up the interleaving that holds R_S's match against a gradient.

Coupling to a common-mode node such as t1 or t2 loads a differential signal as fully as capacitance to vss does, and coupling between the two sides of a pair counts twice. Counted that way, the wiring is 20.1 fF on sp and 20.7 fF on sn (15.4 and 15.3 fF before), and 74.2 fF on ap and 77.9 fF on an (76.0 fF on average, against 70.4 fF before). The pole capacitors take up the latter. A MIM of side s gives 2 s^2 + 0.76 s fF, so the 11.5 um capacitor alone gave the schematic 273.2 fF. The 9.88 um capacitors drawn before gave 202.7 fF, which with 76.0 fF of wiring made 278.7 fF, 2.0% above it, so the schematic and the SIZES block now give 9.74 um: 197.1 fF, and 273.1 fF with the wiring measured beside the 9.88 um plates.

The whole circuit's AC bench measures what this costs, at ss_hot, ff_cold and tt on every drawn block's extraction (`signoff sim signoff/mamdle.toml ac --samples 0`). With the same core, output and bias extractions under both, the preamp drawn before the straps were sized gives a peak of 2.244, 2.749 and 2.468 GHz, and the present one 2.239, 2.744 and 2.462 GHz. At ss_hot that is 39 MHz inside the 2.2 GHz limit, under the 40 MHz that the plan asks for (section Floorplan and the drawn blocks). Scaling the present extraction's capacitance on sp and sn back to 13.86 and 13.75 fF restores the earlier peak at both corners, and scaling ap and an back does not move it, so S accounts for the whole shift. With the core's and output stage's sized straps as well the peak fell to 2.2385 GHz at ss_hot, and the line's sections were shortened from 1.2 to 1.187 nH to recentre it: 2.248 GHz at ss_hot and 2.755 GHz at ff_cold (design notes, Peak frequency after the straps were sized).

On the bench above, swept from 100 MHz up, the extracted preamp of ef9d104 had its gain from the source to S fall 3 dB at 5.14 GHz at tt, 5.84 GHz at ss_hot_low and 6.48 GHz at ff_cold. On 112a587 it fell at 4.44, 5.07 and 5.66 GHz, and the schematic with 11.5 um capacitors falls at 5.38, 6.22 and 6.95 GHz. The wiring on S, which has no capacitor of its own to absorb it, is still in these figures.

## Current density

The kit has no electromigration rules, so we hold every drawn metal strap, bar and riser to the estimates of the plan (section Current density in the drawn blocks), 0.65 mA/um on m1 and m2, 1.5 mA/um on m3 and m4 and 2.3 mA/um on m5, at its DC current. li1 and single contacts have no such estimate and are not held. Where two straps join, the via array spans the narrower one, so it has as many cuts across the current's path as that width allows. A via drawn narrower than its cut and enclosure writes no cut at all and still passes both DRC decks, so the cut count at every junction below was read back from the GDS.

The currents are those of the recorded operating point at ss, 85 C, 1.89 V with low poly resistance, where the supply current is highest (the crossings record, section Operating point of the most supply current: `make current-density`, bench supply_op at corner ss_hot_1v89 on every drawn block's extraction, each device's current in build/current_density/currents.csv). It was run on the preamp drawn before this sizing, whose extraction holds capacitance only, so its DC currents hold for the present drawing. The preamp's part of it is 12.94 mA in PRE1's tail and 6.50 mA in PRE2's, 2.156 mA in each PRE1 load unit (6.47 mA a side), 3.143 mA in each R_S unit (6.29 mA a side, of which 3.25 mA is PRE2's and 3.04 mA goes on to the taps), 0.63 mA in the mirror's diode, 50 uA in the divider and 5 uA in the keeper. The cell draws 25.6 mA from vdd and returns 20.1 mA to vss. Each strap's current is worked out from the drawn places of its sources and sinks. A load or R_S unit takes a fixed current, so the drain, S and vdd straps follow from their feeds. PRE1's tail strap shares its current among four risers, so that one is solved as a resistive network of the strap and the risers down to the first mirror row. A strap that collects current along its length is given its most loaded section. Where metals are stacked, the current divides by their conductance, and the ratio is that of the more loaded layer.

Every strap of the divider, the keeper and the switches carries 61 uA or less, so they are drawn at the widths that their vias need: 0.5 um on m3 and m4, 0.8 um for the switches' m2 straps, and the 1.31 um contact pad between units. These straps carry more than 1 mA:

| Strap | Layer | Width (um) | Current (mA) | Of the estimate | IR drop (mV) |
|---|---|---|---|---|---|
| vdd down the left side, pin to the lower row | m5 | 5.9 | 12.76 | 0.94 | 1.5 |
| vdd bar, upper row, pin to the loads | m5 | 5.9 | 12.76 | 0.94 | 2.2 |
| vdd bar, upper row, over the loads | m5 | 4.7 | 8.44 | 0.78 | |
| vdd bar, upper row, over R_S | m5 | 3.95 | 6.29 | 0.69 | |
| vdd bar, lower row, side to the loads | m5 | 5.9 | 12.76 | 0.94 | 2.2 |
| vdd bar, lower row, right of PRE2's tail | m5 | 4.79 | 6.29 | 0.57 | |
| vss along a mirror row to the trunk | m2 under m3 | 1.65 and 3.7 | 5.02 | 0.77 | 1.9 |
| vss trunk, last mirror row to the pin | m5 | 9.0 | 20.1 | 0.97 | 1.6 |
| t1 strap over PRE1, most loaded section | m2 under m3 | 1.1 each | 1.85 | 0.81 | 0.1 |
| t1 risers, PRE1 to the first mirror row | m4 | 3.0, 2.5, 2.5, 2.7 | 3.23, 3.13, 3.26, 3.32 | 0.72 to 0.87 | 1.0 |
| t1 strap in a mirror row | m2 under m3 | 2.55 each | 1.62 | 0.31 | |
| t2 strap over PRE2, at the m5 hat | m2, m3, m4 | 1.2 each | 3.66 | 0.86 | |
| t2 strap over PRE2, under the sn riser | m2 under m3 | 1.2 each | 2.03 | 0.82 | |
| t2 hat over PRE2 and the channel | m5 | 3.0 | 6.50 | 0.94 | 0.4 |
| t2 drop beside PRE1 | m5 | 2.94 | 6.50 | 0.96 | 0.5 |
| t2 through the lower resistor row | m3 and m4 | 2.94 each | 6.50 | 0.74 | 0.5 |
| t2 down the mirror rows | m4 | 4.8 | 6.50 | 0.90 | 1.8 |
| t2 strap in a mirror row | m2 under m3 | 2.55 each | 1.20 | 0.23 | |
| ap strap over PRE1, most loaded section | m3 | 1.0 | 1.39 | 0.92 | |
| an strap over PRE1, most loaded section | m3 | 1.0 | 1.08 | 0.72 | |
| PRE1 load riser | m3 or m4 | 1.5 | 2.16 | 0.96 | |
| PRE1 load head, sideways to its riser | m1 under m2 | 2.05 and 1.95 | 1.58 | 0.61 | |
| R_S head, sideways to its riser | m1 under m2 | 2.05 and 1.95 | 2.17 | 0.83 | |
| R_S riser to its own side | m3 | 2.2 | 3.14 | 0.95 | |
| R_S riser across PRE2 | m5 | 1.6 | 3.14 | 0.85 | |
| S strap over PRE2, deep part | m3 | 1.05 | 1.52 | 0.96 | |
| sn from its riser to the end of PRE2 | m3 and m4 | 1.05 and 1.2 | 3.04 | 0.90 | |
| sn band past PRE2, and its m4 step at the edge | m3, then m4 | 2.1 | 3.04 | 0.97 | |
| sp band to the core's edge | m4 | 2.1 | 3.04 | 0.97 | |

The S straps' thin parts carry at most 0.81 mA on 0.75 um of m3 (0.72). The IR drops use the sheet resistances of the kit's Magic extraction rules (sky130A.tech): 125 mohm per square on m1 and m2, 47 on m3 and m4 and 29 on m5. A strap that collects its current evenly is given half its end-to-end drop. From the vdd pin to the farthest R_S head the drop is 5.1 mV, and from the far end of a mirror row's vss to the pin 3.5 mV. The tails drop 2.3 mV (t1) and 3.2 mV (t2) from their pairs to the last mirror row. The extraction holds no resistance, so no bench sees these drops. The least tail headroom of the preamp is 160.6 mV at ss_hot_low (the crossings record, section Headroom), so they do not threaten it.

The mirror rows' m2 vss straps still drop onto the m1 guard rings at both ends, as before. The rings run beside each row's strap at about 38 ohm against its 0.8 ohm, so they take about 2% of a row's current, 0.05 mA on each 0.23 um ring edge (0.34 of the estimate).

The generators' m1 over each source and drain strip is part of the device, like its contacts, and it is not held either. It is 0.23 um wide and carries a strip's current along the strip to the strap at its end: 0.81 mA at PRE2's drain strips (5.4 times the estimate for that width), 0.41 mA either way at its tail strips (2.7 times), 0.46 mA at PRE1's drain strips (3.1 times) and 0.23 mA either way at its tail strips (1.5 times). Holding these would take straps at both ends of every strip or shorter fingers, which are changes to the devices.
