# Design notes

Each entry is a failure met while the first cut was built, with its cause and the fix. Figures name the bench, the corner and the run (every run here is on the schematic, with estimated wire loads).

## Baseline offset in the eye bench
The first eye run at tt gave a 15.9 mV inner eye and 127 bit errors, with the output sitting 72 mV below differential zero. The stimulus began at the first bit's level (+200 mV a side), so the operating point charged the board's AC-coupling capacitors to that level. The 1 us time constant of 10 nF and 100 ohm then held the offset over the whole 76 ns run. The stimulus now idles at 0 V differential at t = 0 and ramps to the first bit in 30 ps. The eye at tt became 121.7 mV with no errors (bench eye).

## Inductor model dropped from the netlist
The first line netlist held the inductor as its own subcircuit in circuits/line.spice. signoff takes only the subcircuit named after each listed cell from its file, so the inductor was missing and ngspice stopped with an unknown subcircuit. Each inductor is now a series L and R written inline in the line.

## LF third-harmonic peak
With the LF tap alone at full code, the loop's peak at three times its frequency (6.5 GHz) stood only 2.5 dB under the main peak at tt (bench ac, ideal bias currents), against the 6 dB that the specification asks. The loop gain at 6.5 GHz was limited only by the S pole. We added two poles outside the loops: 1.1 pF a side at the output (near 5 GHz with 25 ohm) and 0.27 pF a side at PRE1's output (near 6 GHz). Together they cost about 1.3 dB of boost, which the taps recover, and they lift the secondary margin to 7.9 dB at tt and 6.6 dB at ff_cold.

## Combined peak too high
With 25 ps sections and equal tap currents the combined peak fell at 2.63 GHz at tt, which leaves no room for the fast corner. The section delay was raised to 26 ps (1.3 nH, 0.52 pF) and the LF tap's reference current set to 1.48 times the HF tap's. The peak is now 2.48 GHz at tt, 2.27 GHz at ss_hot and 2.74 GHz at ff_cold.

## Noise over budget
The first preamp (PRE1 100 um at 6 mA, 25 mS a side) gave 547 uV input-referred at tt against 600 uV, with flicker noise of 27 nV/rtHz at 10 MHz and about 6 nV/rtHz near the peak. PRE1 is now 140 um at 8 mA (33 mS a side), which lowers both its own noise and that of every later stage referred to the input. Noise is 434 uV at tt and 451 uV at ss_hot (bench noise), and S11 stays at -17.9 dB or better.

## Bias output against supply
The constant-gm reference's outputs move by about 1% for each 1% of supply, from DIBL in the short K = 4 device whose drain follows vdd. Two cascoded variants cut this to 2 to 3% but spread gm R from 0.71 to 0.83 (or worse) over the corners, so the plain core was kept for its gm R of 0.685 to 0.712. This is the trade to revisit if supply noise matters to the loop gain.

## Loop gain against the passives and the corners
The first circuit met every row at the four corners of the first lock, but its full-code loop margin spread from 3.26 dB (ff, -20 C, 1.89 V, high passives) to 6.97 dB (ss, 85 C, 1.71 V, low passives), and its boost fell to 7.23 dB at ss_hot_low (benches loop and ac, schematic, own driver at the split corners). We logged three attempts, each on the ac and loop benches at the five locked corners and the two crossing rows.

- **Attempt 1, tap current alone.** We scaled both taps' reference currents from 0.7 to 2.5 times. At ss_hot_low the margin stayed near 7 dB at every setting, because the buffer's tail was in triode (0.14 V against a Vdsat of 0.28 V) and every extra milliamp in R_S pulled node S, and with it the buffer's source, further down. Current is no lever there until the tail has room.
- **Attempt 2, a wide low-threshold buffer.** The 64 um buffer pair ran at 70 uA/um, at the top of its gm curve, where its gm moves with barely 0.15 of the power of its current. We made it nfet_01v8_lvt, 128 um at 16 uA/um, and cut its tail to 4.2 mA from a mirror at 6.25 uA/um. The margin spread fell to 1.8 dB and the buffer's tail kept 0.17 V above Vdsat at ss_hot_low. The larger gate capacitance at S lowered the combined peak by 4%, so the sections went back to 25 ps. PRE1's and PRE2's tails then were the ones in triode at ss_hot_low, so their mirror runs at a third of the old current density, PRE2 became low-threshold and the input common mode rose from 0.72 to 0.76 of vdd.
- **Attempt 3, the reference's inversion level.** What remained was a pattern the short-channel reference caused: its current rose only as R^-0.7 and fell too far at -20 C, so the low-resistance and cold corners had too little loop gain. A K = 4 core at W/L = 16 and 88 uA sits in moderate inversion, where its current follows the wide pairs' gm more closely. The full-code margin then spread 1.07 dB (4.00 dB at ff_cold_high to 5.07 dB at ss_hot_low) and the boost 2.2 dB (9.68 to 11.87 dB), on the schematic with an own driver at the same corners as signoff. The tap currents were raised 1.3 times to place that window. On the final extracted core the CI run gives 4.03 to 5.12 dB of margin and 9.53 to 11.74 dB of boost over the five locked corners and the two crossing rows.

## Reference mismatch
With the moderate-inversion core at L = 0.5, ten mismatch samples at tt gave loop margins from 3.32 to 4.93 dB against 4.10 dB nominal. The reference current itself spread 7% (one sigma, 30 samples), and every loop current follows it. Doubling the NMOS core's L and W cut that to 5%. The PMOS mirror then dominated, and at L = 2 the sigma was 2.0%, but the PMOS threshold at L = 2 left the core no headroom at ss_cold, where it settled at 9 uA with the start-up branch still injecting. At L = 1 the reference starts at every corner (1.24 us at worst) and its sigma is 2.3%. Ten samples now give 3.80 to 4.51 dB at tt and 3.55 to 4.49 dB at ff_cold_high (bench loop, schematic, own driver).

## Step droop through the coupling capacitors
The step bench fed its input through 10 nF between 50 and 50 ohm, a 1 us time constant, so the output drooped 0.1% a nanosecond against the 1% settling band, and the droop read as settling time. With 1 uF (100 us) the step bench at tt gives 1.643 ns (both taps), 0.952 ns (LF alone) and 0.79 ns (HF alone), against 1.996, 0.9636 and 0.8045 ns with 10 nF (signoff sim, bench step, schematic). With 1 uF on the pins, a tenth of a microvolt of Newton noise is tens of microamps at a 2 ps step, so the default 1 pA current tolerance was never met and the time step collapsed to 1e-16 s from t = 0; the deck sets abstol to 100 pA, which alone leaves the 10 nF figures unchanged. Even so, after the mirror change below, the LF-alone run at ff_cold with 1 uF ran for over six minutes without finishing. The coupling is now 100 nF (10 us, a droop of 0.01% a nanosecond, a tenth of the band over the 9 ns record), which the solver takes in seconds at every corner.

## Operating points that are not DC
ngspice's last resort for an operating point that Newton, gmin stepping and source stepping cannot find is a 10 us transient from zero, whose end it hands back as the operating point. Behind 10 nF coupling capacitors that end is far from DC. The headroom bench therefore switches the fallback off (`optran 1 1 1 0 10u 0`) and writes its raw file only when `op` converged; a copy driven from a net that does not exist makes `op` fail there instead of giving a figure.


## A slow tail in the step response
With the wide buffer in place, the step bench at ff_cold_high read 4.55 ns (HF alone, 1% band), close to the 5 ns limit. A 40 ns record of the same step showed that the 9 ns record hid a tail: the output was still 0.5% short of its true final value at 9 ns, and it first stayed within 1% only after 6.6 ns (own driver, schematic). The tail came from the buffer's mirror gate. A large step lifts the buffer's common source by 70 mV, the 688 um tail device's Cgd throws that onto ib_buf, and the 16 um diode at 100 uA took about 3 ns to pull back the 4 pF on that node. The preamp's mirror, with 11 pF of tail gates on a 100 uA diode, did the same more slowly. Both diodes now take 400 uA, at the same current density as their tails, which costs 1.1 mW. The 40 ns record at ff_cold_high then settles to 1% by 2.7 ns, and the step rows read 2.0 ns at worst. The settling measurement also refuses a record whose last fifth still drifts by more than a fifth of the band's half width, so a tail like this one fails the row instead of reading short.

## Headroom of the LF tail_dac
With the extracted core the headroom row read 21 mV at ss_hot_low, set by the LF tail_dac. Its reference there is 222 uA, so each 8.64 um unit ran at 28 uA/um and each leg's switch dropped its share on top. The units are now 17.28 um and the switches 4 um a unit, at the same ratio to a 16 um diode, and the LF tail_dac keeps 198 mV (signoff sim, bench headroom, ss_hot_low, extracted core).

## Peak frequency after extraction
The extracted core adds about 17 fF of wiring on each side of S and 20 to 30 fF on each line tap, which the schematic lacks. The combined peak fell by 3.6% at tt (2.555 to 2.464 GHz, bench ac, schematic against extracted), to 2.204 GHz at ss_hot. We took the wiring out of the MIM capacitors at nodes 0, 6 and 8 and shortened the sections to 24.85 ps (1.235 nH), which centres the peak between 2.24 GHz (ss_hot) and 2.74 GHz (ff_cold) on the extracted core.

## Metal 4 spacing after the buffer's mirror grew
With the buffer's diode at 16 fingers the core grew, and the LF tap's tail jog on metal 4 came to run above the HF tap's jog, 0.2 um apart against the 0.3 um rule (both DRC decks of `signoff run signoff/core.toml`). The LF jog now sits 1.4 um above the HF one, leaving 0.4 um between them.

## Preamp and buffer limit at the normal input
The first model of the eye was small-signal. At tt it read the PRBS7 eye at 148 mV (5 Gb/s) and 100 mV (6 Gb/s), against 122.5 and 120.9 mV from the eye benches (CI run of 542a7ec, extracted core). The transistor output is flat at about ±70 mV between edges, while the small-signal model swings ±258 mV. The static curves of the model's large-signal testbench show why (tt, extracted core): with 0.2 V across S the buffer delivers 1.96 mA where its small-signal gm would give 2.9 mA, so its 4.3 mA tail is nearly all steered, and the preamp falls short by the same third with 0.2 V across its pins. The plan asked for at most 10% compression in each stage at the equalised peak swing, and that is not held: both stages run at about 32% at the swing of the eye bench's input. The eye rows hold on the transistors, so the circuit is unchanged. The model now solves the loop in the time domain with each block's static curve in place, and reads 123.5 mV (5 Gb/s) and 118.1 mV (6 Gb/s) at tt (`make model-budget`). Moving back to the 10% rule would need more overdrive in the buffer and in PRE1, which the buffer gave up to make its loop gain follow the poly.

## Model iteration that overshot
The first large-signal solution divided each correction of v(S) by the small-signal 1 + a(f), which settles a linear loop in one step. Once the buffer limits, the real loop gain is much smaller than a(f), so near the peak each step corrected by 2.6 times too much, and the iteration grew instead of settling. Plain substitution, applying the blocks in turn, shrinks the error by the loop gain at every step and settles in about a dozen steps.

## Static curves in one netlist
The first large-signal testbench held five instances (three cores among them) in one netlist and swept each in turn, so every sweep solved all five: 100 s at tt. One core now serves the buffer and both taps, each sweep moving one port while the others stay at the operating point, and the sweeps take 10 mV steps. The whole model bench fell from 153 s to 59 s at tt (signoff sim, run alone).

## Run time of the sign-off
The clean-clone CI run of 562b893 spent about 17,500 s in ngspice on 8 cores, 80% of it in eye runs on the finger-by-finger extraction of the core, and would not fit 2 h on a 2-core machine. We took three levers, each judged where its figures bind: the eye at ff_hot_low, the margin at ff_cold_high, the peak at ss_hot and ff_cold, the boost and LF secondary peak at ss_hot_low, and the worst sample of each mismatch row. A lever was to be kept only where each of those moved by less than 2 mV of eye, 0.05 dB of boost or margin and 2 MHz of peak. Every figure below is from `signoff sim` on the extracted core with the preamp and output still schematic, except the last paragraph's.

- **Merged fingers.** Magic writes every finger as its own transistor, 412 in the core. `layout/merge_fingers.py` gathers them back into the schematic's own instances (52 in the core, with the shorted dummies merged by net) and copies all 220 of Magic's capacitors unchanged, so coupling stays coupling. Each instance keeps its whole width and finger count and so draws its mismatch once, as the schematic does, with the kit's sigma over the instance's whole area. Fingers merged with m would share one draw at a finger's sigma, which is several times too much. Nominal figures moved by -0.138 mV of eye at ff_hot_low (77.098 to 76.960 mV), +0.006 dB of margin at ff_cold_high, +1 and 0 MHz of peak at ss_hot and ff_cold, and +0.002 and +0.006 dB of boost and LF secondary at ss_hot_low. The mismatch draws now fall on other instances, so the samples are other dies: the least of ten samples moved from 9.179 to 9.071 dB of boost at ss_hot_low, from 3.838 to 3.598 dB of margin at ff_cold_high and from 117.3 to 114.5 mV of eye at tt, each the pessimistic way and each by more than the tolerance. Forty samples give the same spread on both netlists: at ss_hot_low a boost sigma of 0.194 against 0.187 dB, a peak sigma of 3.11 against 3.13 MHz and an LF secondary sigma of 0.087 against 0.089 dB, and at ff_cold_high a margin sigma of 0.247 against 0.229 dB with both taps, 0.248 against 0.247 dB with LF alone and 0.295 against 0.256 dB with HF alone. The change is in the draw and not in the statistics, so we kept the lever. The eye at ff_hot_low fell from 452 to 96 s.
- **One pattern to settle, one to measure.** The eye stimulus now holds two PRBS7 periods in place of three. The eye read over the second period alone moved by +0.016 mV at ff_hot_low and by +0.006 mV on the worst eye sample at tt (sample 2, 114.533 to 114.539 mV), since the pattern repeats exactly once settled.
- **A 4 ps largest step.** The eye is sampled at 64 phases a unit interval, and a 4 ps step still resolves the 30 ps edges. The eye moved by -0.017 mV at ff_hot_low and by -0.095 mV on the worst sample. With the shorter stimulus the eye at ff_hot_low took 45 s, against 452 s for the reference settings.

With the preamp and output drawn too, all three merged netlists against Magic's finger-by-finger netlists give 10.72 against 10.73 dB of boost, 9.467 against 9.452 dB of LF secondary peak and 4.294 against 4.291 dB of margin at tt (signoff sim, benches ac and loop). The CI run of e73d31e spent 2912 s in ngspice over 133 runs (`make runtime`, 706 s of wall time on 8 cores). Every bench at tt was then run once on e73d31e and on 562b893 side by side on the same machine: the eye took 103 s against 703 s, the 6 Gb/s eye 69 s against 577 s, the step bench 15 s against 130 s and the model bench 79 s against 138 s. Scaling each bench's sum in the CI run by its own ratio puts 562b893's CI at about 16,900 s, so the new one takes 17% of it, inside the third that the plan allows. The CI runs of 102c672 and 477e580, whose figures equal e73d31e's in every row, spent 2645 s and 2879 s in 645 and 675 s of wall time, and scaled the same way 562b893's comes to about 15,300 and 16,900 s, 17% each time.

## Pole capacitors after the preamp and output were drawn
The first drawn preamp lowered the peak boost by 0.41 dB and the peak by 21 MHz at tt, and the first drawn output stage by 0.21 dB and 4 MHz (signoff sim, bench ac, each block extracted alone). The preamp's cause was about 80 fF of wiring on PRE1's outputs, mostly coupling to PRE1's tail strap and between the two sides, on top of the 0.27 pF MIMs that set PRE1's pole near 6 GHz, so the pole fell to about 4.4 GHz. The output's was 112 to 116 fF on each output against the 30 fF estimated. The strap rework of the preamp cut ap and an to 62 and 65 fF, and each pole MIM now absorbs its node's wiring, counted with the coupling between the two sides twice: PRE1's MIMs are 9.88 um (203 fF) for 273 fF in all, and the output's are 21.9 um (0.98 pF) for 1.1 pF with the block's own wiring. With both blocks drawn and the pole capacitors resized, the boost at tt is 10.77 dB against 10.96 dB before either was drawn.

## Magic's overlap under the MIM plates
Magic extracts the m4 over a MIM as overlap capacitance to the MIM's m3 bottom plate, although the capacitor's top plate lies between the two. A 23.3 um MIM drawn alone extracts with 48 fF between its plates beside the device itself, about 0.09 fF/um2. In silicon the top plate shields that overlap, so the drawn output's poles carry about 43 fF a side that the chip will not have, and its pole will sit about 4% higher than the extraction puts it. We keep all of Magic's capacitance in the netlists that the benches simulate and size the pole capacitors against it, because the LF secondary peak row has 1.5 dB of room and the boost row is the one that binds.

## Peak frequency after the preamp and output were drawn
With the drawn preamp (S wiring 14.2 fF a side, mostly coupling to PRE2's tail) and output stage in place of the estimates, the combined peak fell by about 20 MHz at every corner, to 2.222 GHz at ss_hot, 22 MHz inside the row's lower limit, and 2.721 GHz at ff_cold (signoff sim, bench ac, extracted preamp, core and output). The spread from ss_hot to ff_cold stayed at 499 MHz. We shortened the line's sections from 1.235 to 1.2 nH, with the series resistance scaled to keep Q at 8. The peak then reads 2.246 GHz at ss_hot and 2.750 GHz at ff_cold, 46 and 50 MHz inside the limits, and 2.297 and 2.724 GHz at the crossing rows.

## Common-mode fault on the drawn preamp
The planted fault vcm_low shortened the divider's bottom resistor in the preamp's schematic. Once the preamp was drawn, every bench simulated its extraction, and signoff refuses an extraction that no longer matches the schematic, so the patch could no longer move the headroom row. A slip of unit length in both views broke the layout script's leg wiring, so we planted a slip that keeps every device: the common-mode tap taken one unit down the bottom leg in the schematic and in the layout alike. LVS still matches, the divider reads about 0.61 of vdd, and the headroom row falls to 29 mV at ss_hot and -35 mV at ss_hot_low.

## Wiring on node S in the drawn preamp
Node S is worth about 1 MHz of the peak frequency per femtofarad, and the budget is 10 fF of wiring a side outside the core, counted as every capacitor on sp or sn in Magic's extraction (`signoff extract signoff/preamp.toml preamp`). The first cut carried 17.7 fF on sp (t2 7.9, vss 3.9, sn 2.5). Moving PRE2's drain straps to the strip ends, with m3 on the tail strap alone, one riser a resistor unit and no bus, gave 14.2 fF on sp and 13.9 fF on sn. A PRE2 island and two R_S units extracted alone carry about 9.5 fF a side, 4.9 fF of it between drain and tail strips inside PRE2 and 4.1 fF on the R_S contact heads, so only the remaining 4 to 5 fF belonged to the wires.

The third attempt changed one thing at a time. Counting each total with the coupling between sp and sn twice, as the differential half circuit sees it:

| Step | sp (fF) | sn (fF) | Weighted, sp (fF) |
|---|---|---|---|
| Strap rework | 14.16 | 13.88 | 15.73 |
| vss shield between the bands removed | 14.04 | 13.76 | 15.78 |
| S straps on m3, shield kept | 13.93 | 13.81 | 15.53 |
| Outer R_S units dropped beside PRE2 instead of over it | 13.96 | 13.90 | 15.71 |
| S straps on m3, 0.45 um high | 13.86 | 13.75 | 15.44 |
| The same without the shield | 13.74 | 13.63 | 15.48 |

The m3 straps lie further from the gates and tail strips that they cross, and the narrower straps face the tail strap over a wider gap. The drops beside PRE2 ran side by side and raised the coupling between sp and sn to 1.75 fF. Straps 0.4 um high leave too little room for the via cuts. The shield costs 0.3 fF to vss and saves 0.17 fF between the sides, so it stays. The final drawing carries 13.9 fF on sp and 13.75 fF on sn, about 4.3 fF a side above the devices' own 9.5 fF. Reaching 10 fF needs fewer or smaller R_S heads or fewer drain strips in PRE2, which are schematic changes.

## Power-down fault that the off current could not see
The first choice of planted fault for the off-current row was the divider's bottom switch left on. In power-down the top switch then isolates the top leg, and the bottom leg pulls vcm down from the keeper's 100 kohm, which we expected to add about 14 uA. The pdoff bench at ff_cold read 5.29 uA against 5.21 uA without the fault (signoff sim, bench pdoff, preamp and bias schematics). The pins' 20 nF of outside coupling hold vcm, so the bottom leg's 43 uA comes out of those capacitors for about 450 us and not from vdd. The top switch left on is the fault that the row sees, since the top leg then charges the same capacitors from vdd through 10 kohm: 44.9 uA at tt and 38.6 uA at ss_cold on the schematics. That current falls to about 5 uA only after some milliseconds, when the pins' common mode has been pulled up near vdd, so the slip would also cost a long wake-up.

## Keeper off the divider at ff_hot_low
The keeper holds the pins' common mode in power-down, and the wake-up row allows 10 mV between it and the divider's own value. With the divider's top switch at 160/0.15 um, the pins sat 11.1 mV high 2 us after waking at ff_hot_low and 12.2 mV at ff, 85 C, 1.89 V, against 0.4 to 0.7 mV at every other corner (signoff sim, bench wakeup, preamp and bias schematics). The switch sits between vdd and the top leg with about 0.43 V across it in power-down, and at L = 0.15 um it leaks 168 nA at ff, 85 C into the top leg, which the keeper's 76 kohm turns into 11 mV. At L = 0.25 um it leaks 35 pA there and at 0.35 um 9 pA; an hvt device leaked 70 pA but dropped 2.6 mV with pd low at ff_hot_low. We took L = 0.25 um at 240 um (48 fingers of 5 um), which drops 1.1 mV at ss_hot_low with pd low. The pins' error at 2 us is now 0.30 mV at ff_hot_low and 0.26 mV at ff, 85 C, 1.89 V on every drawn block's extraction.

## PMOS rows in the shared layout procedures
The shared procedures of layout/procs.tcl were written for NMOS rows. Drawing the bias, two of their habits showed. A size written without a decimal point (l 1, w 1) is halved as an integer in Tcl, which gave a finger pitch of 0.29 um at l = 1 and gate contacts shorted to their strips at w = 1, so every size in the SIZES blocks keeps its decimal point. The kit's PMOS generator places its gate contacts 45 nm further from the channel than the NMOS one, so the gate bars that the procedures draw at the NMOS distance left m1 notches under their vias (DRC). The bias starts its gate bars 0.05 um further out, and the preamp fills the stubs of its PMOS switch to the contact's width.

## Scaled channel that passed nothing
The first run of the channel-range record gave no eye at all through the 0 dB channel, with 34 to 68 bit errors at tt and ss_hot_low (make channel-range, extracted blocks). The channel generator hung the skin-effect branches after each section's inductor and joined the last branch to the next section, so a lossless line with no branches left each inductor ending on a node of its own, and the line was open. The generator now ends the inductor on the next section's node when there are no branches, and leaves out the zero-ohm series resistor. A test compares the 0, 4, 12 and 16 dB netlists with the channel's own ABCD model, as the bench channel's netlist already was.

## Preamp straps held to their current
The preamp's vss return ran along the guard rings' 0.23 um of m1 at about 60 times the m1 estimate, and its vdd wire from the pin at 17 times. vdd now runs on m5 bars down the left side and along each resistor row, and vss leaves each mirror row on m3 and runs down a 9 um m5 trunk. A via drawn too narrow writes no cut and still passes DRC: the first sp strap-to-band via, 0.36 um wide, left sp split in two, which LVS found, so every junction's cut count is now read back from the GDS. The first complete drawing put 18.0 and 18.4 fF on sp and sn and 72 and 76 fF on ap and an, because the m2 of the drain straps ran over the tail strips and t1 carried m4. Moving the drain straps to m3 over pads on their own strips and taking t1's m4 away brought ap and an to 66.8 and 70.5 fF before the last straps were added. Partial head plates, near risers on m4 and stacked m3 and m4 risers each gained 0.1 fF or less on S. Putting both R_S units of a side beside each other would remove the risers that cross PRE2, but it gives up the interleaving that the plan asks for, so it was not done. The wiring on S ends at 17.5 and 18.1 fF (design notes, Peak frequency after the straps were sized).

## Core straps held to their current
The first build of the sized core shorted l0p to the buffer's tail, because the rightmost tail riser's new m4 overlapped l0p's wider drop, which starts at l0p's last strip rather than at the pair's end (LVS of the core). The risers are now spread only over the part of the pair left of the drop. Tightening the gaps between straps from 0.4 to 0.3 um, to fit taller straps, added about 2.7 fF from l0p to the tail and 1.1 fF from sp to the tail, so the gaps stay at 0.4 um or more and the pair's straps moved apart to 0.6 um. l0 wires on 1.6 um of m5 coupled l0p to l0n through their thick sides and gave about 1 fF more than 2.3 um of m4, and m3 with m4 at 1.15 um about 5 fF more. The tail_dacs' vss column first ran between the two tail_dacs across both l0 wires (about 1.2 fF each) and now runs right of the taps. The diode row's tail strap first stopped its m4 under the pair and carried 1.07 of its estimate, so it became 1.1 um wide. The sized straps lowered the peak by 1.9 MHz at every corner.

## Output stage straps held to their current
The output stage's vdd bar carried 16.4 mA on 1.65 um of m2 and its whole tail reached vss through the guard ring's 0.23 um of m1, at the operating point of the most supply current (make current-density). Widening the bars, the unit stubs and the risers in place raised the coupling between outp and outn from 15.7 to 27.6 fF, because the 3.4 um m1 stubs ran under the outp bar's m2 and the m4 risers over the outn bar (Magic's extraction of the output stage). Opening the outp bar's m2 over the outn stubs and narrowing the bar past the last unit gave 22.5 fF. Bars on m3 alone, or an outp bar narrower than outn's, gained nothing. The right-hand risers carry the most, since the units lie to the right of the pair, so they were widened from 1.8 to 2.0 um after a nodal model of the drawn straps put the last outp riser at 0.96 of its estimate. The vss current now leaves on its own bands and bar, and the guard rings and capacitor plates each touch vss at one point, so they carry no DC.

## Peak frequency after the straps were sized
Sizing the drawn straps from their current (layout notes, Current density) added capacitance at S. The preamp's S straps, risers and bands went from 0.45 um to 0.75 to 2.2 um, and its wiring on sp and sn from 13.9 and 13.75 fF to 17.5 and 18.1 fF (Magic's extraction), which lowered the combined peak by 5 to 6 MHz at every corner. The core's wider S straps cost 1.9 MHz more and the output stage's 0.4 MHz. The peak fell to 2.2385 GHz at ss_hot, 38.5 MHz inside the row's lower limit, and 2.7435 GHz at ff_cold (signoff sim, bench ac, extracted blocks). We shortened the line's sections from 1.2 to 1.187 nH, with the series resistance scaled to keep Q at 8, and the peak now reads 2.248 GHz at ss_hot and 2.755 GHz at ff_cold, 48 and 45 MHz inside the limits, and 2.300 and 2.728 GHz at the crossing rows. The preamp's drain wiring on ap and an grew from 70.4 to 76.0 fF, so its pole capacitors went from 9.88 to 9.74 um to hold the 273 fF that the pole near 6 GHz was designed for.

## Levers for the linear range

MAMDLE limits at its specified input (datasheet, Large-signal behaviour). Before any circuit changes, each
lever of the plan's section Linear range and channel range is tried in the model's large-signal solution,
which predicts the transistors' eyes through 8 to 16 dB within 5 mV at tt and ss_hot_low (datasheet, Model
against transistors). A lever reshapes a block's static curve and keeps its small-signal terms:

- A stage at k times its current with the same gm (a narrower pair at k times the overdrive) has the curve
  k y(v / k), and so do both taps at each code. Degenerated, the pair is k times wider at k times the current
  with r = (k - 1) / (k gm) between its sources, so that its gm is the same and its curve is more linear up to
  the same limit.
- PRE2's range is widened inside the preamp's one curve, taking PRE1 as a square-law pair with 2 I / gm =
  0.24 V, PRE2's curve read back through PRE1's and stretched.
- The post-amplifier lever halves the preamp's current into S and doubles the output after the loop,
  outside it and free of limiting.

The arithmetic beside the table (the plan, Linear range and channel range; the design review, round 4):

- **Node 8 (case 33).** The buffer's current sees about 21 ohm to node 8 and 25 ohm at the near end, so the
  4.3 mA tail gives at most about 181 mVpp at node 8 fully steered. The loop turns each dB of buffer
  compression near the peak into about 2.6 dB of output, since a 4.3 dB margin is a return ratio of 0.61. The
  buffer is the lever that the model ranks first: at tt, 1.5 times its tail with degeneration gains 16 mV
  and twice its tail 20 mV.
- **The taps (case 34).** With the current a side, 2 I / gm is 0.23 V (HF) and 0.29 V (LF). The model gives
  their range almost nothing through 12 dB at 400 mVpp (0.4 mV at tt for twice the range), because the
  buffer limits the line's swing first.
- **Node S (case 35).** PRE2's and the taps' added range brings DC into S, 1 to 2 mA a side for the levers
  above, which must come from degenerated PMOS sources rather than R_S, since S would otherwise fall by the
  preamp's gain times PRE2's 1 dB point over 1.8 (about 80 mV at tt for 400 mVpp) and the taps' share more,
  about 1.4 times that at ss_hot_low. The noise column counts such a source as 4kT / R a side with 0.3 V
  across its degeneration. The buffer's levers add no DC at S, but at k times the overdrive a narrower pair
  lowers its sources, and so its tail's headroom, by about (k - 1) 0.14 V at tt, and the degenerated pair
  drops about as much on its resistors. At ss_hot_low the headroom row has about 0.1 V to spare.
- **Noise.** A stage widened at its own gm keeps its noise, so only the PMOS sources and the post-amplifier
  move the estimate. Behind a post-amplifier of 2 everything after the preamp counts twice at the input:
  918 uV at ff_hot_low, over the 600 uV limit, so that lever is out whatever its eye.
- **ss_hot_low.** No lever gives more than 4.5 mV there, because the boost rather than the swing limits it.
  With every block linear the model's eye at the same codes is 80.7 mV, against 80.5 mV limited
  (datasheet, Channel range).

The table lists the levers by the least of their two eyes. Twice the buffer's tail with degeneration leads,
with 113.2 mV at tt and 85.0 mV at ss_hot_low against 93.3 and 80.5 mV today, for 4.3 mA more at tt and the
same noise estimate. Per milliampere, 1.5 times with degeneration gains the most. The redesign confirms its
choice on the transistors.

<!-- begin: generated by runs/levers.py, do not edit -->
Generated by runs/levers.py (make levers) from the model bench (signoff sim ... model) at tt, ss_hot_low and ff_hot_low, on circuits/ and layout/ as committed in a54d321, extracted blocks. Each eye is the model's large-signal PRBS7 eye at 5 Gb/s and 400 mVpp through the bench channel scaled to 11.95 dB at 2.5 GHz, at the code pair that the lever opens widest. The current is what the lever adds at tt, and the S current is the DC that it adds at S a side, which a PMOS source must carry. The noise is the model's input-referred estimate at ff_hot_low with both taps at full code.

| Lever | Added current (mA) | Added at S, a side (mA) | Eye at tt (mV) | Codes at tt | Eye at ss_hot_low (mV) | Codes at ss_hot_low | Noise (uV) | Least eye gained a mA (mV) |
|---|---|---|---|---|---|---|---|---|
| buffer tail 2 times, degenerated | 4.3 | 0.0 | 113.2 | 14, 8 | 85.0 | 15, 5 | 539 | 1.04 |
| buffer tail 2 times, narrower pair | 4.3 | 0.0 | 110.6 | 14, 9 | 84.5 | 14, 6 | 539 | 0.93 |
| half the preamp's gain, post-amplifier of 2 outside the loop | 10.0 | 0.0 | 111.0 | 14, 8 | 84.4 | 14, 7 | 918 | 0.39 |
| buffer tail 1.5 times, degenerated | 2.1 | 0.0 | 109.0 | 14, 10 | 84.2 | 15, 7 | 539 | 1.70 |
| buffer tail 1.5 times, narrower pair | 2.1 | 0.0 | 106.2 | 15, 11 | 83.4 | 15, 6 | 539 | 1.35 |
| PRE2's range 2 times | 4.0 | 2.0 | 95.0 | 15, 15 | 80.9 | 15, 10 | 547 | 0.08 |
| PRE2's range 1.5 times | 2.0 | 1.0 | 94.7 | 15, 15 | 80.8 | 15, 10 | 543 | 0.13 |
| today's circuit | 0.0 | 0.0 | 93.3 | 15, 15 | 80.5 | 15, 10 | 539 |  |
| both taps' range 1.5 times | 1.9 | 1.0 | 93.6 | 15, 15 | 80.5 | 15, 10 | 543 | -0.02 |
| both taps' range 2 times | 3.9 | 1.9 | 93.7 | 15, 15 | 80.5 | 13, 11 | 547 | -0.02 |
<!-- end: generated by runs/levers.py -->
