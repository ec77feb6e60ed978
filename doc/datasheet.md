# dibble-lumen photodiode readout channel

dibble-lumen reads four 20 um x 20 um photodiodes through one capacitive transimpedance amplifier (CTIA) on SKY130 1.8 V devices, for a reader of lateral flow immunoassay strips. The amplifier integrates the selected photodiode's charge on a 10 fF MIM capacitor (Cfb) and then drives two sampling capacitors, C1 just after reset and C2 at the end of integration. The two samples are stacked in series, so the output is the reference minus the integrated signal, and the reset noise of Cfb, the reset switch's charge injection and the amplifier's offset cancel within the frame (same-frame correlated double sampling). A switched source follower reads the result into 1 pF. The channel draws 31 nA and averages 72 nW over a 1 ms frame, from 1.7 to 1.9 V over 0 to 70 C.

```
 pd1..pd4 --[lumen_sel]x4--+-- x --+--[Cfb]--+
                           |       +--[Srst]-+
 vtest/vref --[lumen_sel]--[Ct]    +--[lumen_amp]--+-- vo
                                                   |
                 +----------[trk1]-----------------+--------[trk2]--------+
                 p1 --[C1]-- r1 --[ref1]-- vref                 p2 --[C2]-- cds --[lumen_buf]-- out (1 pF)
                 +----------------[xfer]----------------------+          |
                                                                      [clr, NMOS pair]-- vref
 ibias --[lumen_bias]-- vbp1 vbp2 vbn2                  shield under C2, on the buffer's source
```

The amplifier is a cascoded common-source stage with its NMOS input in weak inversion at 10 nA and a cascoded PMOS load in strong inversion. Each capacitor is sampled by the switch on its fixed plate (ref1 for C1, clr for C2), so the level at which vo is sampled does not enter the result. The unselected photodiodes are parked at vref. The core (amplifier, reset switch, selects, test drive, sampling switches and capacitors) is drawn in Magic and occupies 8493 um2 (run F). The bias and the buffer are drawn as blocks of their own, each DRC clean in Magic and KLayout and matched in LVS (`signoff run signoff/lumen_bias.toml` and `signoff/lumen_buf.toml`, 2026-12-24). The channel's figures (run J) hold the drawn core and bias, extracted, with the buffer as a schematic with estimated wire loads, because the drawn buffer loads cds with 1.1 fF more and the test step then misses at fast (What was not verified). The three blocks are not yet assembled into one macro.

| Block | Size | Ports on its edge |
|---|---|---|
| lumen_core | 8493 um2 | as the core's layout shows |
| lumen_bias | 96.1 um x 37.6 um, 3609 um2 | ibias on the left (metal3), vbn2, vbp1 and vbp2 on the right (metal3), vdd and vss rails along the top and bottom (metal1) |
| lumen_buf | 53.5 um x 26.9 um, 1440 um2 | cds on the bottom onto the follower's gate (metal2), shield on the left, out, rd, xfer, vbp1 and clr on the right (metal3), vdd and vss rails along the top and bottom |

The drawn bias starts in 1.30, 1.33 and 1.26 ms at tt, slow and fast (its own row, bias_start_drawn), and carries 22.5 fF of wiring on vbp1 and 24.9 fF on vbp2 against about 1 pF of filter capacitance. The drawn buffer keeps 0.47, 0.25 and 0.73 V of current-source headroom at tt, slow and fast (buffer_headroom_drawn), and its follower gain is 0.992, 0.984 and 0.992.

![Layout of the drawn core](lumen_core.png)

## Sources of the figures

Every figure names its run and says whether it comes from the extracted layout, the schematic or the model.

| Run | Command | Netlist |
|---|---|---|
| J | the fresh-clone CI run of 2026-12-24 (`.ci/run` with an empty HOME, 25 min 30 s on eight cores; run K, after a change to the noise bench's bookkeeping alone, read every figure again in 26 min 23 s, and run L on the tree of this datasheet, after a change to this datasheet's power-up text alone, in 30 min 5 s), with the bias drawn and extracted in every deck, the buffer drawn in its own configuration and the buffer bench's floating nodes given a level | drawn core and bias extracted (capacitance only), buffer as a schematic; the model in Icarus; the sequencer through the OpenROAD flow |
| I | the fresh-clone CI run of 2026-12-24 after the start-up, start-check and noise work (`.ci/run` with an empty HOME, 20 min 3 s on eight cores), with the bias's start-up devices, the start-up from three power-up cases, the start check on vbp1 and vbp2, the clear pair read in a read and the noise with the junctions' shot noise | drawn core extracted (capacitance only), bias and buffer as schematics; the model in Icarus; the sequencer through the OpenROAD flow |
| H | the earlier fresh-clone CI run of 2026-12-24 (`.ci/run` with an empty HOME, 18 min 33 s on eight cores), with the range judged by x in the frame bench, the test step 4 us after t1, the amplifier's gain at the highest frame vo and the lag printed apart; the circuit is that of run F | drawn core extracted (capacitance only), bias and buffer as schematics; the model in Icarus; the sequencer through the OpenROAD flow |
| F | the fresh-clone CI run of 2026-12-23 on the same circuit (`.ci/run`, 21 min 45 s on eight cores), with the NMOS clear pair, the test drive beside Ct, the 1.96 um feedback unit and every bench starting from the sequencer's reset levels | drawn core extracted (capacitance only), bias and buffer as schematics; the model in Icarus; the sequencer through the OpenROAD flow |
| E | the earlier fresh-clone CI run of 2026-12-23 (`.ci/run`), which runs `signoff run` on signoff/lumen.toml and signoff/core.toml, with the model, logic and flow benches | drawn core extracted (capacitance only), bias and buffer as schematics; the model in Icarus; the sequencer through the OpenROAD flow |
| S | `signoff sim signoff/lumen.toml BENCH --schematic`, 2026-12-23, before the sequencer's reset levels and phase 1 changed | every block as a schematic with estimated wire loads |
| P | `make plots`, `make frame` and `make records`, 2026-12-23, on the tree of run E | as E |
| C | `signoff sim signoff/lumen.toml BENCH --corner C` for the model, dark, noise and switch benches, 2026-12-23, after the leakage fit, the follower bench's hold sequence and the dark bench's leading frames | as E |

The corners are tt (1.8 V, 27 C), slow (ss, 1.7 V, 0 C, resistors and capacitors high) and fast (ff, 1.9 V, 70 C, low). Noise figures are estimates from .noise in each phase's static state, because ngspice has no periodic noise analysis. The crossings of these ranges (ff at 1.7 V, ss with low passives, sf, fs and others) are in crossings.md.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, one supply for the channel |
| pd1 .. pd4 | analog in | photodiode cathodes, anodes on vss |
| ibias | analog in | 10 nA sunk from the bias mirror's diode |
| vref | analog in | 0.8 V reference for the result, C1's fixed plate (through ref1), the park level and Ct's far plate |
| vtest | analog in | test-mode drive of Ct, held at vref outside test mode |
| out | analog out | buffered result, for 1 pF, valid while rd is high |
| rst, sel1 .. sel4, ref1, trk1, trk2, clr, xfer, rd, test | logic in | controls from lumen_seq, 1.8 V, active high |

## Transfer function

For a frame with photocurrent iph on the selected photodiode and integration time tint = t2 - t1, the result held on the stack and read at out is

    out = vref + Vsg - Gs Gf (iph + idark) (tint + tlag) / Cfb

where Vsg is the follower's offset (0.49 V at tt), Gs the stack gain (0.968 to 0.975), Gf the follower gain (0.993 to 0.995), idark the leakage on x and tlag = C1 / (beta gm), about 5 to 7 us, the extra integration that the ramp lag of the loop gives. The output falls from about 1.29 V in the dark at tt by 0.579 V for 5.8 pA over 1 ms (run F).

The conversion gain follows the absolute value of the MIM unit, which the kit gives as 8.2 fF at the low capacitor corner and 12.1 fF at the high one. Cfb and Ct are one MIM unit of 1.96 um on a side, painted by the layout script below the generator's 2 um minimum (the kit's rule capm.1 allows 1.0 um), and sized so that the unit, the 0.85 fF of drawn coupling from x to vo, the stack and the follower together give the ideal conversion gain at tt.

| Figure (1 ms, 5.8 pA, run F, extracted) | slow | tt | fast |
|---|---|---|---|
| Dark output level out (V) | 1.413 | 1.288 | 1.129 |
| Output step (V) | 0.484 | 0.579 | 0.726 |
| Conversion gain at out (uV per electron) | 13.4 | 16.0 | 20.1 |
| Effective Cfb from the vo step (fF) | 11.6 | 9.7 | 7.7 |
| Error against iph tint / 10 fF (%) | 16.5 | 0.14 | 25.2 |

A system must calibrate the conversion gain, because the MIM unit's absolute value sets it. The test mode measures the ratio Ct / Cfb through the whole signal path (below), which checks the stack and follower gains and the capacitor ratio but not the absolute unit.

![One frame at typical](frame_tt.png)

## Sequencer

lumen_seq (SystemVerilog) runs frames back to back from a 1 MHz clock and drives every control from a flip-flop, so the switches never see a decode glitch. Registers are loaded at the start of each frame.

| Register | Bits | Range | Meaning |
|---|---|---|---|
| tint | 11 (10 through d_cosim) | 0 to 2047 clocks | integration time t2 - t1 before the trim |
| tint_trim | 4 (3 through d_cosim) | 0 to 15 clocks | clocks by which the integration ends early |
| t3 | 7 | 1 to 127 clocks | phase 3 length |
| t5 | 5 | 12 to 31 clocks | phase 5 length, raised to 12 when set lower |
| pd_mask | 4 | any | photodiodes converted in turn, one frame each |
| test | 1 | | test mode, no photodiode selected |

The integration is tint - tint_trim clocks, and at least 11 clocks, so that rd rises 8 clocks before t2 and clear of the start sample's three edges. An empty mask selects no photodiode and converts the dark level.

| Phase | Length | What happens |
|---|---|---|
| 1 | 10 us | the read ends (rd and xfer fall) and rst rises, clr and trk2 rise a clock later and reset C2, the selection changes at the third and fourth clocks and test at the fifth, and rd and xfer rise again at the eighth clock for the buffer's reference sample |
| 2 | 20 us | trk1 rises, so that C1 follows vo at its reset level, and the buffer's reference sample ends at the sixth clock (rd and xfer fall), its level held for the shield |
| 3 | t3 | rst falls and C1 tracks vo |
| 4 | tint - tint_trim | ref1 falls at t1 (the start sample), trk1 falls a clock later and ref1 rises again, C2 tracks vo, rd rises 8 us before t2 |
| 5 | t5 | clr falls at t2 (the end sample), trk2 falls a clock later, xfer rises at the fourth clock and out holds the result until the end of the frame |

A frame lasts 30 + t3 + tint - tint_trim + t5 clocks. The benches use t3 = 60 and t5 = 15, which gives a frame of 1105 us at 1 ms integration.

### Verification and hardening of the sequencer

The sequencer is checked by a self-checking testbench around the channel model in Icarus (bench/lumen_seq_tb.sv). It runs 40 frames that take every register to both ends of its range (tint 0 to 2047, trim 0 and 15, t3 0 to 127, t5 0 to 31, all sixteen masks, test mode entered and left), and on every clock it checks the phase order and lengths, that the selection is one-hot and changes only while rst is high, that test mode selects no photodiode, that different controls never move on the same clock except clr with trk2 and rd with xfer, that rd rises at least 5 clocks before clr falls, the sample order and that xfer rises only after both samples. Each frame's out is checked against the model's closed-form result within 50 uV. In run E it made 100360 checks over 40 frames with no failure. A reset test (bench/lumen_seq_reset_tb.sv) asserts the asynchronous reset at time zero and in every phase and fails on any output that is x or z, or on a reset level other than those in the table below, and in run E it made 1171 checks with no unknown output.

| Output | rst | sel | ref1 | trk1 | trk2 | clr | xfer | rd | test |
|---|---|---|---|---|---|---|---|---|---|
| Level in reset | 1 | 0000 | 1 | 0 | 1 | 1 | 0 | 0 | 0 |

These are the levels of phase 1 after the read. vo is held at vg, C2 is cleared and the buffer is off, so that its current source follows the bias line and the first frame after reset starts as every later one does, once the bias's start pulse has ended (Power-up).

The sequencer is hardened on sky130_fd_sc_hd by the kit's stock OpenROAD flow (flow/run.tcl) at its 1 MHz clock. It takes 585 cells after synthesis (70 flip-flops) and 5371 um2 of cells at 50% utilisation in a 111 um square. Timing is checked with a 5% derate at the slow Liberty corners (ss, 1.60 V, -40 C and 100 C) and the fast ones (ff, 1.95 V, -40 C and 100 C), which bound 1.7 to 1.9 V over 0 to 70 C, because the cells do not agree on which temperature is slower. The wire parasitics are the kit's nominal extraction rules scaled by 1.1 and 0.9. The flow's own layout-versus-netlist step fails as installed and was not run, so the routed netlist is not matched against its layout.

| Figure (run E) | Value | Limit |
|---|---|---|
| Routing violations (detailed route, antenna check, KLayout DRC of the GDS) | 0 | 0 |
| Setup slack, slow | 97.238 ns | at least 0 |
| Hold slack, slow | 0.633 ns | at least 0 |
| Setup slack, fast | 99.040 ns | at least 0 |
| Hold slack, fast | 0.230 ns | at least 0 |

![The routed sequencer](lumen_seq.png)

## Normal operation

### Integration time

Choose tint so that the brightest line of the strip stays within the 0.6 V full scale at out at the lowest capacitor corner:

    iph tint <= 0.6 V x 8.8 fF / (Gs Gf) = 5.6 fC

A second bound applies to vo, because light keeps integrating from the moment the reset switch opens. vo at the start sample sits iph t3 / Cfb above vg, and vo at the end sample must stay under the top of the amplifier's range, the highest vo at which it keeps 80 dB of gain (Limits of use). At the source's photocurrent range of 5.8 to 58 pA (Design specification parameters, Table 4.1 of the thesis on circuits and systems for lateral flow immunoassay biosensors) the full scale allows tint up to about 0.96 ms at 5.8 pA and 96 us at 58 pA, and at 58 pA the vo bound at fast (vo 0.72 V 2 us after t1 and rising 7.7 mV/us, against a top of 1.56 V) allows about 110 us with t3 = 60 (`signoff sim signoff/lumen.toml frame --corner fast --at tint=4e-5 --at iph=5.8e-11`). Beyond these, cds runs under 0.05 V or vo into the top of the range, where the gain collapses.

### Phase 3

Phase 3 must let the loop settle the reset step and the start of the ramp before the start sample. The lag of the start of the ramp decays with a time constant of 19, 16.5 and 21 us at tt, slow and fast, measured from the doubling of phase 3 at 58 pA (doc/failures.md). That is longer than the 11 to 15 us that the loop bench's beta gm (16 to 21 nS) gives with 215 fF on vo, and the frame bench now prints the lag part of the settling apart (lag_change_mv). With t3 = 60 clocks the lag left at t1 moves the result by 0.32, 0.25 and 0.43 mV at 5.8 pA and 40 us, and by 5.5, 2.4 and 10.5 mV at 58 pA, at tt, slow and fast. At 58 pA and 40 us phase 3 therefore cannot settle to 0.1% of full scale at 10 nA (signoff/pending). The doubled run there stays within the amplifier's range at every corner (1.213, 1.313 and 1.430 V at t2 at slow, tt and fast, x rising over the last quarter in both runs, `signoff sim signoff/lumen.toml frame --corner C --at tint=4e-5 --at iph=5.8e-11`), and its result moves by 0.39%, 1.05% and 2.06%. Smaller C1 and C2 (75 and 50 fF) and taking C2 off vo through phase 3 were simulated and did not settle it at fast (doc/failures.md).

The rest of the change is the sampling level term, which is 7.4, 2.8 and 11.7 mV per volt of sampling level at tt, slow and fast for 5.8 pA at 40 us, against a budget of about 0.54 mV per volt. It comes from the channel charge of the low-Vt PMOS in xfer, which closes at the level of vo(t1), and in trk2, which opens at vo(t2). In use it is a gain error that grows as vo(t1) rises with iph t3, so a system that calibrates its gain with the test mode should do so at the integration time and phase 3 it uses.

### Trim

tint_trim shortens the integration by whole clocks, to take out the extra integration tlag (about 5 us, half a percent at 1 ms and 12% at 40 us) or a system's own gain error. One clock is 0.1% of a 1 ms frame.

### Power-up

The bias starts by itself once vdd and the reference current are present. vbp1 and vbp2 are filtered by pseudo-resistors of some gigaohms, and a supply ramp carries both lines up with vdd. A 100 fF MIM capacitor lifts the bias's node start with vdd, which closes two low-Vt switches across the two filter resistors until a 0.5/20 NMOS fed from the bias current drains start 4 to 5 ms after the bias current flows. The bias settles in about 0.3 ms within that pulse. A low-Vt diode from vbp1 to ibias, like the one from vbp2 to lg, slews vbp1 where no pulse comes. All three devices are off in steady state.

| Start-up to within 10% of the amplifier's current, from vdd starting to rise (run J, amplifier bench, bias extracted) | slow | tt | fast |
|---|---|---|---|
| 10 us supply ramp, reference current present | 0.27 ms | 0.25 ms | 0.23 ms |
| 1 ms supply ramp, reference current present | 0.78 ms | 0.68 ms | 0.61 ms |
| 10 us supply ramp, reference current 1 ms late | 1.33 ms | 1.30 ms | 1.26 ms |

The crossings, on the bias's schematic, read 1.26 to 1.33 ms in the worst case (crossings.md). A slower ramp lifts start less. On copies of the amplifier bench at slow, a 5 ms ramp started in 3.7 ms and a 20 ms ramp in 14.8 ms, against 15.7 and 24.1 ms without the pulse. Frames that run inside the start pulse fail the 1 ms settling row at slow, so every frame is discarded until the pulse has ended, 4 to 5 ms after the bias current flows.

## Photodiode select

Each photodiode reaches x through an NMOS pass gate (lumen_sel), and an unselected photodiode is parked at vref by a second NMOS. The specification names a transmission gate. The select is an NMOS pass instead, because x sits at vg (0.35 to 0.47 V) and pd stays under 0.9 V, so the PMOS half of a transmission gate would never conduct and would only add leakage: with its gate at vdd it gave 46 fA of GIDL and 66 fA from its p+ drain into x at fast (the first cut's cell, failures.md). The NMOS's n+ drains take current out of x and pd, so the cell carries a p+ drain facing each of them, gates at vref, which never conducts and returns the same junction current.

| Select leakage into x, x at 0.35 V (run C, `signoff sim signoff/lumen.toml switch`) | tt | fast |
|---|---|---|
| Cell as drawn, with its balance devices | 0.09 fA | 5.4 fA |
| Pass and park gates alone, without the balance | 0.65 fA | 71.1 fA out of x |

The balance holds in simulation at every corner because the kit's junction models are saturation currents with no corner. In silicon the n+ generation current and the p+ drains' current need not match, so up to about 70 fA a cell of either sign is to be expected at 70 C, about 40 mV over 1 ms on x for the four selects and the test drive (worked estimate). That still meets the dark-signal row. The first cut's transmission gate read 42 fA a cell at fast, which also meets it.

## Test mode

With test set, no photodiode is selected and the far plate of Ct moves from vref to vtest. A tester runs a 40 us integration, holds vtest at vref and steps it down by 0.3 V 4 us after the start sample (t1), which is two clocks after ref1 closes again. The step then misses the start sample's edges, and the loop has 36 us to settle before t2. The output step is 0.3 V x Ct / Cfb x Gs Gf, which is one unit ratio less the stack and follower gains. The step's error against the unit ratio is the gain figure that a production tester reads, and its spread over repeated frames is the channel's noise without light.

| Figure (`signoff sim signoff/lumen.toml testmode --corner C --samples 0`, extracted) | slow | tt | fast |
|---|---|---|---|
| Test step at out for 0.3 V (V) | 0.2919 | 0.2922 | 0.2911 |
| Error against the unit ratio (%) | 2.70 | 2.60 | 2.97 |
| Ct / Cfb at vo | 1.0039 | 1.0047 | 1.0052 |
| Stack gain | 0.976 | 0.975 | 0.970 |
| Follower gain | 0.993 | 0.995 | 0.995 |

Over 30 mismatch samples at tt the error ranges from 2.03% to 3.35% (`signoff sim signoff/lumen.toml testmode --corner tt`). A step in the middle of phase 4 left the loop 20 us, and Ct / Cfb then read 0.990 at fast against 1.005 settled, which cost 1.6% of the error. What remains is the stack and follower gains.

The test drive's cell stands beside Ct, and no photodiode line runs beside the drive, so the extracted core has no coupling from any photodiode to the drive. A test step with one dark photodiode selected reads within 0.05%, 0.11% and 0.30% of the step with none selected at slow, tt and fast (`signoff sim signoff/lumen.toml testmode_select --corner C`, test_step_selected). The tester then steps vtest at the same 4 us after t1 but runs an 80 us integration, because a selected photodiode's 82 fF slows the loop to about 9.4 us at fast.

With no photodiode on x the amplifier's noise gain is about 5 instead of 13, so test mode reads the amplifier's noise low. A production tester that holds one dark photodiode selected in test mode reads the noise of a normal frame.

| Output noise after CDS, 1 ms, test mode (run J, noise bench) | fast |
|---|---|
| No photodiode selected, as the sequencer runs test mode | 1.64 mV rms |
| Dark pd1 selected | 2.33 mV rms |
| Normal frame, dark pd1 selected | 2.33 mV rms |

![Test-mode frame at tt](testmode_tt.png)

## Electrical characteristics

Over tt, slow and fast, with the core and the bias extracted unless named otherwise. Run J holds the drawn bias, run I the bias with its start-up devices as a schematic and the reworked noise and switch benches. Rows marked J or I changed in that run; every other row read the same in runs I and J to the digits given and keeps the run that first gave it (runs H and F hold the circuit before the start-up devices). Rows marked E are of the earlier run and blocks that did not change. A blank minimum or maximum means the row is specified at one corner.

| Parameter | Conditions | Min | Typ (tt) | Max | Limit | Source |
|---|---|---|---|---|---|---|
| Supply current, buffer off | tt, 27 C | | 31.0 nA | | at most 40 nA | J, extracted |
| Average power over a frame with its read | tt, 1 ms | | 71.6 nW | | at most 75 nW | J, extracted |
| Output noise after CDS, dark | 1 ms | 1.10 mV | 1.32 mV | 2.33 mV | at most 3 mV rms (stretch 2 mV, missed at fast) | J, extracted, .noise estimate with the junctions' shot noise |
| Dark output spread after CDS, sigma | 30 samples, tt | | 2.28 mV | | at most 3 mV | J, extracted (2.58 mV in I and 2.21 mV in F with other mismatch draws for the buffer, What was not verified) |
| Integral nonlinearity over 0.6 V at out | slow | | | 0.071% | at most 1% | J, extracted |
| Test-mode step against the unit ratio | step 4 us after t1 | 2.60% | 2.60% | 2.97% | at most 5% | H, extracted |
| Test-mode step, one dark photodiode selected against none | step 4 us after t1, 80 us | 0.05% | 0.11% | 0.31% | at most 1% (own) | J, extracted |
| Dark signal over 1 ms | fast, 70 C | | | 26.2 mV | at most 100 mV | F, extracted, second 1 ms frame |
| Phase margin, transfer configuration | | 88.6 deg | 88.7 deg | 88.8 deg | at least 60 deg | F, schematic amplifier |
| Open-loop gain at the highest frame vo | 1.284, 1.395 and 1.539 V at slow, tt and fast | 82.4 dB | 87.6 dB | 88.6 dB | at least 80 dB | H, schematic amplifier |
| Open-loop gain at the highest frame vo, 1.7 V | fast, 1.245 V (1 ms, 5.8 pA) | | | 85.7 dB | at least 80 dB | H, schematic amplifier |
| Bias start-up, longest of a 10 us ramp, a 1 ms ramp and the reference current 1 ms late | from vdd starting to rise | 1.26 ms | 1.30 ms | 1.33 ms | at most 20 ms (own) | J, extracted bias |
| Clear pair's current out of cds over a read | 15 us from clr opening, cds at 0.76 V | 0.017 fA | 0.65 fA | 71.9 fA | | I, schematic clear pair |
| Sampling switch on resistance, 0 to 1.4 V | | 32 kOhm | 58 kOhm | 248 kOhm | at most 1 MOhm | E, schematic switch |
| Reset switch leakage into x | vo - x at 1.2 V | 11.5 fA | 24.4 fA | 24.4 fA | at most 150 fA | E, schematic switch |
| Select leakage into x | x at 0.35 V | | 0.09 fA | 5.4 fA | at most 30 fA | E, schematic select (71 fA at fast without the balance, C) |
| Buffer current-source headroom | cds 0.05 to 0.85 V | 0.25 V | 0.48 V | 0.73 V | at least 0.1 V | J, schematic buffer, extracted bias |
| Buffer current while reading | | 0.20 uA | 0.23 uA | 0.27 uA | | E, schematic buffer |
| Frame gain against iph tint / 10 fF | tt, 1 ms, 5.8 pA | | 0.14% | | at most 5% | F, extracted |
| Frame settling, phases 3 and 5 doubled | 1 ms, 0.58 and 5.8 pA | 0.006% | 0.037% | 0.050% | at most 0.1% of 0.6 V | J, extracted |
| Frame settling, phases 3 and 5 doubled | 40 us, 5.8 pA | 0.071% | 0.092% | 0.127% | at most 0.1% of 0.6 V | J, extracted, not met at fast |
| Frame settling, phases 3 and 5 doubled | 40 us, 58 pA | 0.40% | 1.06% | 2.06% | at most 0.1% of 0.6 V | J, extracted, not met, in range at every corner |
| Dark frame after an overload of 580 pA | 40 us | 0.012% | 0.014% | 0.024% | at most 0.1% of 0.6 V | F, extracted |
| Real-number model against the transistors | out, photocurrent step | 0.55% | 0.60% | 0.77% | at most 2% of 0.6 V | J, extracted |

The rows that are not met are listed with their analysis and attempts in signoff/pending and in failures.md.

## Real-number model

model/lumen_channel.sv is a real-number SystemVerilog model of the channel with the same ports, for system simulation in Icarus. Its equations are those of the transfer function above:

- While rst is high, vo = vg and Cfb is cleared.
- From rst falling, the charge taken from x is Q = integral of (iph + idark(T)) dt - Ct (drive - drive at reset), where the drive is vtest in test mode and vref otherwise.
- vo = vg + reset_step + Q / (Cfb (1 + 1 / (A beta))) - s tlag while trk1 is high, limited to the amplifier's range, where s is the ramp's slope. The lag term leaves when trk1 opens, which gives the extra integration time tlag.
- idark(T) = idark_fixed + (idark - idark_fixed) 2^((T - T0) / T2), fitted to the second and third of three consecutive 1 ms dark frames of the core bench at the corner and 10 and 20 C above it.
- vo is sampled when ref1 falls and when clr falls. When xfer rises, cds = vref + inj - Gs (vo(t2) - vo(t1)). While rd is high, out = Vsg + Gf cds.

The model bench measures every parameter at each corner from block benches on the same netlists as the rows (the amplifier and bias, the buffer with 1 pF and its shield on the channel's hold sequence, the extracted core with fixed control edges), then runs the model and transistor frames of the whole channel through the sequencer with the same photocurrent step, and compares out. Every compared frame follows a dark leading frame, as in use. The benches start from an operating point with the controls at the sequencer's reset levels, so vo sits at vg and the bias is settled from the start. The six block runs and the two frame runs are independent, and the bench starts them at once.

| Parameter (model bench, run E) | slow | tt | fast |
|---|---|---|---|
| Cfb (fF) | 13.05 | 10.92 | 9.06 |
| Ct (fF) | 13.10 | 10.97 | 8.87 |
| Open-loop gain A | 29902 | 27602 | 20211 |
| beta | 0.090 | 0.075 | 0.061 |
| tlag (us) | 6.29 | 6.67 | 7.03 |
| vg (V) | 0.467 | 0.419 | 0.353 |
| Stack gain Gs | 0.958 | 0.952 | 0.943 |
| Follower gain Gf | 0.994 | 0.995 | 0.995 |
| Follower offset Vsg (V) | 0.613 | 0.486 | 0.333 (C) |
| idark on x (fA) | 9.9 | 3.8 | 222 (C) |
| Agreement on out, largest difference (% of 0.6 V) | 0.59 (F) | 0.63 (F) | 0.77 (F) |

The parameters are of the tree of run E and were not retabulated for run F, whose stack gain is 0.968 to 0.975 and whose Cfb is the 1.96 um unit; the agreement is run F. The slow and tt columns are run E, and the fast figures marked C come from `signoff sim signoff/lumen.toml model --corner fast`. The limit on the agreement is 2% of 0.6 V. The core bench's three 1 ms frames at fast read 229, 223 and 222 fA with vo in reset steady within 0.03 mV, so the leakage is settled there (run C).

Records too long for CI come from the model (`make records`), with the transistor points that CI holds on the same plots. The model is linear within its range, so its nonlinearity is that of its arithmetic, and the channel's nonlinearity is the INL bench's (0.070% at slow, run F).

![Transfer curve and nonlinearity from the model](model_transfer.png)

![Dark signal against temperature from the model](model_dark.png)

![Output against the trim register from the model](model_trim.png)

## Limits of use

- The amplifier's range runs from vg (0.35 to 0.47 V over the corners) to the highest vo at which it keeps 80 dB of open-loop gain, which is 1.41 V at ss, 1.7 V, 0 C, 1.36 V at ff, 1.7 V, 70 C, 1.49 to 1.50 V at 1.8 V and 1.56 to 1.61 V at 1.9 V (amplifier bench, crossings.md). Above it the gain falls by about 20 dB in 60 mV. The frame bench judges range in its own run by x over the last quarter of the integration, and a frame is out of range when x falls there by more than vo's rise less 70 dB. Frames in range at 5.8 pA and 1 ms read 81.8 dB or more, frames with little light (0.58 pA) pass on the check's floor of 20 uV of x (x falls 4 to 7 uV there in run H), and a frame driven over the top trips the check (table below). The first cut's fixed headroom of 0.44 V is no longer used, because it marked two 1 ms crossings out of range that the amplifier holds.

| Frame and run | vo at t2, doubled run | Gain seen, normal and doubled run | Settling |
|---|---|---|---|
| tt, 1 ms, 5.8 pA (`signoff sim signoff/lumen.toml frame --corner tt --at tint=1e-3 --at iph=5.8e-12`) | 1.088 V | 82.8 and 83.3 dB | 0.036% |
| ff, 1.7 V, 70 C, low passives, 1 ms, 5.8 pA (`signoff sim crossings/lumen_crossings.toml frame --corner ff_1v7_70c --at tint=1e-3 --at iph=5.8e-12`) | 1.196 V | 81.8 and 81.8 dB | 0.090% |
| ss, 1.7 V, 0 C, low passives, 1 ms, 5.8 pA (`signoff sim crossings/lumen_crossings.toml frame --corner ss_passives_low --at tint=1e-3 --at iph=5.8e-12`) | 1.269 V | 83.3 and 83.5 dB | 0.038% |
| tt, 40 us, 58 pA (`signoff sim signoff/lumen.toml frame --corner tt --at tint=4e-5 --at iph=5.8e-11`) | 1.313 V | x rises (printed as 120 dB) in both | 1.05% |
| fast, 40 us, 58 pA (`signoff sim signoff/lumen.toml frame --corner fast --at tint=4e-5 --at iph=5.8e-11`) | 1.430 V | x rises in both | 2.06% |
| ff, 1.7 V, 70 C, low passives, 40 us, 58 pA, over the top (`signoff sim crossings/lumen_crossings.toml frame --corner ff_1v7_70c --at tint=4e-5 --at iph=5.8e-11`) | 1.418 V | x rises, and 59.6 dB against the normal run | range (100) |
| tt, 40 us, 75 pA, over the top (`signoff sim signoff/lumen.toml frame --corner tt --at tint=4e-5 --at iph=7.5e-11`) | 1.566 V | x rises, and 50.0 dB against the normal run | range (100) |

In a 40 us frame x still moves over the last quarter as the loop settles from t1. Its rise as the loop recovers from C1 leaving vo is the same in both runs, so the doubled run is also judged against the normal run over the same window, and its fall from the charge that ref1 and trk1 leave at t1 is the same in the dark leading frame, whose fall over the same window the bench takes off from the normal run's. The settling of the 40 us frames at 58 pA is the loop's lag, not the range.
- The result stays on the C1-C2 stack until the next frame, so out can be read at any time while rd is high. Between frames the stack's charge leaks at the rate of the off switches on p1, p2 and cds. The clear pair draws 72 fA out of cds at fast with cds near vref, which moves the result by 25 uV over a 15 us read, and feeds 4.5 fA into cds at 0.07 V, the level of the 1 ms, 5.8 pA frame (switch bench, run I).
- The bench photodiode leaks 5 fA at 27 C, doubling every 8 C, which is an assumption, because no reference gives a measured dark current for this kit's photodiode. With it and the switches the model gives the dark signal in the table below (fast parameters, `make records` on the tree of run E). The dark bench reads 26.2 mV over 1 ms at fast and 70 C in the second of two 1 ms frames (run F). Every bench starts from an operating point with the controls at the sequencer's reset levels, so vo sits at vg from the start. Before that, vo started on its rail, vg drifted down for about 3 ms after the first reset, and the first 1 ms frame read about a third of the leakage (7.1 mV in run E). The core bench's settled frames rise 24.7 mV at fast (222 fA, run C). Even so, every integration that the register allows (up to 2.047 ms) keeps the dark signal under 10% of full scale. The kit's own photodiode model leaks about 58 fA at 27 C and gives 319 mV over 1 ms at fast and 70 C (run E), which would limit the integration at 70 C to about 0.19 ms for the same share.

| Temperature | Dark signal at out per ms (model, fast) | Longest integration for 60 mV of dark signal |
|---|---|---|
| 50 C | 1.0 mV | beyond the register |
| 60 C | 7.9 mV | beyond the register (7.6 ms) |
| 70 C | 23.9 mV | 2.5 ms, beyond the register |

Below 50 C the model's dark signal with the fast parameters reads up to 4.4 mV below zero over 1 ms, because the fixed part of the leakage fitted at 70 to 90 C is negative (-43 fA). That is an artefact of the fit, not a figure of the channel.
- The integration time register holds up to 2047 clocks (1023 through the d_cosim wrapper of the benches).
- A frame at ten times the top photocurrent drives vo to its rail for the whole frame. The next dark frame reads within 0.024% of full scale of a dark frame after a dark frame (run F), because vo returns at the start of phase 1 and the buffer's reference is sampled after it.

## Noise budget

The output noise after CDS is the amplifier's noise sampled at t1 and t2, weighted by 4 sin^2(pi f tint), plus the buffer's noise at the read and the kT/C of the buffer's hold. Each sample is taken as the charge that it leaves: the start sample across C1 (p1 less r1), and the end sample as cds less gamma p2, where gamma (0.967 to 0.975) is read from the stack with the buffer on. The clr switch's sample on cds lies within the end sample, because p2 takes the opposite charge back while trk2 is closed.

ngspice's BSIM4 gives the drain and source junctions no shot noise, so the noise bench adds a noise-only source of 2 q times the sum of the magnitudes of the junction and gate-induced currents of every device on x, on the selected photodiode's line pd1 and on p1, read at the operating point of the same run. The select cells' n+ and p+ junctions balance each other in the mean but add in noise, so the gross currents are far above the net.

| Source (mV rms, 1 ms, dark, run J) | slow | tt | fast |
|---|---|---|---|
| Amplifier and x through CDS | 1.079 | 1.301 | 2.317 |
| of which the bench photodiode's shot noise | 0.023 | 0.090 | 0.696 |
| of which the junctions on x | 0.057 | 0.171 | 1.324 |
| of which the junctions on pd1 | 0.008 | 0.062 | 0.799 |
| clr sample, within the end sample | 0.062 | 0.062 | 0.065 |
| C1 held on p1's junctions | 0.001 | 0.004 | 0.048 |
| Buffer at the read, with its hold | 0.190 | 0.214 | 0.267 |
| Total | 1.096 | 1.319 | 2.333 |

| Gross junction current (fA, run J) | slow | tt | fast |
|---|---|---|---|
| on x (net) | 2.9 (2.7) | 18.1 (11.2) | 751 (-7.0) |
| on pd1 (net) | 0.05 (-0.01) | 2.4 (-0.2) | 274 (-11.0) |
| on p1 | 0.03 | 1.5 | 166 |
| bench photodiode's dark current | 0.48 | 5.0 | 207.5 |

At fast and 70 C the shot noise of the junctions on x and pd1 is the largest term, and the noise misses the 2 mV stretch there. The gross current on x comes from the four select cells (71 fA in each n+ and 66 fA in each balancing p+ junction at fast) and the reset switch (95 fA in its NMOS, 66 fA in its PMOS and 44 fA of gate-induced leakage). The diffusions are already at the kit's minimum, and leaving out the balancing PMOS would break the select's own leakage row (71 fA against 30 fA at fast).

The bench photodiode's dark current is an assumption (Limits of use), so the noise is given against the photodiode's dark current at each corner. The photodiode's shot term scales with its current, and the table takes the bench's itemised terms with that term scaled.

| Photodiode dark current | 5 fA | 30 fA | 100 fA | 300 fA | 1 pA | 3 pA | 10 pA |
|---|---|---|---|---|---|---|---|
| slow (mV rms, run J) | 1.10 | 1.11 | 1.15 | 1.24 | 1.53 | 2.14 | 3.53 |
| tt | 1.32 | 1.33 | 1.38 | 1.49 | 1.83 | 2.56 | 4.23 |
| fast | 2.23 | 2.24 | 2.28 | 2.38 | 2.70 | 3.46 | 5.32 |

A photodiode that leaks more than about 1.7 pA at fast and 70 C, or about 4.5 pA at tt, takes the noise over 3 mV.

![Output noise density at fast](noise_fast.png)

## What was not verified

- Noise is an estimate from .noise in each phase's static state. No transient noise run was made.
- The drawn core is extracted for capacitance only. Wire resistance and inductance are not extracted.
- The bias and the buffer are drawn but not assembled with the core, so the wiring between the three blocks is not extracted and no LEF abstract of the channel exists. The buffer in the channel's figures is its schematic with estimated wire loads. The drawn buffer loads cds with 1.59 fF at tt against 0.49 fF, which takes the stack gain at fast from 0.970 to 0.946 and the test step at fast to 5.41% against its 5% limit (signoff/pending). The sequencer is not drawn as part of the channel.
- The photodiode is a bench model with an assumed dark current.
- Mismatch was run at tt only, with 30 fixed-seed samples. A sigma of 30 samples moves with the draws. Adding the bias's four start-up devices changed the buffer's draws, and the dark spread read 2.58 mV in run I and 2.28 mV in run J, with the bias drawn, against 2.207 mV with the former bias on the same seeds (offset bench on a copy of the run I tree with the former bias schematic), while the spread of cds alone stayed at 0.47 mV, so the follower's offset sets the figure.
- The crossings outside CI were last run on the tree of run I, with the bias as a schematic (crossings.md), and are not part of CI. They run the frame at 1 ms and 5.8 pA only.
- The routed sequencer is not matched against its layout, because the stock flow's layout-versus-netlist step fails as installed. Its wire parasitics are the kit's nominal rules scaled by 1.1 and 0.9, not maximum and minimum rule sets, and its clock power was not computed.
- The model's records (transfer, dark signal and trim) are checked against the transistors only at the points shown on their plots. The model has no dependence on the length of phase 3, because its lag term is measured at t3 = 60 clocks.
- The benches start from an operating point with the controls at the sequencer's reset levels. A supply that ramps with the controls at other levels was run only by the bias start-up bench, and no bench runs a frame inside the bias's start pulse.
