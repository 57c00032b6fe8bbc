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
- The capacitors: vcm's 2 pF over the termination, and the two PRE1 pole capacitors stacked over R_S.

Each resistor row holds, from left to right, four termination units, three PRE1 load units and two R_S units. The common-mode divider stands in its own ring left of the resistor rows, and inp and inn leave on m4 at its left side.

Node S sets about 1 MHz of the equaliser's peak frequency per femtofarad, so PRE2 sits at the right edge between the two R_S pairs. The S straps over PRE2's drains are 7 um long, and along the wire no R_S contact is more than 16 um from the core's edge. sp and sn leave the cell on m4 bands at exactly the y of the core's S bands (sp 29.865 to 30.5 um, sn 27.8 to 28.435 um).

PRE1, the mirror, the termination and the divider are not tied to S and take the room above and below the core.

## Matching

- PRE1 and PRE2 each form one row of fingers with shared diffusion. Two fingers round one drain strip make a unit, and the units run B A A B, with a dummy finger at each end tied to the tail.
- Every resistor group is split over the two rows with its sides swapped. The termination runs inp inn inp inn above the pairs and inn inp inn inp below, the PRE1 loads ap an ap and an ap an, and R_S sp sn and sn sp. A gradient in either direction then moves both sides alike. The groups abut, so the units at the ends of a group have neighbours. At each end of the rows, the end unit belongs to one side above the pairs and to the other side below them.
- The mirror rows put units of two fingers on either side of the diode in the order 1 2 1 (PRE1's tail, PRE2's tail, PRE1's tail), repeated six times and mirrored about the diode. Each row holds six diode fingers, so the diode and both tails share one centroid. Dummy fingers close every island.
- The divider is drawn as seven equal-width units, two of 21.5 um above vcm and five of 27.5 um below it.

## Wiring

- In each resistor row, two m2 buses run over the contacts that face the pairs, one bus a side for each group. The far contacts share one m2 bus to vdd (loads and R_S) or to vcm (termination).
- Each pair has three m2 straps with m3 over them: the drains above and below and the tail in the middle, so the tail strap separates sp from sn. A resistor row reaches the drain strap on its own side on m3 and the strap on the far side on m4.
- ap and an reach PRE2's gate bars through m3 spines in a channel between the pairs, and the spines carry on up to the pole capacitors. vdd joins the two rows' outer buses on a third spine there and runs to the divider on m4.
- inp and inn reach PRE1's gate bars and the termination buses through spines left of PRE1, with vcm's spine next to them.
- The PRE1 tail leaves its strap on three 1.4 um m4 risers and the PRE2 tail on one, and both drop onto their straps in every mirror row.
- A vss m4 shield runs between the sp and sn bands up to 0.3 um from the edge.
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

The divider in `circuits/preamp.spice` is written as the series units that are drawn (2 x 21.5 um and 5 x 27.5 um at w = 1.41), so that LVS compares like with like. The total lengths are unchanged, but each unit brings its own contact heads of about 220 ohm. The top leg is 2.8% and the bottom leg 3.5% higher than the single long devices, and vcm moves from 0.7583 to 0.7597 of vdd at tt. Every other device keeps its schematic line. Magic extracts the resistors as `sky130_fd_pr__res_high_po_5p73` and `_1p41` without a width, and signoff matches them to the schematic's `sky130_fd_pr__res_high_po` at w = 5.73 and 1.41. The kit's models for the two names are the same device, so the extraction simulates as the schematic does.

## Checks

`signoff/preamp.toml` holds the preamp alone to both DRC decks (the kit's KLayout deck and Magic's full rules), to LVS against `circuits/preamp.spice`, to extraction and to one row of its own. The bench `preamp_input` drives the pins from a 100 ohm differential source through 10 nF, feeds ib with 400 uA and loads each side of S with 100 fF. It prints the real part of the differential input impedance at 100 MHz. The row `preamp_rin` asks for 80 to 104 ohm. One termination unit left off would give 133 ohm at tt, and one unit wired to the other side 106.5 ohm.

| Corner | preamp_rin (ohm) |
|---|---|
| tt | 99.80 |
| ss_hot_low | 87.58 |
| ff_cold | 84.62 |

These are from `signoff run signoff/preamp.toml -j 2` on 07cf132 (extracted), which ended SIGNOFF PASS in 33 s.

The planted fault `termination_unit_open` enters the first termination unit of the upper row as a dummy, so neither of its ends is wired, and LVS reports the mismatch.

## Extracted wiring

The wiring inside the preamp adds 1366 fF in all (`signoff extract signoff/preamp.toml preamp`, build/extracted/preamp.spice). At the signal ports:

| Net | Wiring (fF) | Of which to vss (fF) | Largest couplings (fF) |
|---|---|---|---|
| sp | 17.7 | 3.9 | t2 7.9, sn 2.5, ap 1.5, an 1.3 |
| sn | 17.4 | 3.9 | t2 8.2, sp 2.5, ap 1.2, an 0.9 |
| inp | 40.3 | 12.1 | inn 16.1, an 4.8, t1 3.3, ap 2.4 |
| inn | 42.4 | 14.8 | inp 16.1, ap 3.9, vcm 3.3, t1 2.9 |
| ib | 488 | 286 | t1 141, t2 60 |
| vdd | 29.8 | 17.5 | an 3.6, vcm 3.4, ap 2.1 |

Most of the S wiring couples to PRE2's tail, between the drain and source strips inside the pair, and sp sees sn through 2.5 fF. The internal nodes ap and an carry 78 and 82 fF, of which 32 and 33 fF couple to PRE1's tail inside the pair, 12 fF between the two, and 21 and 24 fF to vss.

This wiring adds to the 0.27 pF pole capacitors. On the bench above, swept from 100 MHz up, the extracted preamp's gain from the source to S falls 3 dB at 4.44 GHz at tt, against 5.38 GHz for the schematic (5.07 against 6.22 GHz at ss_hot_low and 5.66 against 6.95 GHz at ff_cold). The gain at 100 MHz is unchanged within 0.06 dB. The pole capacitors keep their schematic value here, so the pole's placement against the loops must be checked on the extracted preamp when it joins the whole circuit.
