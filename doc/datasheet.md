# dibble-lumen photodiode readout channel

dibble-lumen reads four 20 um x 20 um photodiodes through one capacitive transimpedance amplifier on SKY130 1.8 V devices. The amplifier integrates the selected photodiode's charge on a 10 fF MIM capacitor and then drives two sampling capacitors, one just after reset and one at the end of integration. The two samples are stacked in series, so the output is the reference minus the integrated signal, and the reset noise, the reset switch's charge injection and the amplifier's offset cancel within the frame. A switched source follower reads the result into 1 pF.

Every figure here is from the schematic netlists (xschem leaf cells with junction areas and estimated wire loads) in ngspice. No block has been drawn yet. Noise figures are estimates from .noise in each phase's static state.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| pd1 .. pd4 | analog in | photodiode cathodes, anodes on vss |
| ibias | analog in | 10 nA sunk by the bench or the SoC's reference |
| vref | analog in | 0.8 V reference for the result, C1's fixed plate (through ref1) and the park level |
| vtest | analog in | test-mode drive of Ct, held at vref outside test mode |
| out | analog out | buffered result, for 1 pF, valid while rd is high |
| rst, sel1 .. sel4, ref1, trk1, trk2, clr, xfer, rd, test | logic in | controls from lumen_seq, 1.8 V, active high |

## Transfer

out = vref + Vsg - (iph + idark) tint / Cfb, times the stack and follower gains.

The output falls from about 1.33 V in the dark (vref plus the follower's Vsg at tt) by 0.58 V for 5.8 pA over 1 ms. The photocurrent range of the source is 5.8 to 58 pA (Design specification parameters, Table 4.1 of the thesis on circuits and systems for lateral flow immunoassay biosensors).

![One frame at typical](frame_tt.png)

## Sequencer registers

lumen_seq runs frames back to back from a 1 MHz clock. Registers are loaded at the start of each frame.

| Register | Bits | Meaning |
|---|---|---|
| tint | 11 (10 through d_cosim) | integration time t2 - t1 in clocks, before the trim |
| tint_trim | 4 (3 through d_cosim) | clocks by which the integration ends early |
| t3 | 7 | phase 3 length in clocks |
| t5 | 5 | phase 5 length in clocks, at least 12 |
| pd_mask | 4 | photodiodes converted in turn, one frame each |
| test | 1 | test mode, no photodiode selected |

| Phase | Length | What happens |
|---|---|---|
| 1 | 10 us | clr and trk2 rise and C2 is reset, while rd and xfer stay high for six clocks so that the buffer samples its reference level for the shield (shold), then both fall |
| 2 | 20 us | rst and trk1 rise, the selection changes: Cfb is reset |
| 3 | t3 | rst falls, C1 tracks vo |
| 4 | tint - tint_trim | ref1 falls at t1 (the start sample), trk1 a clock later, ref1 rises again; C2 tracks vo, and rd rises 8 us before t2 |
| 5 | t5 | clr falls at t2 (the end sample), trk2 a clock later, xfer rises at the third clock and the result is read until the next frame's phase 1 |

The benches use t3 = 60 and t5 = 15.

## Power

The channel draws 31.1 nA from vdd at tt, 27 C with the buffer off, and averages 70.9 nW over a 1 ms frame with its read, with the core extracted (`signoff run signoff/lumen.toml` of 2026-12-23). The sequencer's clock power is digital and is not included.

## Assumptions

- The bench photodiode leaks 5 fA at 27 C, doubling every 8 C. No reference gives a measured dark current for this kit's photodiode. The kit's own photodiode model leaks about 58 fA at 27 C, and the dark bench prints that case as kit_pd_mv.
- C2's bottom plate faces a shield on metal1 (8.3 fF in the drawn core). The shield sits on shold, the buffer's sampled reference level, while C2 is sampled, and follows the buffer's source while rd and xfer are high.
- The conversion gain on the extracted core is 11.6% under iph tint / 10 fF at tt (signoff/pending), so a system must calibrate the gain, for example with the test mode.
