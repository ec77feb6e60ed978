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

## Drawn core

- **The MIM generator made no second copy of a size.** Called again with the same parameters it returns no new instance, so Ct, C1b and one dummy were missing and LVS found three capacitors. The layout script now keeps the first generated cell of each size and places copies of it.
- **The first drawn core missed the test step by 30.6% at tt.** Every net ran through one routing channel between the NMOS and PMOS rows. The extracted core had 6.3 fF on p2 apart from the shield, C2 and p1, and 6.3 fF on cds apart from p2, so the stack gain fell to 0.789, and x coupled to vo by 2.05 fF outside Cfb, so the unit ratio fell to 0.885.
- **Moving Cfb and Ct beside the reset switch** cut x to vo to 1.88 fF (unit ratio 0.972), and p2 and cds on the channel's top tracks left 6.8 and 5.6 fF. The test step was 21.7% at tt and 19.6% at slow.
- **An island of the sampling, transfer and clear switches under the capacitor row** brought p2 to 2.15 fF and cds to 1.23 fF, and the test step to 12.9% at tt (stack gain 0.905). The island's NMOS stand in notches of the n-well, their p2 and cds terminals rise straight to metal3 tracks over a shield plane, the vdd rail is cut over the island, and a shield ring on metal3 and metal4 surrounds C2 on three sides.
- **p1 floated on its coupling to vo after t1.** Its channel track lay beside vo, 3.8 fF, so the step in phase 4 pulled the first sample. With vref between them it was 1.23 fF (10.8% at tt, stack gain 0.928). p1 then moved into the island too, which left 0.13 fF, p2 at 1.55 fF and cds at 0.80 fF, and the test step at 8.4% at tt (stack gain 0.954).
- **The unit ratio stayed at 0.965 because the loop had not settled at t2.** The step falls 20 us before t2, and 43 fF of wiring on vo and 28 fF on x, which cuts beta by about a fifth, stretched the loop's time constant to about 6 us by estimate. The amplifier's load chain moved to the left end and the switch inverters beyond the island, so vo no longer runs past the chain, and vref left the track beside vo. vo came down to 24 fF, and the test step was 3.92% at tt, 3.90% at slow and 4.62% at fast.
- **p2 and cds still ran past their neighbours' pins in the island.** Shifting the stack row 8 um over the island and placing clra under C2's top plate, with trk2 under its strap, brought p2 to 1.21 fF and cds to 0.65 fF. The test step is now 3.46% at tt, 3.51% at slow and 4.10% at fast (stack gain 0.959, 0.961 and 0.957).
- **The reset switch's wiring upset its charge balance.** Two stubs of rstb beside the x gate of the compensator gave 0.83 fF from x to rstb against 0.62 fF to rst, and vo started 34 mV lower than on the schematic. The compensator's shorted terminals now join on metal2 under one stub (0.65 fF).

## Attempts on rows still open

frame_settle_long at tt, 1 ms and 5.8 pA (limit 0.1% of 0.6 V):

1. Phase 3 of 50 us, buffer biased from vbp1 through one pfet 0.5/4: 0.324%. Splitting the doubling showed 0.12% from phase 3 and 0.21% from the result still moving 5 us after xfer.
2. The buffer's current-source gate sampled between reads, so the read no longer drifts with vbp1: 0.117%.
3. Phase 3 of 60 us (doubled 120 us): 0.111%. The phase 3 part barely moved, because it comes from the level at which vo is sampled (trk1 and trk2 injection against level), not from an unsettled transient.

frame_settle_short at 58 pA: with phase 3 at 50 us the normal run leaves the ramp-start transient unsettled (1.67% at tt), and with 60 us the doubled run brings vo within 0.1 V of its top, so no phase 3 length serves both with the present loop speed.
