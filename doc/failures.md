# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix.

## Buffer and its bias

- **The buffer's bias tap took 20 us to settle.** The tap pulled the gate line of thirty current-source copies down from vdd with 10 nA, so out was still rising when clr let cds go, and the follower's gate capacitance dragged cds up by 0.36 V in a dark frame. The tap was replaced (see the next entries) and clr now falls 8 us after rd rises.
- **A 100 nA tap mirrored from the cascode bias disturbed that bias.** Ten wide sink copies hung on the 5 nA diode node, and their drain step on every read kicked it. They were removed.
- **Current sources on the amplifier's filtered gate line kicked it by 43 mV.** Ten pfet 0.5/20 devices switched at their drain changed their gate charge, and the filter took milliseconds to recover, so out drifted through the read. The current source is now one pfet 0.5/4 on vbp1 behind a series switch, which draws nothing between reads and barely moves vbp1. Its small area costs mismatch (see signoff/pending).
- **A single wide current-source device gave a twelfth of its current.** A W = 15 um device does not scale from the W = 0.5 um diode, because the narrow-width models differ in threshold. Copies of one width are used wherever a ratio matters.
- **The follower's gain missed 0.997.** The follower's and the current source's gds/gm ratios stay the same at any weak-inversion current, so lowering the current does not help. The gain is 0.995 at tt and is carried in the test-step and frame-gain figures.

## Capacitor stack

- **Halving C2 to speed up phase 3 cost 5% of gain.** With C2 at 50 fF the parasitics on cds count three times as much and trk2's level-dependent injection twice as much, and the test step missed 5%. C2 is back at 100 fF as one plate.
- **C2's bottom plate took 1.8 to 2.3 fF from the gain.** Its plate-to-substrate capacitance sits on p2. It now faces a shield driven from the buffer's source, which moves with p2 during the transfer, and the stack gain rose from 0.960 to 0.972.

## Switches and photodiode

- **The reset pair left a 25 mV step at vo.** A gate-only compensation device on x (source and drain on the complement) with the main NMOS at W = 0.64 um cancels its charge.
- **Short switch devices leaked picoamps.** A standard PMOS at L = 0.15 um leaked 1.8 pA into x and a low-Vt PMOS at L = 0.35 um leaked 24 pA at 1.55 V. They are now 0.5 and 0.8 um long.
- **The shot-noise resistor made no noise.** A resistor whose value uses temper becomes a B source in ngspice. It is a fixed 2kT/(qI) resistor at 27 C, copied by a B source that rescales it to the simulator temperature.

## Amplifier and bias

- **The slow corner's operating point was NaN on every node.** The kit's combined models give negative Pclm for pfet_01v8 and nfet_01v8 at 0.42/20 at ss (and 7/8 at ff). Those widths were moved to 0.5 um and 5/8.
- **The open-loop gain stuck near 78 dB.** A low-Vt NMOS cascode and a load stack left in triode limited the output resistance. The cascode is standard-Vt at L = 20 um and the stack has about 0.25 V.
- **A cascode-bias copy carried twice its current.** After its diode was stacked, single copies no longer matched it. Every copy now mirrors the same diode.

## Sequencer

- **The phase 3 register could not hold a doubled phase 3.** d_cosim builds its masks from a 32-bit int, so the wrapper's input vector is full. The trim input was cut to 3 bits in the wrapper and t3 widened to 7 bits.
- **vlnggen wrote a library named `.so`.** It takes the name from the first `.v` source, so the Makefile links the wrapper in as `.v`.

## Benches

- **The noise bench had no operating point.** With gmin at 1e-15 S the DC solution of the switch network does not converge, and a 1e14 Ohm DC path lost to junction leakage. An inductor now closes the amplifier loop at DC and the bench keeps ngspice's default gmin.
- **ngspice gave the photodiode junction the shot noise of its gmin current.** At the default gmin that is a hundred times the dark current. The noise bench uses a linear junction capacitor computed from the same parameters.

## Sampling level and the shield

- **The result moved with the level at which both samples were taken.** trk1 and trk2 left level-dependent channel charge on p1 and p2, mostly from the long low-Vt PMOS at the t2 level, and the two injections did not match. Each capacitor is now sampled by the switch on its fixed plate: a new switch ref1 ties C1's plates (r1) to vref and opens at t1, a clock before trk1, and clr opens at t2, a clock before trk2. At 5.8 pA and 1 ms the level sensitivity fell from about 19 to 6 mV per volt at tt and frame settling from 0.111% to 0.036% (tt) and from 0.168% to 0.103% (fast).
- **Switching the buffer on before t2 kicked vo through the shield.** With clr opening first the buffer must be on before t2, and the shield (the follower's source) then stepped by about 0.7 V with p2 on vo. Through the 3.35 fF of C2's bottom plate that kicked vo by 16 mV, still 9 mV at t2, and the step depended on the previous result left on out. The shield is now held while C2 is sampled and follows the source only while xfer is high.
- **Connecting the shield while p2 and cds both floated ran away.** Between trk2 opening and the transfer the follower, the shield and C2 form a loop of gain near one: cds rose 0.17 V and kept drifting. The shield is connected with xfer, when C1 anchors p.
- **Closing the output switch while cds floated dragged the stack.** The follower's gate capacitance pulled cds down 0.55 V and p2 to -0.08 V, below ground. The output switch closes with rd, 8 us before clr opens.
- **A shield held at vref moved the result by 18 mV.** The shield's own step from vref to the follower level at the transfer lands on p as Cs (S_on - vref) / C1. The buffer now samples its source onto shold (an NMOS 5/8 capacitor) while clr holds cds at vref at the end of each read, and the shield sits on shold while C2 is sampled. rd and xfer stay high for six clocks into the next frame so that out settles to the reference level first, and both are high while the sequencer is held in reset so that the first frame starts with shold set. The dark step at fast went from -41 mV (first frame, shold unset) to under 1 mV.
- **The follower's source stepped onto 1 pF when rd rose.** Between reads the source decayed to about 0.93 V while out kept the reference level, so at rd the source jumped by 0.48 V and, through the follower's gate capacitance and C2, kicked vo by 0.19 to 0.21 V for some nanoseconds. An NMOS 1/1 now opens the follower's drain between reads, so the source keeps its level; the kick is 2 mV at fast.
- **Minimum-length PMOS in the buffer's new logic leaked 18 nA at fast.** The inverter that drives the shield switch is off between reads with 1.9 V across it. At L = 0.5 um the buffer's off current at fast is 25 pA.
- **The first cut's gain figures were flattered.** The level slope of the trk1 and trk2 injection added about 1.5% to the step, and the shield's turn-on step after t2 added an offset. With level-independent sampling the frame gain error at tt is 4.6% instead of 1.48%, and the test step 4.1% (tt), 4.0% (slow) and 4.7% (fast) instead of 3.5% and 3.7%. The stack gain (0.959 to 0.967) and the follower gain (0.992 to 0.995) are what remains.
- **The noise bench lost its operating point** in the phases where r1, the shield or shold have no DC path. Bench-only 1e12 Ohm paths to vref were added, as for p1, p2 and cds.

## Attempts on rows still open

frame_settle_long at tt, 1 ms and 5.8 pA (limit 0.1% of 0.6 V):

1. Phase 3 of 50 us, buffer biased from vbp1 through one pfet 0.5/4: 0.324%. Splitting the doubling showed 0.12% from phase 3 and 0.21% from the result still moving 5 us after xfer.
2. The buffer's current-source gate sampled between reads, so the read no longer drifts with vbp1: 0.117%.
3. Phase 3 of 60 us (doubled 120 us): 0.111%. The phase 3 part barely moved, because it comes from the level at which vo is sampled (trk1 and trk2 injection against level), not from an unsettled transient.

frame_settle_short at 58 pA: with phase 3 at 50 us the normal run leaves the ramp-start transient unsettled (1.67% at tt), and with 60 us the doubled run brings vo within 0.1 V of its top, so no phase 3 length serves both with the present loop speed.

frame_settle_long at fast, 1 ms and 5.8 pA, after level-independent sampling: 0.103% (limit 0.1%). Two runs at each of 5.8 and 0.58 pA separate a level slope of about -10 mV per volt at tt and fast (-6 at slow) from a part of about 0.2 mV that does not depend on the level; the budget is 0.5 mV per volt plus 0.15% of the result per volt (1.4 mV per volt at 0.58 V). What was ruled out at fast, each with normal and doubled phase 3:

1. C1's bottom-plate load (2.33 fF) on r1 as drawn: -14.8 mV per volt, the same as without it.
2. C1 turned over, its bottom plate on p1 and the top plate on r1: -14.7 mV per volt, so trk1's charge is not the cause.
3. xfer without its PMOS: -17.8 mV per volt, worse, so the transfer switch's channel charge is not it either.

What is left is trk2's charge that stays on p2 through the small capacitance of cds to fixed nodes (clr, the follower's drain overlap), and the amplifier's falling gain near the top of its range at fast (vo at t2 is 1.12 V there), which moves the virtual ground with the level.

frame_settle_short at 58 pA and 40 us (limit 0.1%). The loop's time constant in phase 3 was taken from vo at t1 at 5.8 and 58 pA (vo(t1) = v_reset + s (T3 - tau)). s is the ramp (58 pA over the capacitor corner of Cfb), the lag is s tau, phase 3 must be at least tau ln(s tau / 0.39 mV), and the doubled run stays clear of the range check (vo_top - 0.1 V) only while v_reset + s (2 T3 + 40 us - tau) is under it.

| Corner | s (mV/us) | v_reset (V) | tau (us) | Lag (mV) | Phase 3 needed (us) | Phase 3 allowed by range (us) |
|---|---|---|---|---|---|---|
| tt | 5.80 | 0.422 | 12.5 | 72 | 65 | 58.5 |
| fast | 7.07 | 0.369 | 14.9 | 105 | 83 | 57.5 |
| slow | 4.79 | 0.462 | 11.1 | 53 | 55 | 58.4 |

1. Phase 3 of 60 us with level-independent sampling (simulated). Every corner prints 100, because the doubled run's vo peaks at 1.31 V (tt), 1.45 V (fast) and 1.23 V (slow) against 1.26, 1.36 and 1.16 V. No length of phase 3 serves tt or fast (table), and slow has a window of 55 to 58 us.
2. C2 on vo only from t1, with clr open through phase 3 (worked through). The load falls from about 215 to 115 fF and tau to 6.7, 8.0 and 5.9 us, so phase 3 could be 31, 40 and 25 us and the range holds. At t1, though, C2 must take up the phase 3 ramp (180, 283 and 120 mV), which kicks vo by about 84, 133 and 56 mV. That settles with the full tau through the 40 us of phase 4 to 3.4, 9 and 1.5 mV at t2, and it grows with phase 3, so the doubled run moves the result by about as much, against 0.6 mV.
3. C2 halved to 50 fF (worked through). The load falls to about 165 fF and tau to 9.6, 11.4 and 8.5 us. Phase 3 needs 48, 61 and 40 us against 57, 56 and 57 us allowed, so fast still has no window. The test step, 4.7% at fast with C2 at 100 fF, would pass 5%, as the first cut found when it halved C2.

A current boost in the amplifier during phase 3 alone (20 nA until t1) would halve tau, so that phase 3 needs 28, 37 and 24 us, without touching the supply current, which is measured in phase 4. It changes the amplifier and its bias, and the offset step when the current returns at t1 must settle within phase 4, so it has not been tried.
