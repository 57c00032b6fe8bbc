# Floorplan

The preamp, the core and the output stage are drawn, each as its own leaf cell (doc/preamp_layout.md,
doc/core_layout.md, doc/output_layout.md). The line's sixteen inductors stay outside the drawn blocks, and
the line's MIM capacitors and terminations stay schematic, because their wiring belongs to the inductors'
floorplan. The bias is still schematic. The blocks are placed as below, in the core's coordinates (um),
with the core's bottom guard ring on y = 0.

```
                 y = 77.6 ┌─────────┐  y = 90.6 ┌────────────────┐
                          │         │           │                │   l0 30 um    ┌──────────────────────────┐
   inp ──────────────────►│ preamp  │  S abuts  │      core      ├──────────────►│ line: 16 inductors, MIMs │
   inn ──────────────────►│         ├──────────►│                │◄──────────────┤ node 6                   │
                          │         │ sp  30.2  │ bp, bn via the │   l6 100 um   │                          │
                          │         │ sn  28.1  │ left channel   │◄──────────────┤ node 8 (far end)         │
                          │         │           └────────────────┘   l8 100 um   └────────────┬─────────────┘
                          │         │ x = -9.1               x = 99                           │ 60 um
                 y = -59.9└─────────┘                                          ┌──────────────▼───────────┐
                       x = -83.4                                               │ output       outp, outn ─┼──► pads, 300 um
                                                                               └──────────────────────────┘
```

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
so their wires carry no estimate. The tap codes are static.

## Pins of the drawn blocks

| Block | Pin | Layer | x, y (um) |
|---|---|---|---|
| preamp | inp, inn | m4 | -83.1, 31.7 and -83.1, 26.7 |
| preamp | sp, sn | m4 | -9.4, 30.2 and -9.4, 28.1 |
| core | sp, sn | m4 | -8.8, 30.2 and -8.8, 28.1 |
| core | bp, bn | m3 | -1.2, 17.9 and -2.6, 17.9 |
| core | l0p, l0n | m4 | 98.7, 15.0 and 98.7, 20.8 |
| core | l6p, l6n, l8p, l8n | m3 | 93.9, 96.7, 92.5 and 95.3, all at 29.2 |
| output | ip, in | m3 | -1.2, 30.4 and -4.0, 30.4 (output's own coordinates) |
| output | outp, outn | m4 | 105.8, 38.1 and 105.8, 12.6 (output's own coordinates) |

The output stage is placed by the line's far end, whose place follows the inductors, so its pins are
given in its own coordinates.
