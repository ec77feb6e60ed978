# dibble-lumen

dibble-lumen is a photodiode readout channel for a point-of-care reader of lateral flow immunoassay strips, on SKY130 1.8 V devices. Four 20 um x 20 um photodiodes share one weak-inversion capacitive transimpedance amplifier at 10 nA. The same amplifier samples its output just after reset and at the end of integration onto two capacitors that are then stacked in series, so the reset noise and charge injection of the 10 fF integration capacitor cancel within the frame (same-frame correlated double sampling). Each sample is taken by the switch on the capacitor's fixed plate (ref1 for C1, clr for C2), so the level at which vo is sampled does not enter the result. A switched source follower reads the result into 1 pF. The main figure is 3 mV rms output noise at under 75 nW, from 1.7 to 1.9 V over 0 to 70 C.

```
 pd1..pd4 --[lumen_sel]x4--+-- x --+--[Cfb]--+
 (bench models)            |       +--[Srst]-+
 vtest/vref --[lumen_sel]--[Ct]    +--[lumen_amp]--+-- vo
                                                   |
                 +----------[trk1]-----------------+--------[trk2]--------+
                 p1 --[C1]-- r1 --[ref1]-- vref                 p2 --[C2]-- cds --[lumen_buf]-- out (1 pF)
                 +----------------[xfer]----------------------+          |
                                                                      [clr, NMOS pair]-- vref
 ibias --[lumen_bias]-- vbp1 vbp2 vbn2          lumen_seq (SystemVerilog) drives rst, sel, ref1, trk1, trk2, clr, xfer, rd, test
```

The leaf cells are xschem schematics in xschem/, the core and channel are SPICE in spice/, the benches are ngspice decks in bench/ (with the sequencer's SystemVerilog testbenches), the sequencer is SystemVerilog in rtl/, the real-number model of the channel is SystemVerilog in model/, and flow/ holds the sequencer's settings and script for the stock OpenROAD flow. The core (amplifier, reset switch, selects, sampling switches and capacitors), the bias and the buffer are each drawn by one Magic Tcl script in layout/, and doc/lumen_core.png shows the core. doc/datasheet.md describes the channel for its users, doc/design_review.rst keeps the review of the plan and doc/failures.md the design failures met so far.

## Results

The channel is simulated at the corners tt (1.8 V, 27 C), slow (ss, 1.7 V, 0 C, passives high) and fast (ff, 1.9 V, 70 C, passives low). Every figure holds the drawn core as Magic extracts it (capacitance only) with the bias, the buffer and the sequencer around it as schematics, which is what CI judges. Each figure is the worst over the corners that the row names, with where it falls and, in brackets, the range over the corners. Nothing here is signed off.

Runs: J is the fresh-clone CI run of 2026-12-24 on this tree (`.ci/run` with an empty HOME, 25 min 30 s on eight cores), with the bias drawn and extracted in every deck. It ran `signoff run` on signoff/lumen.toml (SIGNOFF OPEN, 32 of 33 rows met, the failing row frame_settle_short on the pending list, faults 3 of 3 caught), signoff/core.toml, signoff/lumen_bias.toml and signoff/lumen_buf.toml (each SIGNOFF PASS: DRC, LVS and the block's own row), and the script tests (measure 70, model 44 and start check 12, all passed). K, the fresh-clone CI run of this tree after the noise bench's two operating-point tables came to share one included file, read every figure of J again in 26 min 23 s, with the same verdicts and tests. L, the fresh-clone CI run after a change to the datasheet's power-up text alone, read every figure of J again in 30 min 5 s, with the same verdicts and tests (its spec stage took 1516 s against 1280 s in K, on the same decks). I is the fresh-clone CI run of 2026-12-24 before the bias and the buffer were drawn, with the bias's start-up devices, the start check and the noise bench's junction shot noise (20 min 3 s).

| Row | Limit | Before (I) | This tree (J) | Met |
|---|---|---|---|---|
| Output noise after CDS, dark, 1 ms (estimate from .noise) | at most 3 mV rms | 2.34 mV, fast (1.10 to 2.34), with the shot noise of every junction on x, pd1 and p1 | 2.33 mV, fast (1.10 to 2.33), with the shot noise of every junction on x, pd1 and p1 | yes |
| Output noise, stretch | at most 2 mV rms | 2.34 mV, fast (1.32 at tt) | 2.33 mV, fast (1.32 at tt) | no (pending, gates nothing) |
| Dark output spread after CDS, 30 mismatch samples | sigma at most 3 mV | 2.58 mV (other draws for the buffer) | 2.28 mV (other draws for the buffer) | yes |
| Integral nonlinearity over 0.6 V at out | at most 1% | 0.070%, slow | 0.071%, slow | yes |
| Test-mode step against the unit ratio | at most 5% | 2.97%, fast (2.60 to 2.97) | 2.97%, fast (2.60 to 2.97) | yes |
| Test-mode step on the drawn core alone (core configuration) | at most 5% | 2.97%, fast (2.60 to 2.97) | 2.97%, fast (2.60 to 2.97) | yes |
| Dark signal over 1 ms | at most 100 mV | 26.2 mV, fast (second frame) | 26.2 mV, fast (second frame) | yes |
| Phase margin, transfer configuration | at least 60 deg | 88.6 deg, slow | 88.6 deg, slow | yes |
| Supply current, buffer off | at most 40 nA | 31.1 nA, tt | 31.0 nA, tt | yes |
| Frame gain, 1 ms and 5.8 pA | at most 5% | 0.15%, tt | 0.14%, tt | yes |
| Frame settling, 40 us, 5.8 and 58 pA | at most 0.1% | 2.05% at fast, 58 pA (0.39 to 2.05, in range at every corner); 0.125% at fast, 5.8 pA | 2.06% at fast, 58 pA (0.40 to 2.06, in range at every corner); 0.127% at fast, 5.8 pA | no (pending) |
| Frame settling, 1 ms, 0.58 and 5.8 pA | at most 0.1% | 0.050%, fast, 5.8 pA (0.006 to 0.050) | 0.050%, fast, 5.8 pA (0.006 to 0.050) | yes |
| Real-number model against the transistors, out for a photocurrent step | at most 2% of 0.6 V | 0.76%, fast (0.59 to 0.76) | 0.77%, fast (0.55 to 0.77) | yes |
| Sequencer testbench around the model, failed checks | 0 | 0 | 0 | yes |
| Sequencer reset test in Icarus, unknown outputs | 0 | 0 | 0 | yes |
| Sequencer through the OpenROAD flow, routing violations | 0 | 0 | 0 | yes |
| Setup and hold slack, slow, 5% derate | at least 0 ns | 97.24 ns and 0.633 ns | 97.24 ns and 0.633 ns | yes |
| Setup and hold slack, fast, 5% derate | at least 0 ns | 99.04 ns and 0.230 ns | 99.04 ns and 0.230 ns | yes |
| Average power over a 1 ms frame with its read (own) | at most 75 nW | 71.8 nW, tt | 71.6 nW, tt | yes |
| Bias start-up (own) | at most 20 ms | 1.33 ms, slow (1.25 to 1.33), the longest of a 10 us ramp, a 1 ms ramp and the reference current 1 ms late | 1.33 ms, slow (1.26 to 1.33), the longest of a 10 us ramp, a 1 ms ramp and the reference current 1 ms late, bias extracted | yes |
| Amplifier gain at the highest vo that a frame reaches (own) | at least 80 dB | 82.4 dB, fast at 1.539 V (82.4 to 88.6) | 82.4 dB, fast at 1.539 V (82.4 to 88.6) | yes |
| Amplifier gain at ff, 1.7 V, 70 C (own) | at least 80 dB | 85.6 dB at 1.245 V | 85.7 dB at 1.245 V | yes |
| Sampling switch on resistance, 0 to 1.4 V (own) | at most 1 MOhm | 248 kOhm, slow | 248 kOhm, slow | yes |
| Reset switch leakage into x (own) | at most 150 fA | 24.4 fA, tt | 24.4 fA, tt | yes |
| Select leakage into x, x at 0.35 V (own) | at most 30 fA | 5.4 fA, fast | 5.4 fA, fast | yes |
| Buffer current-source headroom (own) | at least 0.1 V | 0.25 V, slow | 0.25 V, slow | yes |
| Sequencer in d_cosim: edges missing, rd to clr, sample order, selection outside reset (own) | 0, 5 us, 0.5 us, 0 | 0, 8 us, 1 us, 0 | 0, 8 us, 1 us, 0 | yes |
| Dark frame after a frame at 580 pA (own) | at most 0.1% of 0.6 V | 0.025%, fast (0.012 to 0.025) | 0.024%, fast (0.012 to 0.024) | yes |
| Test-mode step in each of 30 mismatch samples (own) | at most 5% | 3.37% (2.03 to 3.37) | 3.37% (2.03 to 3.37) | yes |
| Test-mode step with each dark photodiode selected against none (own) | at most 1% | 0.30%, fast (0.05 to 0.30) | 0.31%, fast (0.05 to 0.31) | yes |
| Bias start-up on the drawn bias alone (bias configuration, own) | at most 20 ms | not drawn | 1.33 ms, slow (1.26 to 1.33) | yes |
| Buffer current-source headroom on the drawn buffer alone (buffer configuration, own) | at least 0.1 V | not drawn | 0.25 V, slow (0.25 to 0.73) | yes |

The bias starts from a power-on pulse: a MIM capacitor lifts a node with vdd and closes two low-Vt switches across the filter resistors of vbp1 and vbp2 for 4 to 5 ms, and a diode on each line slews it where no pulse comes. The start-up was 15 to 19 ms before, set by vbp2, and the amplifier bench now times it from a 10 us ramp, a 1 ms ramp and a reference current 1 ms late. Every frame bench checks at its start that vbp1 and vbp2 lie within 4.3 mV of the levels they follow in the same run (20% of a device's current), and a test runs a frame deck with vbp2 forced 0.3 V high and expects it to stop. The noise bench adds the shot noise of every junction current on x, on the selected photodiode's line and on p1, which BSIM4 leaves silent, and takes each sample as the charge it leaves. That raises the noise at fast from 1.78 to 2.34 mV, within 3 mV but over the 2 mV stretch, and the datasheet gives the noise against the photodiode's dark current.

The frame bench judges the amplifier's range in its own run, by how far x falls over the last quarter of the integration against vo's rise less 70 dB. It also prints the part of the settling change that is vo's own rise between the samples (the loop's lag left at t1, lag_change_mv) apart from the sampling level term. At 58 pA and 40 us the lag is most of the change, because phase 3's time constant is 19, 16.5 and 21 us at tt, slow and fast, and the sampling level term is over its budget (doc/failures.md).

The bias and the buffer are drawn by layout/lumen_bias.tcl and layout/lumen_buf.tcl on the drawing primitives that the core's script shares (layout/draw.tcl), each with a configuration of its own in signoff/ (DRC clean in Magic and KLayout, LVS matched, its row met at every corner, run J). The bias is 3609 um2 and the buffer 1440 um2. Every deck of the channel takes the drawn bias, extracted. The drawn buffer stays in its own configuration, because its follower loads cds with 1.1 fF more than the schematic and the test step at fast would then read 5.41% against 5%. The channel's decks take the buffer's schematic with its estimated wire loads, and the three attempts on this are in doc/failures.md and signoff/pending. The three blocks are not yet assembled into one macro.

The drawn core is DRC clean and matches its schematic in LVS (run J). Its area is 8493 um2. The planted faults are caught in run J: the switch fault (the low-Vt PMOS gate on en) by switch_on_resistance, the follower-body fault by test_step, the logic fault (the selection applied in phase 3) by sequencer_bench, and the layout fault (x routed along vo) by the core's test-step row. The six frames of the INL sweep and the model bench's block and frame runs each start at once as their own ngspice, so that no single run sets CI's wall time. The crossings of the supply, temperature and process ranges, fs at 1.7 V and 0 C among them, are in doc/crossings.md, made by `make crossings` on the tree of run I, with the bias's start-up devices as a schematic.

Rows that are not met, and what is still open, are listed with their reasons in signoff/pending, which CI prints.

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges every row of the specification, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The project also uses ngspice 45 with its vlnggen script, xschem, Magic, Verilator, Icarus Verilog, the kit's stock OpenROAD flow under $FLOW_HOME with OpenROAD, Yosys and KLayout, and the sky130A PDK under $PDK_ROOT, which are on the machine, KLayout's Python module for the layout pictures, and make, tclsh, rsync and gnuplot from Debian's packages, which .ci/install installs.

## Commands

The main job, one frame at typical printed and drawn into doc/frame_tt.png (the committed plot is generated by this command and scripts/frame_plot.gp):

    bash .ci/install && make frame

The tests (the CI):

    make test

`make test` builds the netlists, the cosimulation library and the layout of the core from source, prints signoff/pending, runs `signoff run` on each configuration in signoff/ (signoff/lumen.toml for the channel with the core and the bias extracted, signoff/core.toml for the drawn core with its DRC, LVS and test-step row, and signoff/lumen_bias.toml and signoff/lumen_buf.toml for the drawn bias and buffer, each with its DRC, LVS and own row), and runs the tests of the Tcl scripts, the last of which runs a frame deck with vbp2 forced high and expects the start check to stop it. signoff/lumen.toml holds four command benches besides the decks: inl (six 1 ms frames over the swing at once), model (block benches, the real-number model in Icarus and a transistor frame at each corner), logic (the sequencer's testbench around the model and its reset test in Icarus) and flow (the sequencer through the stock OpenROAD flow). .ci/run installs the packages and then calls `make test`.

Outside CI:

| Command | What it makes |
|---|---|
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and process ranges (crossings/lumen_crossings.toml), written to doc/crossings.md |
| `make records` | the model's long records (transfer curve and nonlinearity, dark signal against temperature and integration time, output against the trim), written to build/records/ and drawn into doc/ |
| `make plots` | doc/noise_fast.png and doc/testmode_tt.png from their own bench runs |
| `make plot` | doc/lumen_core.png from the core's GDS, with KLayout in batch |
| `make flow`, `make flow_plot` | the sequencer through the OpenROAD flow in build/seq_flow, and doc/lumen_seq.png from its GDS |
| `make logic` | the sequencer's testbench and reset test alone |
| `make lint` | Verilator's lint of the RTL and the testbenches |
