# Design failures

Each entry is a failure met while building the channel, with its cause and the fix.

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
- **A select cell leaked 42 fA into x at fast.** The transmission gate's pfet, with its gate at vdd and x at 0.35 V, gave 46 fA of GIDL into x, its p+ drain 66 fA more, and the NMOS's n+ drain took 71 fA out. The attempts, each at fast with x at 0.35 V:
  1. The pfet at other lengths: 86, 328, 171 and 67 fA at L = 0.15, 0.25, 0.35 and 0.65 um, and 89 fA as pfet_01v8_hvt. L = 0.5 um is already the lowest.
  2. An NMOS-only select, as pd and x stay under 0.9 V: 71 fA at any length from 0.15 to 2 um, all of it the n+ junction on x, which is set by the drain perimeter.
  3. The NMOS-only select with a p+ drain facing each n+ diffusion on x and pd, gates at vref so that they never conduct and have no GIDL: 5.4 fA at fast, 0.09 fA at tt and under 0.01 fA at slow. This is the cell now. The junction models of the kit do not change with the process corner, so the balance holds at every corner.
- **Short switch devices leaked picoamps.** A standard PMOS at L = 0.15 um leaked 1.8 pA into x and a low-Vt PMOS at L = 0.35 um leaked 24 pA at 1.55 V. They are now 0.5 and 0.8 um long.
- **The shot-noise resistor made no noise.** A resistor whose value uses temper becomes a B source in ngspice. It is a fixed 2kT/(qI) resistor at 27 C, copied by a B source that rescales it to the simulator temperature.

## Amplifier and bias

- **The slow corner's operating point was NaN on every node.** The kit's combined models give negative Pclm for pfet_01v8 and nfet_01v8 at 0.42/20 at ss (and 7/8 at ff). Those widths were moved to 0.5 um and 5/8.
- **The open-loop gain stuck near 78 dB.** A low-Vt NMOS cascode and a load stack left in triode limited the output resistance. The cascode is standard-Vt at L = 20 um and the stack has about 0.25 V.
- **A cascode-bias copy carried twice its current.** After its diode was stacked, single copies no longer matched it. Every copy now mirrors the same diode.
- **The gain collapsed below the top of the frame's range at fast.** The load stack, four pfet 0.5/20 on vbp1 in strong inversion, needed about 0.21 V to saturate and its weak-inversion cascode about 0.2 V more, so 80 dB ended at 1.46 V, and at vg + 1.2 V (1.55 V) the gain was 69.0 dB. Moving the cascode's gate alone gained nothing, because the stack went into triode first. The stack's gate could not simply take a wider stack either, because vbp1 also sets the buffer's current source. The load is now four pfet 2/10 in moderate inversion on vbp2, which the bias makes in a branch of its own, a copy of the load at half current behind its own filter. The cascode (4/4) sits on vbp1, whose Vsg leaves the stack 0.18 to 0.22 V. The gain at vg + 1.2 V at fast is 81.1 dB, and the input device and vg are unchanged. The NMOS side (3/2 input, 0.84/20 cascode) limits the gain to about 86 dB at mid-range.
- **The wider load brought its gate line's noise to vo.** With the load in moderate inversion, the same voltage noise on its gate line gives about twice the current noise. With the first cut's filter on that line (a triode nfet 0.5/20 of about 0.7 GOhm against three 5/8 MOS capacitors, a corner near 350 Hz, inside the band that CDS passes), the gate line's share of the output noise at fast rose from 4.6% to 17% (1.86 mV in all). The load-gate branch now has a wider diode (16/1) and a smaller split for its filter resistor, about 2.5 GOhm and a corner near 50 Hz, and the output noise at fast is 1.74 mV. The slower filter stretched the start-up to 25 ms, so a low-Vt diode from vbp2 to lg, idle at zero Vds, pulls vbp2 down at power-up, and the start-up is at most 15.4 ms.
- **A load-gate line taken from a mirror moved the dark spread to 6 mV.** The first attempt kept one reference, made vbp2 its filtered gate, and made vbp1 a 0.5/160 diode fed by an nfet 8/0.5 mirror of the feed branch. vbp1 then carried that mirror's mismatch into the buffer's current source, and the dark spread over 30 samples at tt rose from 2.35 to 5.99 mV (3.29 mV with 32/2 mirror devices, 3.20 mV with 64/4). vbp1 is again the first cut's filtered reference gate, and the new branch for vbp2 takes the mirror's mismatch into the amplifier's current, where it costs nothing.

## Sequencer

- **The phase 3 register could not hold a doubled phase 3.** d_cosim builds its masks from a 32-bit int, so the wrapper's input vector is full. The trim input was cut to 3 bits in the wrapper and t3 widened to 7 bits.
- **vlnggen wrote a library named `.so`.** It takes the name from the first `.v` source, so the Makefile links the wrapper in as `.v`.

## Benches

- **The noise bench had no operating point.** With gmin at 1e-15 S the DC solution of the switch network does not converge, and a 1e14 Ohm DC path lost to junction leakage. An inductor now closes the amplifier loop at DC and the bench keeps ngspice's default gmin.
- **The reset switch and a select cell read the same leakage at slow and tt.** Both read about 12.5 fA at slow and 25.5 fA at tt, where junction leakage would grow several times. In both cells a pfet 0.42/0.5 with its gate at vdd faced x, and its GIDL, which barely moves with temperature in the kit's models, set both figures. The two pfets saw the same gate-to-drain voltage, so the figures were equal. Junction leakage of a minimum diffusion is under 1 fA at 27 C, and the kit's models carry no gate tunnelling. gmin at 1e-15 S added about 1 fA. The switch bench now runs at 1e-18 S and states the mechanism.
- **The dark frame at the default gmin drifts by hundreds of millivolts.** The dark bench was run once at fast with gmin at 1e-12 S and at 1e-15 S (`signoff sim signoff/lumen.toml dark --corner fast`, the deck's option changed for the first run only). At 1e-12 S signal_mv is 270.7 mV, dark_1ms_mv -295.9 mV and vo at t2 reaches 0.02 V in one frame. At 1e-15 S signal_mv is 33.5 mV and dark_1ms_mv 42.4 mV. Every bench that holds charge on x, p1, p2 or cds keeps gmin at 1e-15 S or lower.
- **The frame at ff, 1.7 V and 70 C integrated 4% slow and drifted.** The frame bench's operating point there puts vo at the top rail before the first reset, with the load stack and its cascode in triode. When the reset pulls vo down, the stack's gate charge kicks vbp2, which recovers through its filter over milliseconds, and the amplifier's offset drifts with it, times the noise gain. The slope of vo rose from 0.645 to 0.678 V/ms during the 1 ms frame at 5.8 pA, and doubling phase 3 moved the result by 0.70% (0.99% in the first cut, 0.674 to 0.724 V/ms). Started with vo at 0.4 V (a copy of the same run with an initial condition), the slope is 0.742 V/ms throughout, as at 1.9 V, and the doubling moves the result by 0.16%, as at fast (0.16%). The first frame after power-up must be discarded, or the bench must start from a settled frame.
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
- **Two pads of one net on neighbouring columns left a metal3 notch.** The select cell's leakage PMOS have gate and source on vref, so two via2 pads sat 0.6 um apart on the vref track and Magic found 60 met3.2 errors. Pads of one net closer than 1 um are now filled across.
- **A metal3 wall between Cfb and Ct broke capm.11.** Metal3 of another net must stay 1.34 um from a MIM, so the wall between the two units is metal4 alone at plate height, and metal3 only below the 1.34 um line.
- **A wider shield plane under the island broke met1.3b.** Lowering the lower plane to 0.8 um over the PMOS row left 0.25 um to the unused gate contacts, and metal1 wider than 3 um needs 0.28 um. It now starts 0.95 um over the row.
- **x still coupled to vo by 1.92 fF on the revised schematic.** Cut pieces of x and vo showed where. Each feedback unit's own cell gave 0.55 fF, because the extraction counts the edge of the metal4 over the top plate as coupling to the bottom plate, and Ct's x plate faced Cfb's vo strap (0.34 fF). The drops and rises gave 0.4 fF, and the reset switch 0.54 fF, of which 0.15 fF is inside its two devices. Cfb and Ct now take one column of top-plate contacts (0.31 fF each), grounded walls stand between the feedback drops and between the units, the select cells' devices on x stand together beside the feedback pair, and x reaches the units, the reset switch and the input gate over the channel, beside the PMOS row, so that no downward vo stub crosses it. x to vo is now 0.87 fF, x to drive 0.95 fF and x carries 17.1 fF of wiring.
- **The test step now misses at fast (5.73%).** The last core passed because x coupled to drive 0.3 fF more than to vo, which lifted the unit ratio over 1 and hid the stack loss. With the two couplings nearly equal the unit ratio is 0.998 at tt and 0.992 at fast, and the stack gain of 0.955 to 0.963 alone costs about 4%. The test step is 4.62% at tt, 4.44% at slow and 5.73% at fast. The stack's loss sits mostly in the switch junctions on p2 and cds. cds carries 0.64 fF of wiring apart from C2, p1 and the shield, against 0.5 fF, most of it the clra devices and their stubs to the substrate, the n-well and clrmid.
- **The frame gain misses by far on the extracted core.** At tt, 1 ms and 5.8 pA the gain error is 11.8%. The vo step is 7% under the ideal one, because Cfb's model value is about 9.9 fF and 0.87 fF of coupling adds to it, and the stack and the follower take another 5%. The same frame with 1.92 fF from x to vo was 17.0% off, and with 1.01 fF 13.1%.
- **Taking x over the channel upset the reset switch's charge balance.** x no longer passes the rst and rstb stubs in the channel, so its coupling fell to 0.16 fF to rst against 0.39 fF to rstb, where it was 0.61 and 0.57 fF. vo started 38 mV lower after reset (0.405 V at t1), and the frame's settling figure went from 0.060% to between 0.16% and 0.23% at tt. The rst gate stub of the reset switch's NMOS now rises beside its x stub and across x.over, which gives 0.39 fF to rst against 0.38 fF to rstb and leaves x to vo and x to drive as they were. At 1 ms and 5.8 pA vo starts at 0.444 V at tt and 0.391 V at fast, and settling is 0.019% at tt and 0.032% at fast (0.158% and 0.291% before).
- **The restored reset level cost the test step 0.12% at fast.** vo now starts 29 to 43 mV higher, and at fast the stack gain falls with the level (from 0.956 to 0.955), so the test step went from 5.01% to 5.12%. It moved from 4.33% to 4.37% at tt and from 4.27% to 4.28% at slow. The lower reset level had flattered the step at fast, which still misses by the stack's loss in the switch junctions on p2 and cds.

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

## Integration on the extracted core

- **The noise bench lost its operating point at fast.** With the follower's drain switch open and the kit's models read in the simulator's HSPICE compatibility mode, neither gmin nor source stepping converged in the phase 4 state, and the transient fallback failed at shold. Bench-only DC paths of 1e6 Ohm on the follower's drain and 1e9 Ohm on shold, both noiseless, fixed it (1.66 mV at fast on the extracted core).
- **The noise bench named devices inside the core.** Its breakdown probed xcore.xamp.xm1 and kin, which the extraction renumbers, so the run failed. It now itemises only the photodiode's shot noise, which is a bench element.
- **One mismatch sample read 261 mV of dark output.** Sample 17 found no DC solution under the compatibility mode, and the transient fallback started the frame with x at 0.18 V and the bias not yet running, which takes milliseconds. The dark spread read 41 mV and the test step of that sample 100%. A 1e15 Ohm shunt on every node of the transient decks, the size of their gmin, gives every sample an operating point. The dark spread is 2.81 mV on the extracted core.
- **The shunt broke the noise bench's operating point.** The node shunt now sits in the transient decks' common settings (bench/held_charge.spice) and the noise bench keeps its own.
- **A dark frame after a frame at 580 pA read 1.3% to 2.1% of 0.6 V off.** vo sits at its rail through the bright frame, and it came back only when rst rose in phase 2. p2 followed it through trk2, and C2's bottom plate coupled that step into the shield while it sat on shold, which had been sampled in phase 1. rst now rises at the first clock of phase 1, with the end of the read, and the selection changes in phase 1. That brought the figure at fast to 0.43%. The rest came from the bias lines, because vbp1 and vbp2 sat 15 and 18 mV high while vo was at its rail, and the buffer's current source held the gate level it took before the bright frame's read into the next frame's reference sample, so shold was 12.6 mV off. rd and xfer now fall at the end of the read, the current source takes its gate level afresh while rd is low, and the reference sample runs from phase 1 clock 7 to phase 2 clock 5 with vo, p2 and the bias lines back at their reset levels. The figure is 0.020% at fast and 0.010% at tt, and rd is high two clocks longer a frame (frame power 71.96 nW at tt).
- **Every bench's first frame started from a state that no later frame saw.** The sequencer held rst low and rd and xfer high in reset, so vo sat on its upper rail at the operating point, and the buffer's current-source hold floated with rd high and started at 0 V. When rd first fell it pulled vbp1 down by about 0.18 V, from which the load gate's filter took milliseconds to recover, and the first dark frame read about 12 mV high at fast. The sequencer now holds the levels of phase 1 after the read in reset (rst high, rd and xfer low), so vo sits at vg and the current source follows vbp1 from the start. The shield's level no longer needs the sample in reset, because every frame takes it in phases 1 and 2. Two dark frames of 40 us at fast now read 1.1305 and 1.1293 V (model bench, transistor frames).
- **The reset level hid part of the stack's loss at fast.** Balancing x's coupling to rst and rstb raised vo at t1 by 29 to 43 mV, and at fast the stack gain falls with the level, so the test step rose from 5.01% to 5.12% (signoff/pending).

## Attempts on rows still open

frame_settle_long at tt, 1 ms and 5.8 pA (limit 0.1% of 0.6 V), first cut:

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

frame_gain at tt, 1 ms and 5.8 pA on the extracted core (limit 5%). The first cut met it at 1.48% only because the level slope of the trk injection added about 1.5% of gain; with level-independent sampling the schematic gives 4.6%. Drawn arrangements:

1. x to vo 1.92 fF outside Cfb: 17.0%.
2. x to vo 1.01 fF (Cfb and Ct with one contact column, walls between the feedback drops): 13.1%.
3. x to vo 0.87 fF (x over the channel, away from every vo stub): 11.8%, and 11.7% once the reset switch's coupling was balanced again.

Cfb's model value is about 9.9 fF and the coupling adds to it, while the stack (0.955 to 0.963) and the follower (0.995) take about 5%. Even with no coupling the estimate is about 4%, so the row needs more stack gain (less junction on p2 and cds, or larger C1 and C2 at the cost of phase 3 settling) rather than layout alone.

test_step at fast on the extracted core (limit 5%): 4.10% on the first cut's schematic (x coupled 0.3 fF more to drive than to vo, which hid the stack loss), 5.73% on the revised schematic, 5.01% with the shield hold and the buffer's drain switch, 5.12% with the reset switch balanced. The stack gain of 0.955 at fast is the loss.

## Sequencer bench around the model

The first two were found by `signoff sim signoff/lumen.toml logic --out build/logic`, which printed failures = 11 and unknown_outputs = 0 on the sequencer of the time. Both are fixed, and the bench now prints failures = 0.

- **A short integration moves rd onto the sample edges.** rd rises RD_LEAD (8) clocks before t2 only while phase 4 is longer than 8 clocks. At 8 clocks or fewer it rises on the clock at which ref1 falls, and the floor of 3 clocks that INTEGRATE_MIN applies when tint less the trim is too small (tint 0, or tint 18 with a trim of 15) leaves 3 clocks, or 4 at tint 19 with the trim of 15, from rd rising to clr falling against at least 5. Phase 4 of 9 and 10 clocks puts rd on trk1's fall and on ref1's return. INTEGRATE_MIN is now RD_LEAD + 3 (11 clocks), so rd always rises after ref1 has closed again and always 8 clocks ahead of clr.
- **Leaving test mode selected a photodiode before test fell.** The new selection was applied on the third clock of phase 2 and test on the fourth, so a normal frame after a test frame had sel high while test was still high for one clock (rst was high, so x was held). The old photodiode is now released on the fourth clock of phase 1, test changes on the fifth and the new photodiode is taken on the sixth, which keeps sel clear of test on entry and on exit and every edge on its own clock.
- **$isunknown in Icarus 13 reported known vectors as unknown.** On a concatenation of known outputs it returned 1, so every clock counted a failure. The benches test the reduction XOR of the outputs against x, and the reset test checks each output bit against 0 and 1.

## Sequencer flow

- **The clock port carried an input delay of its own.** The SDC took its list of inputs with `all_inputs -no_clocks` before the clock existed, so clk was in the list and OpenSTA refused two of the delays (STA-0441). The list is now taken after create_clock.
- **Neither temperature bounds a Liberty corner alone.** At 1.60 V the registers and the simple gates are slower at -40 C than at 100 C (dfrtp_1 clock to Q 0.594 ns against 0.572 ns at the lightest load), while the clock buffers and delay cells are slower at 100 C. At 1.95 V the registers and buffers are faster at -40 C and nand2 and inv faster at 100 C. The flow repairs at ss_n40C_1v60 and ff_n40C_1v95, and the bench takes each figure as the worse of the -40 C and 100 C files at its voltage.
- **Hold at the fast corner failed after the clock tree.** Before repair, 37 endpoints missed hold by up to 0.297 ns, the worst the removal check of count[9] against reset_n, whose input buffer fans out to every register. One delay cell (dlygate4sd3_1) on reset_n cleared them all with the 0.1 ns hold margin.

## Real-number model and its bench

Figures here come from `signoff sim signoff/lumen.toml model --corner C`, with the core extracted.

- **The core bench started with the buffer's bias hold at 0 V.** rd is high at the operating point, so the hold floats and the node shunt takes it to 0 V. When rd first fell it pulled vbp1 from 0.665 to 0.48 V at tt, and the load gate's filter took milliseconds to recover, so vo drifted by -14 mV/ms in the dark and the leakage read -0.22 pA. A bench-only 1e11 Ohm path from the hold to vbp1, as in the buffer bench, gives the hold its level, and the leakage then reads a few femtoamperes at tt.
- **The follower bench had the same floating hold.** Its offset read 0.598 V against 0.486 V in the channel, and the model missed the dark frame by 0.107 V (agreement 20.3% at tt). The bench now has the same DC path.
- **The bottom of the amplifier's range was read above vg.** The servo sweep never takes vo below about vg + 0.05 V, so the range's bottom came out at 0.469 V at tt and the model held every dark frame there (agreement 84.1%). The bottom is now vo with the input 0.1 V above vg (6.3 mV at tt).
- **The core bench found no operating point at slow.** With rst low at time zero x floats, gmin and source stepping failed, and the amplifier started on its rail. rst is now high for the first microsecond.
- **The first frame after the operating point reads high.** The buffer's first reference sample leaves the shield hold 55 mV under the level of later frames at fast, and the read's shield step then puts about 12 mV more on out (1.1419 V against 1.1295 and 1.1285 V for the next two dark frames). Compared on first frames the model missed by 4.73% at fast. Every transistor run now starts with a dark leading frame that is not compared (1.88% at fast). The sequencer's reset levels now take this out at its cause (the note on every bench's first frame, under the integration on the extracted core): two dark frames of 40 us at fast read 1.1305 and 1.1293 V.
- **A test step with a photodiode selected moves vo by 1.58 units.** With pd1 selected, a 0.1 V step of vtest in phase 4 (1 us edge) moved vo by 0.159 V at tt, and Ct read 17.3 fF. With no photodiode selected, as the sequencer does in test mode, Ct reads 10.97 fF and the step is one unit. The model takes Ct from the second case. The cause of the extra charge was not found.
- **The leakage on x does not grow with temperature at slow.** Dark frames of 1 ms at 0, 10 and 20 C give 9.85, 9.49 and 10.24 fA, so no thermal part can be fitted. The bench then takes the whole current as fixed and keeps the bench photodiode's doubling of 8 C, and prints thermal_resolved = 0.
- **At fast the model reads about 10 mV under the transistors on every frame.** The frame bench's operating point leaves vo on its upper rail, and the first reset kicks the filtered load gate, so vbp1 sits at 0.830 to 0.834 V through the first half millisecond against 0.838 V at the operating point. The buffer's current source then holds 0.803 V on its gate at the read against 0.818 V in the buffer bench, and the follower's offset is about 10 mV above the buffer bench's (0.334 against 0.324 V). The agreement at fast is 1.88% against 2%.

## Stack gain, test drive and the painted unit

Figures here come from `signoff sim signoff/core.toml testmode --corner C` on the drawn core (the extracted capacitances from its summary) unless another command is named. Before these changes `signoff sim signoff/lumen.toml testmode --corner fast --samples 0` gave a test step of 4.90% at fast with a stack gain of 0.955, p2 carried 1.25 fF and cds 0.64 fF of wiring, and the drive coupled 6.37 fF to pd1 and 4.44 fF to pd2.

- **The complementary clr pair on cds cost 1.4% of stack gain at fast.** cds only ever receives vref, so clr is now a stacked NMOS pair (lumen_clrsw) with no PMOS and no inverter. cds fell to 0.41 fF, and the stack gain rose to 0.969 at fast and 0.974 at tt (test step 3.48% and 3.11%). The pair still holds cds at 0.03 V against vref at fast with its midpoint floating: `signoff sim signoff/lumen.toml switch --corner fast` prints clr_leak_fa = 68.9 against 85.3 for the former pair.
- **Moving the drive off the photodiode lines unbalanced the unit ratio.** The drive cell now stands between the select islands and the link to x.over, so the drive runs about 24 um, beside no photodiode line. Its track sets its coupling to x against x to vo (0.87 fF). On the track four under x it read 1.09 fF (unit ratio 1.021 at fast, which hid the stack loss behind a test step of 1.61%), nine under x 0.62 fF (0.973, 6.16%), five under x 1.01 fF (1.012, 2.43%), and six under x, with vtest moved down to the track of trk1.enb, 0.87 fF (0.997, 3.86%). The last is kept. The drive now couples to no photodiode line, and x carries 19.3 fF of wiring against 17.2 fF, because x now passes over the drive cell.
- **A selected photodiode slows the test step's settling.** The first test-mode bench with a dark photodiode on x stepped vtest in the middle of a 40 us phase 4, and with pd1 selected the unit ratio read 0.881 against 0.997 with none, at fast (`signoff sim signoff/lumen.toml testmode_select --corner fast`). The photodiode's 82 fF cuts the loop's feedback factor, and the step settles with about 9.4 us against 20 us to t2. The bench now steps 10 us into an 80 us phase 4, and the largest change is 0.18% at fast.
- **The junctions and wiring on p2 and cds are the rest of the stack's loss.** On the deck of the extracted fast run, 1 fF more on p2 lowered the stack gain from 0.9688 to 0.9589 and 1 fF more on cds to 0.9479. Zeroing the junction areas and perimeters of the four switch devices on p2 raised it to 0.9740 and of clr's device on cds to 0.9716, so the junctions are about 0.5% and 0.3% and the devices' own wiring (their li and metal1 over the well and the substrate) is most of the rest. Standing clr between the two halves of trk2, so that cds's neighbours are p2's stubs rather than p1's, and turning trk2's NMOS so that its gate line passes under vo, took p2 from 1.15 to 1.02 fF and cds to p1 from 0.23 to 0.07 fF, but the stack gain did not move (0.9684 and 0.9683 at fast).
- **The smaller unit let the loop settle less by t2.** With Cfb and Ct painted at 1.96 um the frame gain error is 0.18% at tt (`signoff sim signoff/lumen.toml frame --corner tt --at tint=1e-3 --at iph=5.8e-12`), but the feedback factor fell with the unit and with the longer x. The unit ratio of the test step reads 0.994 at fast 20 us after the step, against 1.006 when the step has 70 us (testmode_select with no photodiode). The test step is 4.26% at fast, 3.70% at tt and 3.57% at slow (stack gain 0.968, 0.973 and 0.975, `signoff run signoff/core.toml`), and the worst of 30 mismatch samples at tt reads 4.37% (`signoff sim signoff/lumen.toml testmode --corner tt`, sample 18).
- **The smaller unit widened the swing and the long frame's settling error at fast.** At fast, 1 ms and 5.8 pA the output step is now 0.707 V and cds ends at 0.089 V, and frame settling reads 0.164% against 0.135% in the fresh-clone CI run (`signoff sim signoff/lumen.toml frame --corner fast --at tint=1e-3 --at iph=5.8e-12`). The swing is about a tenth larger, and how much of the change comes with the level and how much does not was not separated. The frame gain at tt is 0.24% after the island's rearrangement.
- **The crossing ff, 1.7 V, 70 C keeps its range with the smaller unit.** At 1 ms and 5.8 pA vo reaches 1.062 V at t2 against a top of 1.26 V, the settling error is 0.70% against 0.61% in the table of crossings, and the gain error is 10.4% (`signoff sim crossings/lumen_crossings.toml frame --corner ff_1v7_70c --at tint=1e-3 --at iph=5.8e-12`). The noise at fast is 1.78 mV rms against 1.66 mV (`signoff sim signoff/lumen.toml noise --corner fast`).

## Long frame and the channel's start

- **The 1 ms frame's result drifted with the time since the operating point.** d_cosim has no outputs at the operating point, so every control sat low there, x floated and vo started on its rail, and the amplifier's bias took milliseconds to recover. A frame that started later read higher by about 10 mV per millisecond, so the doubled run (60 us later) moved the result at fast by 0.61 mV in the dark and 0.69 mV at 0.58 pA, while doubling phase 5 alone moved it by 0.05 mV. A dark leading frame of 40 us made it worse (1.10 mV), because it delays the measured frame further. These figures come from copies of the frame deck of `signoff sim signoff/lumen.toml frame --corner fast --at tint=1e-3 --at iph=5.8e-13` with phase 3 or phase 5 doubled alone. The operating point now holds the controls at the sequencer's reset levels and reset_n falls at 10 ns as d_cosim's first event. Doubling phase 3 alone then moves the result by 0.03 mV, and frame_settle_long at fast reads 0.0125% at 0.58 pA and 0.0317% at 5.8 pA (0.122% and 0.135% before), with 0.0616% at ff 1.7 V 70 C and 0.0250% at ff with passives high (`signoff sim crossings/lumen_crossings.toml frame --corner NAME --at tint=1e-3 --at iph=5.8e-12`, schematic bias and buffer). The dark signal of a 1 ms frame at fast rises from about 10 to 27 mV with the correct start, because the recovering bias had read as a negative current on x.

## C2 off vo through phase 3

The arrangement with C2 on vo only from t1 was simulated at fast, 40 us and 58 pA (limit 0.1% of 0.6 V), with the sequencer changed so that trk2 opens at clock 8 of phase 2 while rst holds vo, C2 keeps its reset charge through phase 3 with clr closed (cds stays at vref, so the buffer's reference sample in phases 1 and 2 is unchanged), and trk2 closes at clock 2 of phase 4, a clock after trk1 opens, with ref1 closing at clock 3. The sequencer bench (`signoff sim signoff/lumen.toml seq --corner tt`) and the logic bench (failures = 0) passed with it. The frame figures are from `signoff sim signoff/lumen.toml frame --corner fast --at tint=4e-5 --at iph=5.8e-11`.

1. Phase 3 of 60 us (doubled 120 us), extracted core: 3.63% (5.8 pA: 0.223%). From the normal run's vo, C2's kick is about 175 mV, it decays with about 7.4 us and leaves about 0.2 mV at t2, and C2's ramp lag at t2 is about 49 mV. The kick is not the problem. The doubled run raises both samples by 375 mV, and the result falls by 21.8 mV, because C2's lag now enters the end sample alone, while the start sample carries C1's lag at a level 0.25 V lower. The two lags no longer cancel in the difference, and each depends on the amplifier's gm at its own level.
2. Phase 3 of 40 us (doubled 80 us), extracted core: 2.03%, the result falling by 12.2 mV for a 252 mV shift.
3. Phase 3 of 40 us with the schematic core (`--schematic`): 0.283%, the result falling by 1.7 mV for a 283 mV shift.

4. Phase 3 of 40 us with C2 drawn 6.0 um on a side (about 75 fF, a local edit of the capacitor schematic, not kept) and the schematic core: 0.016%, the result falling by 0.10 mV for a 284 mV shift, with a gain error of 18.6% at 40 us against 4.4% with C2 at its present size. The extracted core with the smaller C2 was not run, because the layout draws C2, and the gain cost of the smaller C2 on frame_gain and test_step was not checked.

With C2 on vo through phase 3 as before, the row reads 1.27% at fast on the extracted core (fresh-clone CI of 2026-12-23), so the arrangement is worse on the drawn core and was not kept. Only the fast corner was simulated, so tau, kick, lag and residue are not recorded for tt and slow.

## Leakage fit, follower bench and dark spread

Figures here come from `signoff sim signoff/lumen.toml BENCH --corner C` with the core extracted, where BENCH and C are named with each figure.

- **The dark bench read a third of the core bench's leakage.** The dark bench's 1 ms frame was the first after the operating point, where vo sits on its rail because the sequencer's outputs are undefined. Its fall at the first reset kicks the load gate's filter about 8 mV low at fast, vbp1 recovers over about 2 ms, and vg drifts down with it for about 3 ms. x floats during integration, so the drift takes about (1 + Cx / Cfb) times itself off vo. Four consecutive 1 ms dark frames in the dark bench at fast rise 12.8, 15.0, 19.3 and 21.7 mV while vo in reset falls 355.7, 354.7, 354.1 and 353.8 mV (dark, fast). The core bench holds rst high at its operating point, so its three consecutive frames rise 25.4, 24.7 and 24.7 mV with vo in reset steady within 0.03 mV (model, fast). The model now fits the leakage on the core bench's second and third frames (222 fA at fast), the dark bench reads its 40 us and 1 ms frames after about 3 ms of frames (20.6 mV over 1 ms at fast, against 7.1 mV on the first frame), and the model's compared frames follow 1.5 ms of 40 us frames and 3.3 ms of 1 ms frames. The remaining tenth between the dark bench and the model is the drift still left in the fourth frame.
- **The follower bench's current source held its gate 7 mV above the channel's.** The bench started with rd high and the gate hold at vbp1 through its bench-only path, so it met only the kick of rd falling and not that of rd rising before it. vbp1 then sat 7 mV high for milliseconds, the gate held 0.8175 V at the read against 0.8103 V in the channel, and the follower's offset read 0.3277 V against 0.3329 V in the channel's later 1 ms frames (fast). The bench now starts with rd low, as between reads, and needs no DC path. It holds 0.8103 V and reads 0.3328 V. With the leading frames above the model's agreement at fast went from 1.84% to 0.38% (model, fast).
- **A longer follower and a larger current source met the dark spread but broke the test step.** The follower at W/L = 8/6.4 um (twice the area, the same overlap on cds) and the current source at 6/16 um (four times the area, the same W/L) gave a dark spread of 2.19 mV against 2.78 mV (offset, tt, 30 samples), but the test step's error at fast rose from 4.90% to 5.46% (testmode, fast), with the stack gain at 0.9485 and the follower's gain at 0.9963. The larger gate on cds costs more stack gain than its small-signal input capacitance suggests (0.61 against 0.49 fF at tt in the buffer bench), and the larger current source cost a further 0.15% of stack gain at tt. The buffer is back at 8/3.2 and 3/8 um. The trade was mapped on the core bench's dark and lit 100 us frames (stack gain) and the follower bench (gain) at fast, and the follower bench at cds 0.8 V with the kit's mismatch on, 30 fixed seeds at tt, run by hand (buffer spread, today 2.45 mV there):

  | Follower W/L (um) | Current source W/L (um) | Stack gain x follower gain, fast | Buffer spread, tt (mV) |
  |---|---|---|---|
  | 8/3.2 (today) | 3/8 | 0.9388 | 2.45 |
  | 8/6.4 | 6/16 | 0.9355 | 1.88 |
  | 8/6.4 | 3/8 | 0.9381 | |
  | 8/3.2 | 6/16 | 0.9381 | 2.32 |
  | 8/3.2 | 3/16 (half the current) | 0.9383 | 2.32 |
  | 6/3.2 | 8/16 | 0.9404 | |
  | 12/3.2 | 3/8 | 0.9328 | 2.10 |
  | 16/3.2 | 3/8 | 0.9269 | 1.90 |

  The current source's own share of the spread is about 0.9 mV and that of the bias lines behind vbp1 about 0.95 mV, so the current source alone cannot bring the channel under 2.5 mV. The follower's threshold (about 2.05 mV) is the rest, and every added follower area costs stack gain. A narrower follower gains stack gain (6/3.2 um, +0.17%) but raises the spread. The dark spread row needs stack gain from elsewhere (the clr pair on cds) before the follower can grow.

The same arrangement (C2 off vo through phase 3, joining a clock after trk1) was then run at tt and slow on the extracted core, at 40 us and 58 pA, after the stack and unit changes above (`signoff sim signoff/lumen.toml frame --corner C --at tint=4e-5 --at iph=5.8e-11` on a copy with the sequencer changed, not kept):

| Phase 3 | Corner | vo at t1 (V) | vo at t2 (V) | Level shift of the doubled run (mV) | Result change (mV) | settle_pct |
|---|---|---|---|---|---|---|
| 40 us | tt | 0.603 | 0.844 | 230 | -10.2 | 1.70% |
| 40 us | slow | 0.615 | 0.823 | 198 | -6.5 | 1.09% |
| 60 us | tt | 0.730 | 0.960 | 343 | -17.4 | 100 (doubled vo 1.296 V against a top of 1.36 V) |
| 60 us | slow | 0.726 | 0.920 | 288 | -11.4 | 100 (doubled vo 1.203 V against 1.26 V) |

At every corner the result falls with the sampling level by 30 to 45 mV per volt, as at fast, so the lags of C1 and C2 taken at two levels are what is left, not the kick. The kick and its residue were read from the waveform at fast alone (about 175 mV and 0.2 mV). The phase 3 time constant with C1 alone is about 7.4 us at fast by the model bench's lag term (lag_us, `signoff sim signoff/lumen.toml model --corner fast`), which is the same bench that reads the channel as it is.

## The smaller unit at the range crossings

- **The 1 ms frame at ff, 1.7 V, 70 C comes within the frame bench's range check.** With Cfb and Ct at 1.96 um, the frame at 5.8 pA takes vo from 0.396 V at t1 to 1.151 V at t2, and the doubled run to 1.196 V, against the check's 1.16 V (vdd less the first cut's 0.44 V of load-stack headroom, less 0.1 V), so settle_pct is printed as 100. The result itself moves by 0.54 mV (0.09% of 0.6 V) when phases 3 and 5 are doubled, and the amplifier bench at the same crossing shows 84.7 dB up to 1.36 V (`make crossings`, frame and amp at ff_1v7_70c). At ss with passives low the doubled run reaches 1.269 V against the same 1.16 V, as it did before the unit changed. The check's headroom was not re-derived from the amplifier bench, and the unit was not re-sized against it, because a larger unit takes frame_gain at tt away from its centre. The case is listed in signoff/pending.

## A wrong operating point read as a result

- **The test step with a photodiode selected read 55.9% at fast in one CI run, and 0.43% in every run here.** The fresh-clone CI run of this work read 0.43% at fast (run F), and the run made on the same commits elsewhere read 55.90%, with tt and slow unchanged. The bench was rerun here at fast (`signoff sim signoff/lumen.toml testmode_select --corner fast`, 0.429%), and its deck with reltol, the time step, vref, the reference current, the temperature or the integration method changed, in six variants, read 0.420% to 0.430%; four more (gmin stepping off, a larger Newton iteration limit, gmin and rshunt nudged) were read only as far as the first test step, which was 0.2912 V as in the bench. The one variant that moved was the deck with source stepping in place of gmin stepping (`srcsteps=20 gminsteps=0`): source stepping failed, ngspice fell back on its transient operating point, a 10 us transient from zero, and the frame started with vbp1 at 1.887 V (the bias unstarted; it needs 7 to 15 ms) and vo at -0.20 V. That frame read no test step at all and no error. Direct Newton mostly does not converge: of 40 operating points at fast with vref and the temperature nudged by nanovolts and microkelvins, 35 needed dynamic gmin stepping and 5 converged directly, and all 40 reached the same state. The cause of the other run's figure was not seen, since its logs are not kept; a failed operating point ending in the transient fallback is the one mechanism found that reads a wrong step without an error. Fix: the frame measurement now fails the run when the frame does not start from the operating point (vdd - vbp1 outside 0.8 to 1.4 V or vo outside 0.15 to 0.75 V at time zero), so such a run stops with operating_point_wrong = 1 and the two start levels printed instead of reading a figure; the source-stepping variant now stops there. Starting guesses (.nodeset on the bias lines, x and vo) were tried and not kept: with rough guesses (a line in vdd) direct Newton converged at tt and fast but not at slow, and with guesses within 1 mV of the solution at tt and slow but not at fast.

## The short frame's level term and the loop's lag

The frame bench read a level term of 16 to 23 mV per volt at 40 us, against a budget of 0.5 mV per volt plus 0.15% of the result per volt. It was found by hand runs of copies of the frame deck of `signoff sim signoff/lumen.toml frame --corner C --at tint=T --at iph=I` (the run folder's run.sp and its extracted cells.spice, with the probe's change in the copy and extra measures of vo, x, p1, p2, r1 and cds), at tt and fast and, for the decomposition, at slow. Nothing of the probes is kept in the design.

- **Most of the change is vo's own rise, not the sampling.** At tt, 58 pA, 40 us and phase 3 of 50 us (doubled 100 us, both runs in range), doubling moved the result by 7.70 mV for a 289 mV level shift, and vo's own rise between the samples, read 0.1 us before ref1 and clr open, grew by 7.9 mV. Each sampling switch made charge-free in turn (an ideal switch in place of its two devices) gave 2.80 mV for xfer, 9.52 mV for trk1, 10.80 mV for trk2, 7.84 mV for ref1 and 7.82 mV for clr, and 7.62 mV with xfer, trk1 and trk2 charge-free together. So xfer's channel charge adds about +4.9 mV there and trk1 and trk2 take about 1.8 and 3.1 mV off, and the three nearly cancel at this level and corner. The fixed plates' switches move it by about 0.1 mV (7.84 mV with ref1 charge-free, 7.82 mV with clr charge-free).
- **vo's rise grows with phase 3 because the loop has not settled at t1.** vo's rise between the samples read 277.6, 280.6, 283.2, 285.5 and 286.3 mV with phase 3 of 50, 60, 75, 100 and 120 us (tt, 58 pA). The difference between the runs is largest just after t1 and decays through phase 4 (x creeps up by 0.41 mV in the normal run and 0.72 mV in the doubled run). Read as s tau e^(-T3/tau) from the doubling at 58 pA and phase 3 of 60 us, the phase 3 time constant is 19.1, 16.5 and 21.3 us at tt, slow and fast, not the 12.5, 11.1 and 14.9 us of the earlier estimate, which took vo(t1) = v_reset + s (T3 - tau) and so assumed the lag had settled. The lag residue is then 5.7, 2.5 and 10.9 mV at 58 pA, which is most of the row's 6.3, 2.4 and 12.4 mV.
- **The bias lines are not the cause.** With 1 uF on vbp1, vbp2 and vbn2 (the lines frozen at their operating point) the change at fast, 58 pA and phase 3 of 60 us was 12.47 mV against 12.38 mV.
- **The time constant scales with C1 and C2 but not to zero.** With both capacitors scaled in the copy, vo's rise grew by 10.9, 5.9 and 2.6 mV with C1 + C2 of about 200, 150 and 100 fF (fast, 58 pA), which fits tau = 8.8 us + 0.061 us per fF of C1 + C2 (beta gm of about 16 nS).
- **What the sampling network adds with the level.** The frame bench now takes vo's own rise apart (lag_change_mv, carried to out with the frame's gain from vo to out) and divides only the rest by the level shift. On the design as drawn:

  | Frame | Corner | Result change (mV) | Lag part (mV) | Level shift (mV) | Level term (mV/V) | Budget (mV/V) |
  |---|---|---|---|---|---|---|
  | 40 us, 5.8 pA, phase 3 60 us | tt | 0.547 | 0.323 | 29.1 | 7.39 | 0.54 |
  | | slow | 0.413 | 0.254 | 20.4 | 2.79 | 0.53 |
  | | fast | 0.756 | 0.434 | 39.4 | 11.71 | 0.56 |
  | 40 us, 58 pA, phase 3 60 us | tt | 6.325 | 5.520 | 347.1 | 2.93 | 0.90 |
  | | slow | 2.356 | 2.399 | 290.2 | 0.09 | 0.83 |
  | | fast | 12.377 | 10.512 | 420.3 | 5.82 | 1.00 |
  | 1 ms, 5.8 pA, phase 3 60 us | tt | 0.214 | 0.295 | 32.6 | -2.74 | 1.37 |
  | | slow | 0.215 | 0.239 | 24.6 | -4.98 | 1.23 |
  | | fast | 0.306 | 0.379 | 42.9 | 2.22 | 1.59 |

- **At low levels xfer's channel charge is the level term.** At fast, 40 us and 5.8 pA (vo(t1) near 0.4 V, where the low-Vt PMOS of each switch is turning on) the level term was 11.7 mV per volt, 3.3 with xfer charge-free, 12.3 with trk1 charge-free and 18.9 with trk2 charge-free. xfer draws its channel charge from the island at the level of vo(t1) when it closes. trk2's PMOS leaves part of its charge on C2 when it opens, because the shield follows cds through the buffer, so p2 has almost nothing to a fixed node and about 60% of what lands on p2 stays on C2.

Three changes to the sampling network were simulated against the level term (same copies, not kept):

1. A full-size dummy pair for xfer on p1 (an nfet 0.42/0.15 on xfer's complement and a low-Vt pfet 0.42/0.8 on xfer, source and drain on p1, so it gives back at the same level the charge that xfer takes): 1.46 mV per volt at fast and -0.40 at tt for 40 us and 5.8 pA (settle_pct 0.081% and 0.065%), but about -12 at tt for 58 pA with phase 3 of 50 us (result change 3.88 mV), -7.73 at tt and -5.24 at fast for 1 ms. Taking xfer's part away leaves trk1's and trk2's, which act at high levels with the other sign, so in use the gain error at 58 pA and 40 us grows.
2. The same with half-size low-Vt pfet dummies (0.42/0.4) for trk1 on p1 and trk2 on p2: 9.06 at fast and 40 us, 5.8 pA; 2.75 at tt and 2.01 at fast for 58 pA with phase 3 of 50 us; -6.55 at tt for 1 ms. The share of each switch's charge that stays on its capacitor changes with the level and the corner, so fixed dummies do not track it.
3. C1 turned over, its bottom plate on p1 (r1's capacitance to vss, vdd and the shield moved to p1 in the copy, 1 fF left on r1): 14.06 at fast and 9.46 at tt for 40 us and 5.8 pA, 4.65 at tt and 7.65 at fast for 58 pA. Worse at every case, as on the first cut.

The level term therefore stays over its budget and is listed in signoff/pending. Its cause is the low-Vt PMOS channel charge of xfer, trk1 and trk2 at the two sampling levels; the long PMOS (0.8 um) is kept for its leakage while the samples are held.

## Attempts on frame_settle_short after the lag was measured

The row is 40 us at 5.8 and 58 pA with phase 3 doubled, at most 0.1% of 0.6 V (0.6 mV). At 58 pA the lag residue s tau e^(-T3/tau) is most of the change, so the three attempts shorten tau. Each is a copy of the extracted core's netlist from `signoff sim signoff/lumen.toml frame --corner C --at tint=4e-5 --at iph=5.8e-11` with phase 3 of 60 us, run by hand; tau and the residue come from vo's own rise in the two runs, the lag is s tau, and the level term is the rest of the change per volt of shift.

| Attempt | Corner | settle_pct | tau (us) | Lag s tau (mV) | Residue (mV) | Level term (mV/V) |
|---|---|---|---|---|---|---|
| As drawn (C1 and C2 about 100 fF) | tt | 1.054% | 19.1 | 134 | 5.75 | 2.93 |
| | slow | 0.393% | 16.5 | 96 | 2.50 | 0.09 |
| | fast | 2.063% | 21.3 | 183 | 10.91 | 5.82 |
| 1. C1 and C2 about 75 fF (C1 halves 4.2 um, C2 6.0 um) | tt | 0.702% | 16.7 | 114 | 3.12 | 4.26 |
| | slow | 0.171% | 14.0 | 79 | 1.10 | 0.52 |
| | fast | 1.380% | 18.4 | 154 | 5.87 | 7.45 |
| 2. C1 and C2 about 50 fF (C1 halves 3.4 um, C2 4.85 um) | tt | 0.609% | 14.9 | 98 | 1.75 | 6.85 |
| | slow | 0.106% | 12.6 | 68 | 0.57 | 1.37 |
| | fast | 1.084% | 15.5 | 125 | 2.60 | 10.81 |
| 3. Attempt 2 with the xfer dummy pair | tt | 1.489% | 16.2 | 107 | 2.65 | -31.8 |
| | slow | 0.743% | 14.0 | 76 | 1.05 | -17.8 |
| | fast | 2.497% | 16.7 | 135 | 3.70 | -42.6 |

With tau = 8.8 us + 0.061 us per fF of C1 + C2 at fast, a residue of 0.4 mV at s = 8.6 mV/us and phase 3 of 60 us needs tau under 11.3 us, that is C1 + C2 under about 40 fF, where the stack gain and the kT/C noise are lost. Phase 3 cannot grow at fast, where the doubled 58 pA run already reaches 1.44 V at t2 against the amplifier's 80 dB top of 1.56 V. Smaller capacitors also raise the sampling level term, because the same switch charge lands on less capacitance. None of the three was kept; the row is listed in signoff/pending with these figures.

## Range and the test step

- **The test step fell in the middle of phase 4.** With vtest stepped 20 us before t2 in a 40 us phase 4 the loop had not settled, and the unit ratio read 0.990 at fast against about 1.006 settled, so test_step read 4.59% at fast (run F). The step now falls 4 us after t1, two clocks after ref1 closes again, which leaves 36 us. test_step then reads 2.97% at fast, 2.60% at tt and 2.70% at slow (`signoff sim signoff/lumen.toml testmode --corner C --samples 0`, unit ratio 1.0052, 1.0047 and 1.0039).
- **Range judged by x against 80 dB between t1 and t2.** x rises by about 2 mV when trk1 opens (the ramp lag shrinks as C1 leaves vo) and keeps rising with a tail of about 9 us through a 40 us phase 4, 0.1 to 0.2 mV against some 10 uV that 80 dB allows for the 58 pA ramp (`signoff sim signoff/lumen.toml frame --corner tt --at tint=4e-5 --at iph=5.8e-11`, x saved). The check reads only the last quarter of the integration.
- **Range judged at exactly 80 dB.** The 1 ms, 5.8 pA frame at tt sees 82 dB over its last quarter (x falls 11 uV while vo rises 0.14 V), against 88 dB in the amplifier bench, so an 80 dB limit would leave 2 dB. The check trips at 70 dB; the amplifier loses 20 dB within about 60 mV above its 80 dB top (amplifier bench sweep at tt), so the trip point stays within about 30 mV of that top.
- **The 40 us, 5.8 pA frame read as out of range.** In a short frame at low current x still falls by about 0.1 mV over the last quarter as the loop settles from the charge that ref1 and trk1 leave on vo at t1, and the check read 40.8 dB at tt and printed settle_pct = 100 (`signoff sim signoff/lumen.toml frame --corner tt --at tint=4e-5 --at iph=5.8e-12`). That charge does not depend on the light, so the bench now takes off the dark leading frame's fall of x over the same window, which has the same phase 4. The frame then reads in range at tt and fast, and the doubled 75 pA frame at tt still trips (50.0 dB once it is also judged against the normal run, below).
- **A 40 us frame over the top hid behind the loop's recovery.** At ff, 1.7 V and 70 C the doubled 58 pA run reaches 1.418 V at t2 against that crossing's 80 dB top of 1.36 V, yet x rose over the last quarter in both runs and the check read 120 dB, because the recovery from C1 leaving vo raises x faster than the lost gain lowers it (`signoff sim crossings/lumen_crossings.toml frame --corner ff_1v7_70c --at tint=4e-5 --at iph=5.8e-11`, settle_pct 0.66%). The recovery is the same in both runs, so the doubled run is now also judged against the normal run over the same window. It reads 59.6 dB there and the frame prints 100, while the 58 pA frames at tt and fast (doubled runs at 1.313 and 1.430 V) still read in range.
- **A frame over the top that the result change does not show.** At tt, 40 us and 75 pA the doubled run reaches 1.55 V at t2 against the 80 dB top of 1.50 V, yet its result moves by 3.6 mV, less than the 6.3 mV of the in-range 58 pA frame. The settle figure alone cannot judge range, and the x check does.
- **amp_gain at ff 1.9 V 0 C was tested above its own top.** The bench tested vg + 1.2 V (1.635 V), above that crossing's 80 dB top of 1.61 V, and read 76.8 dB. The test point now follows the frame arithmetic at each corner, with the feedback unit read at that corner.
- **The 1 ms frame at 0.58 pA sat on the range check's floor.** In the fresh-clone CI run of this tree x fell by 5.0 uV over the last quarter of the 1 ms frame at 0.58 pA at tt while vo rose 14.7 mV at 0.49 V, far below the top (range_gain_db 69.4), and the frame passed only because the check allows 5 uV whatever vo does. The floor is now 20 uV. The frames driven over the top lose 105 uV (ff 1.7 V 70 C, 58 pA) and 126 uV (tt, 75 pA) over the same window, so they still trip.


## Start-up from a real power-up

- **The start-up was set by vbp2, not by vbp1.** A supply ramp carries vbp1 and vbp2 up with vdd, and each filter resistor then passes back down only its saturated current. Copies of the amplifier bench with vbp1's connections split by 0 V sources showed that M8 carried all of vbp1's charge (0.30 pC), at 36 to 49 pA rather than 7 pA, because M7 runs at 2.4 nA and the narrow M8 at about a fiftieth of it. The filter's MOS capacitors are depleted near vdd, so vbp1 holds an effective 0.38 pF over its swing, not 1.7 pF. vbp1 reached its level in 6.6 ms at slow and 8.2 ms at fs 1.8 V 27 C. The 15 to 19 ms came from vbp2, where the diode M38 stops about 230 mV above lg and M34's saturated 10 to 13 pA carried the rest. From a 1 ms ramp and from a bench current 1 ms late, the start-up read 15.2 and 16.4 ms at slow and up to 19.3 ms at fs (1.7 V, 0 C and 1.8 V, 27 C).
- **A stronger diode cannot fix it.** M38's conductance at zero bias is already 6% of M34's at ff 70 C, and any diode's hand-over point trades against that conductance, and a diode on vbp1 alone gains nothing while vbp2 sets the time. This was worked from the measured conductances, not simulated. The bias now makes a power-on pulse: a 100 fF MIM capacitor lifts the node start with vdd and closes two low-Vt switches across M8 and M34 (M40, M41) until M42 (0.5/20 from e) drains start 4 to 5 ms later, while the bias settles in about 0.3 ms. M39, a low-Vt diode 2/0.5 from vbp1 to ibias, slews vbp1 where no pulse comes. The amplifier bench now times three power-up cases from time zero, and the start-up is 1.25 to 1.33 ms over the CI corners and all eight crossings.
- **An 8/0.5 slew diode stopped the 1 ms ramp at fast 1.7 V.** With M39 at 8/0.5 and M40 together, ngspice stopped with "timestep too small" at 4.9 ns, while the ideal 10 nA bench current pulled ibias to -0.3 V with vdd near zero. Any smaller M39, or either device alone, ran clean, and 2/0.5 runs clean at every corner run. The bench reads such a case as 1000 ms rather than as started.
- **The first start criterion took the first crossing of 90%.** A current that crosses 90% and falls back read as started (a 12 nA bump at 60 us read 0.06 ms on the former bias). The bench now takes the last time the current lies outside 10% of its level at 39 to 40 ms, and a run that ends early or settles more than 2% off the operating point's current reads 1000 ms.
- **A comparison assigned with let wrote a file.** In ngspice `let x = a > b` redirects the output to a file named b, so the first maximum over the three cases silently took the last case. The bench compares inside if.

## Start check, clear leakage and noise

- **The frames' start check passed a bias that had only partly started.** It read vdd - vbp1 between 0.8 and 1.4 V and vo between 0.15 and 0.75 V, and at fast vo at 0.15 V means the amplifier runs near a hundred-and-sixtieth of its current. vbp2 was not read. The check now holds vbp1 within 4.3 mV of ibias and vbp2 within 4.3 mV of lg, the levels that they follow through their filter resistors in the same run. 4.3 mV is kT/q ln 1.2 at 0 C. A frame deck with vbp2 forced 0.3 V high now stops with operating_point_wrong while vo sits at 0.222 V, inside the old window (tests/start_check_test.tcl).
- **The switch bench read the clr pair's leakage in a state that no read reaches.** It printed the magnitude of the DC current with cds at 0.03 V and the pair's midpoint settled at 0.068 V, 68.9 fA at fast, while in a read the midpoint floats down from vref and still sits near 0.24 V after 15 us, and at small steps the pair drains cds rather than feeding it. The bench now opens clr with cds at vref, steps cds to its read level and averages the pair's signed current over 15 us. At fast it reads -71.9 fA with cds at 0.76 V, which moves cds by -25.1 uV over the read, and a copy of the frame at fast with a probe in series with the pair read 73.1 fA and -24 uV. The former figure on C1 and C2 in series would also have moved cds by about 24 uV, not 21 mV. Building the read from the real sampling switches picked up their leakage at levels of the bench's choosing (-0.09 and -0.88 mV), and a read inside the bench's first transient moved the injection figures through the time step, so the bench drives the pair alone, in a transient of its own. Its deepest level is 0.07 V, where the 1 ms, 5.8 pA frame at fast leaves cds, because 0.03 V read +206 fA against that frame's read change of -0.017 mV.
- **The noise bench left the junction leakage on x silent.** ngspice's BSIM4 gives the drain and source junctions no shot noise, so the only current noise on x was the bench photodiode's. The bench now adds noise-only sources on x, pd1 and p1 of 2 q times the sum of the magnitudes of the junction and GIDL currents of every device on that node, read in the same run. At fast that is 752 fA on x and 274 fA on pd1 against 6.6 and 11.0 fA net, and the noise at fast rises from 1.78 to 2.33 mV, over the 2 mV stretch. The reset PMOS adds 44.3 fA of gate-induced source leakage at fast.
- **The clr sample was counted twice.** V8 of the design review gave the clr sample a weight of about 1.9, for charge left on cds alone. clr opens while trk2 is still closed, so p2 takes the opposite charge back, and an ideal stack in a transient returns an offset on cds at clr opening with a weight of 1.000. The end sample v(p2, cds) already held it, and the separate clr term (0.21 mV at fast) counted it again. The end sample is now cds less gamma p2, with gamma read from the stack with the buffer on (0.971, 0.975 and 0.967 at tt, slow and fast), and the C1 sample is v(p1, r1).
- **The buffer's hold lost its kT/C.** The bench-only noiseless path on the current source's gate removed the hold's own switch noise. A noisy path of 1e9, 1e8 and 1e7 Ohm read 0.207, 0.194 and 0.168 mV and never settled, so the gate's sample is now taken with its own switch closed and multiplied by the gain from that gate to out in the read (1.69 to 1.95). The buffer term at fast is 0.27 mV against 0.15 mV.
- **A failed look-up gave the noise source an empty size without an error.** A Tcl look-up that failed left ngspice an empty value, and `set gmin = ...` in a control section set the simulator's own gmin. The deck reads gmin from its option, and the post fails the run when a source's size disagrees with its own sums or with the photodiode's spectrum.
- **The junctions on x cannot shrink enough for the stretch.** The stretch needs x and pd1 under about 414 fA gross at fast, while their five and two n+ diffusions alone carry 521 fA. On copies of the extracted netlist the noise at fast read 2.24 mV with the select drains on x shared in pairs, 2.14 mV with the balancing PMOS on x shared too and 2.04 mV with pd1's pairs shared (`signoff sim signoff/lumen.toml noise --corner fast`, netlists edited). Each is a change to the drawn core that was not made, and none reaches 2 mV. The stretch stays in signoff/pending.

## Drawing the bias and the buffer

- **Two channel tracks of the bias clashed.** A stub rising from the NMOS row to a track above one that a PMOS stub drops to met it on metal2 (vbp1 against gl, vbp2 against lg), and the script, which checks every metal2 piece, stopped. The rows' lines now take the lower tracks (e, vbp2, vbp1, lg, gl, gr, ibias, vbn2, then m1 with start).
- **A bias dummy copied the wrong device.** The dummy closing the M21 and M22 row copied M33 (8/1) instead of M21 (8/2). LVS passed, because shorted dummies are dropped. Each dummy now copies the device before it.
- **M5 drawn as 2 um units trims the amplifier's current.** Eight units of M6's width keep the 8:1 split of M5 and M6, but m1 falls by 32 mV at slow and the amplifier's current by 0.2 to 0.7% against one 16 um device (10.091 against 10.162 nA at slow, a copy of the extracted run with one 16 um M5). The units were kept.
- **The follower's own n-well was not painted.** A loop variable overwrote the drawing procedure's x, and Magic reported 12 errors of well spacing, width and tap enclosure. Two stubs of one net 0.35 um apart also put their via2 cuts too close. Both were fixed in the buffer's script.
- **The drawn buffer loads cds with 1.1 fF more than its schematic.** Its input capacitance is 1.59, 1.63 and 1.61 fF at tt, slow and fast against 0.49 to 0.51 fF. The kit's models give the gate no fringe capacitance (cf = 0), and Magic extracts 79 aF per um of width between the follower's gate edge and its drain, 0.65 fF for the 8 um follower. Another 0.40 fF lies from cds to the substrate. A first cut with cds on a 3 um metal2 wire read 2.03 fF. Bringing cds in from the bottom edge onto the gate contact with no wire, and extending the follower's well 1.3 um below it, gave 1.59 fF. Less contact coverage on the drain did not change the fringe (0.633 to 0.626 fF). bg ran beside the nets that follow cds and cost follower gain (0.9910). On the top track with vbp1 under it, bg gives 0.9922 against 0.9936 in the schematic.
- **The test step misses at fast with the drawn buffer.** With the drawn buffer in the channel's decks the stack gain at fast falls from 0.970 to 0.946, and the test step reads 5.41% against 5%. One attempt was simulated on a copy of the tree: C1 and C2 larger by 39% (halves of C1 5.72 um, C2 8.13 um). It gave 4.02% at fast and 3.55% at tt, and the noise at fast fell to 2.24 mV. But the 1 ms frame's settling rose to 0.173% at fast and 0.123% at tt against 0.1%, because phase 3's lag grows with C1 + C2 (lag_change_mv 1.10 and 0.80 against 0.38 and 0.29). The attempt was not kept. A second attempt kept the follower's 25.6 um2 of gate at 4/6.4 um, which halves its gate-edge fringe. Its input capacitance fell to 1.33, 1.37 and 1.28 fF at tt, slow and fast, but its source-gate voltage rose by 97 mV at tt, the current source's headroom at slow fell to 0.165 V and the follower's smallest gain at slow to 0.935 (`signoff run signoff/lumen_buf.toml` on a copy of the tree). A third attempt extended the follower's well to 3 um below its gate contact and made C1 and C2 larger by 15% (halves of C1 5.20 um, C2 7.40 um). With the drawn buffer in the channel's decks the test step read 4.56% at fast and 4.05% at tt, and the 1 ms frame settled to 0.096% at fast and 0.067% at tt, which leaves 0.44% and 0.004% of margin before the top's wiring adds to cds. The slow corner was not run, and the buffer bench's first operating point on that extracted buffer fell back on a transient at tt and stopped at the new check. Neither attempt was kept. The channel's decks take the buffer's schematic with its wire estimates, and the drawn buffer is listed in signoff/pending.
- **The buffer bench's first operating point fell back on a transient at slow.** With rd low, the shield, its hold and the two NAND stacks float. Gmin and source stepping failed, ngspice fell back on a transient and left the bias unstarted, and buf_settle_us read 20.6 us against 4.2 us converged (run I). The extracted buffer failed the same way at tt. Bench-only paths of 1e12 now give those nodes a level. The bench stops with operating_point_wrong when vbp1 lies more than 4.3 mV off ibias after the first operating point, and a copy without the paths stops there (230.8 mV).
- **The start check's forced deck stopped on a time step too small.** With the bias's wire estimate gone from its schematic, the frame deck with vbp2 forced 0.3 V high stopped at 1 us, where the controls first move, with its amplifier starved, and the test counted the stop as a crash. The check reads time zero, so the test now cuts the deck at 0.8 us.
