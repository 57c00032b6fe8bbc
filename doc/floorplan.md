# Floorplan

Every block but the line is drawn, each as its own leaf cell (doc/preamp_layout.md, doc/core_layout.md,
doc/output_layout.md, doc/bias_layout.md). The line's sixteen inductors stay outside the drawn blocks, and
the line's MIM capacitors and terminations stay schematic, because their wiring belongs to the inductors'
floorplan. The blocks are placed as below, in the core's coordinates (um), with the core's bottom guard ring
on y = 0.

```
                 y = 77.6 ┌─────────┐  y = 90.6 ┌────────────────┐
                          │         │           │                │   l0 30 um    ┌──────────────────────────┐
   inp ──────────────────►│ preamp  │  S abuts  │      core      ├──────────────►│ line: 16 inductors, MIMs │
   inn ──────────────────►│         ├──────────►│                │◄──────────────┤ node 6                   │
                          │         │ sp  30.2  │ bp, bn via the │   l6 100 um   │                          │
                          │         │ sn  28.1  │ left channel   │◄──────────────┤ node 8 (far end)         │
                          │         │           └────────────────┘   l8 100 um   └────────────┬─────────────┘
                          │         │ x = -9.1      ▲ ▲ ▲ ib_buf, ib_lf, ib_hf                │ 60 um
                          │         │           ┌───┴─┴─┴────────┐ y = -2.8       ┌───────────▼──────────────┐
                          │         │◄─ ib_pre ─┤      bias      ├─── ib_out ────►│ output      outp, outn ──┼──► pads
                          │         │◄─ pdb ────┤                │                └──────────────────────────┘
   pd ────────────────────┼─────────┼───────────►                │
                          │         │           └────────────────┘ y = -86.5
                          │         │           x = -7.7      x = 91.0
                y = -128.4└─────────┘
                       x = -85.3
```

The bias sits under the core, in its own coordinates moved down by 86 um, between the preamp and the output
stage. Its five PMOS outputs stay together in the bias cell, so each mirror current runs in a wire to the
diode and MIM of the block that it feeds, and each block's mirror gate voltage stays local:

| Current | From the bias pin | To the block's pin | Wire (um) | At tt (uA) |
|---|---|---|---|---|
| ib_buf | top edge, 20.0, -3.1 | core's left channel, -8.2, 9.7 | 41 | 394 |
| ib_lf | top edge, 31.9, -3.1 | core's left channel, -1.2, 50.4 | 87 | 144 |
| ib_hf | top edge, 56.3, -3.1 | core's right channel, 92.5, 50.4 | 90 | 97 |
| ib_pre | left edge, -7.4, -37.8 | preamp's mirror, -81.9, -31.8 | 81 | 394 |
| ib_out | right edge, 90.7, -11.4 | output's mirror, by the output's place | about 130 | 98 |

The currents are those of the bias_dc bench at tt on the extracted bias (signoff/bias.toml). pd enters at
the bias's left edge and runs on to the preamp's pd pin, and pdb runs from the bias to the preamp, about
80 um each.

The preamp abuts the core's left edge, so S leaves PRE2's drains and R_S on m4 and runs straight into the
core's S bands with no wire between the two cells. The loop bench breaks the loops at the buffer's gates
(bp, bn), which the whole circuit ties to S at the level above the core, on a wire from the S bands down
to the buffer row in the core's left channel.

## Wires between blocks

Each wire outside the drawn cells is an estimated capacitor to vss at its port in circuits/mamdle.spice, at
0.1 fF/um (a 1 um m3 wire over substrate in the kit's extraction rules).

| Net, each side | From | To | Length (um) | Estimate (fF) |
|---|---|---|---|---|
| S to the buffer gates | core's S pins, left edge | bp, bn, core's left channel | 19 | 1.9 |
| l0 | core's right edge | line node 0 | 30 | 3 |
| l6 | core's right edge | line node 6 | 100 | 10 |
| l8 | core's right edge | line node 8, then the output's ip and in | 160 | 16 |
| outp, outn | output's right edge | pads | 300 | 30 |

The bias currents (ib_pre, ib_buf, ib_lf, ib_hf, ib_out) are DC and land on a MIM at each block's mirror,
so their wires carry no estimate. The tap codes, pd and pdb are static logic levels.

## Pins of the drawn blocks

| Block | Pin | Layer | x, y (um) |
|---|---|---|---|
| preamp | inp, inn | m4 | -83.1, 31.7 and -83.1, 26.7 |
| preamp | pd, pdb | m4 | -85.2, -61.5 and -85.2, -62.6 |
| preamp | sp, sn | m4 | -9.4, 30.2 and -9.4, 28.1 |
| core | sp, sn | m4 | -8.8, 30.2 and -8.8, 28.1 |
| core | bp, bn | m3 | -1.2, 17.9 and -2.6, 17.9 |
| core | l0p, l0n | m4 | 98.7, 15.0 and 98.7, 20.8 |
| core | l6p, l6n, l8p, l8n | m3 | 93.9, 96.7, 92.5 and 95.3, all at 29.2 |
| output | ip, in | m3 | -1.2, 30.4 and -4.0, 30.4 (output's own coordinates) |
| output | outp, outn | m4 | 105.8, 38.1 and 105.8, 12.6 (output's own coordinates) |
| bias | ib_pre, pd, pdb | m4 | -7.4, 48.2; -7.4, 21.1; -7.4, 23.9 (bias's own coordinates) |
| bias | ib_buf, ib_lf, ib_hf | m4, m3, m3 | 20.0, 31.9 and 56.3, all at 82.9 (bias's own coordinates) |
| bias | ib_out | m4 | 90.7, 74.6 (bias's own coordinates) |

## Supply and signal wires at the level above

The drawn blocks hold their own straps to the plan's current-density estimates (each block's layout notes,
Current density), so the wires that meet their pins at the level above must carry the same currents. At
the operating point of the most supply current (ss, 85 C, 1.89 V, low resistance) that asks for:

| Block | Pin | Layer in the block | Current (mA) | Least width at the level above |
|---|---|---|---|---|
| preamp | vdd | m5 | 25.6 | 11.1 um of m5 |
| preamp | vss | m5 | 20.1 | 8.8 um of m5 |
| core | vss | m5 | 13.6 | 5.9 um of m5 |
| core | sp, sn | m4 | 3.0 | 2.0 um of m4 |
| core | l0p, l0n | m4 | 3.3 | 2.2 um of m4 |
| output | vdd | m4 | 16.4 | 11 um of m3 or m4 |
| output | vss | m4 | 16.5 | 11 um of m3 or m4 |

The output stage is placed by the line's far end, whose place follows the inductors, so its pins are
given in its own coordinates.
