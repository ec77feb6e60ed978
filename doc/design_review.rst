Design review of the channel
============================

The plan was reviewed before design work by reading it against the
specification with the kit's model cards (R1 to R10), and a second
reading of the plan gave the cases S1 to S3. Nothing was simulated in
either. S4 is a change made while building the first cut. T1 to T10 come
from the review of the first cut, which read its netlists, decks and
waveforms and ran its frame and test-mode benches at cases that the
configuration did not hold. U1 to U8 come from a review of the drawn
core and the full channel, which read its netlists, layout script,
benches and failure notes and simulated nothing. V1 and V2 come from a
review of the conversion closed on the extracted core, which worked its
figures from the fresh-clone CI run and ran copies of its benches, and
V4 to V8 of that review are built. V3, and W1 to W5 from the review of
the modes plan, are open. They are entered with the fix that the review
suggests and are listed in signoff/pending until they are built. The table keeps
the findings that held, each with the case that breaks the plan, its
severity, what was changed and the bench that covers it. Severity is
*blocks* (a row cannot be met as planned) or *margin* (the row is met with
less margin than budgeted). Every covering run is now built. The figures of the
covering benches are in the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Light integrates through phase 3. With a long phase 3 and a bright
       short frame, vo clips before t1 in both the normal and the doubled
       run, so a settling figure alone would pass a clipped frame.
     - blocks
     - The frame rows take 5.8 and 58 pA at 40 us and 0.58 and 5.8 pA at
       1 ms. Phase 3 is at most 60 us, beta at least 0.07 and the reset
       step at vo under 10 mV. The frame bench prints settle_pct = 100
       when vo comes within 0.1 V of its top limit before t2.
     - frame bench (vo at t1 and t2, vo_peak_v, settle_pct) at every
       corner
   * - R2
     - Switching the buffer on while cds floats puts its gate charge on
       the stack and moves the result.
     - blocks
     - rd rises 8 clocks before clr falls at t2, while clr still holds
       cds, and stays high until the read ends. The buffer's current-source
       gate is sampled between reads, so it is biased the moment rd rises.
     - frame bench (out_ref_v is read while clr still holds cds); the
       sequencer's own order checks in the seq bench; the sequencer's
       testbench around the model (logic bench)
   * - R3
     - A standard PMOS follower has no headroom at slow.
     - blocks
     - Follower on pfet_01v8_lvt (8/3.2) with its body on its source and a
       pfet 3/8 current source, vref 0.8 V.
     - buffer bench (DC sweep of cds, gain and current-source Vsd) at
       every corner; inl bench at slow
   * - R4
     - The gain budget missed the stack's floating nodes. Each fF on p2
       costs 1% and each fF on cds 2%.
     - blocks
     - C2's bottom plate on p2, C1 as two plates and C2 as one, and a
       shield under C2 driven from the buffer's source. The plate
       parasitic is carried in the schematic as an estimate.
     - testmode bench (stack_gain, follower_gain beside step_error_pct) at
       every corner, on the extracted core
   * - R5
     - C1 leaving vo at t1 adds C1/(beta gm) of integration time, about
       12% at 40 us and 0.5% at 1 ms.
     - margin
     - The sequencer has a trim register. frame_gain is held at 1 ms.
     - frame bench (gain_error_pct at 1 ms, gain_error_40us_pct for
       information); the model's lag term (lag_s, model bench)
   * - R6
     - ngspice's default gmin puts picoamps on x, and analyses with Srst
       open have no operating point.
     - blocks
     - gmin 1e-15 in every bench that holds charge. The noise and loop
       benches close a noiseless DC path far below the band and print the
       operating point.
     - noise bench (x_op_v, vo_op_v, dcpath_change_pct with the path ten
       times weaker); loop bench. The noise bench closes its DC path with
       an inductor and keeps the default gmin, because its operating point
       does not converge at 1e-15 S. The dark frame under both gmin
       settings has not been run.
   * - R7
     - The dark budget rests on an assumed photodiode leakage. The kit's
       photodiode model leaks twelve times more.
     - margin
     - The bench photodiode keeps 5 fA at 27 C doubling every 8 C as a
       stated assumption, and the kit device's case is printed.
     - dark bench (signal_mv, kit_pd_mv) at fast
   * - R8
     - The noise budget left out the load, the mirror and the shot noise
       of the leakage.
     - margin
     - Load in strong inversion, the mirror's gate line filtered.
     - noise bench (t1_mv, t2_mv, load, mirror and shot shares) at every
       corner
   * - R9
     - At fast cds falls to about 0.03 V after a bright 1 ms frame and clr
       leaks into the held result.
     - margin
     - vref 0.8 V and clr as a stacked pair. The midpoint floats (see S2).
     - frame bench at fast, 1 ms, 5.8 pA with phase 5 doubled (part of
       settle_pct); the crossing at 1.7 V (doc/crossings.md)
   * - R10
     - Standard-Vt complementary switches have a dead zone near the top of
       vo at 1.7 V.
     - blocks
     - The PMOS of every switch on a swinging node is low-Vt. The NMOS
       stays standard-Vt, because it conducts at the low end and leaks
       less.
     - switch bench (on resistance over 0 to 1.4 V) at slow
   * - S1
     - C1 = C2 = 100 fF as ten small plates each puts about 4 fF of plate
       parasitic on p2, and a 25 um follower about 2.5 fF of Cgd on cds,
       together about 9% of gain against the 5% rows.
     - blocks
     - C1 as two plates and C2 as one plate of 100 fF, C2's bottom plate
       over a shield driven from the buffer's source, and the follower at
       8/3.2 um and 0.23 uA (0.49 fF on cds). Halving C2 was tried and
       cost 5% of gain.
     - testmode bench (stack_gain, follower_gain) on the extracted core
   * - S2
     - Holding the clr midpoint at vref puts the whole of cds - vref across
       the inner switch, so the stack gives no benefit.
     - margin
     - The clr midpoint floats, and the switches' NMOS are standard-Vt.
     - switch bench (clr_leak_small_fa, clr_leak_full_fa) at fast; frame bench at fast
   * - S3
     - The idle row holds the buffer off only. A channel at 39 nA passes
       it while the average with the read breaks 75 nW.
     - margin
     - The idle bench also prints frame_power_nw over a whole 1 ms frame
       with its read, held to 75 nW at tt by a row of the project's own.
     - idle bench (ivdd_na, frame_power_nw) at tt
   * - S4
     - The first buffer bias switched a diode tap from vdd with 10 nA, so
       out was still slewing 20 us after rd rose and the follower's gate
       capacitance pulled the floating stack by 0.36 V.
     - blocks
     - The current source's gate samples vbp1 between reads and holds it on
       a MOS capacitor during the read, behind a series switch. The tap
       and its ports left lumen_bias.
     - buffer bench (buf_settle_us) at every corner; frame bench (out_ref_v)
   * - T1
     - The CDS result moved with the level at which both samples were
       taken (2.2% of the result and 3.4 mV per volt of level), because
       trk1 and trk2 left level-dependent channel charge on p1 and p2 and
       the two injections did not match.
     - blocks
     - Each capacitor is sampled by the switch on its fixed plate. A new
       switch ref1 ties C1's plates (r1) to vref and opens at t1, a clock
       before trk1. clr opens at t2, a clock before trk2, with the buffer
       switched on 8 us before t2. About 10 mV per volt is left at tt and
       fast, against a budget of 0.5 mV per volt plus 0.15% of the result
       per volt, so the budget is not met (signoff/pending).
     - frame bench (level_shift_mv, level_mv_per_v, settle_pct) at every
       corner, frame_settle_long
   * - T2
     - At 58 pA and 40 us phase 3 cannot both settle the ramp-start lag
       and keep the doubled run under the top of the range while vo
       carries C1 and C2.
     - blocks
     - None found at 10 nA. Phase 3 alone has a window only at slow (55 to
       58 us), C2 connected at t1 leaves its acquisition step unsettled,
       and half of C2 leaves no window at fast. The three attempts are in
       doc/failures.md and frame_settle_short stays in signoff/pending.
     - frame bench at 40 us, 5.8 and 58 pA, every corner
   * - T3
     - The amplifier ran out of range at the top (69 dB at vg + 1.2 V at
       fast, and the gain collapsed near 1.1 V at ff, 1.7 V, 70 C).
     - blocks
     - The load is four pfet 2/10 in moderate inversion on vbp2 and the
       cascode a 4/4 on vbp1, so the stack needs about 0.2 V. The input
       device is unchanged. vbp2 comes from its own half-current branch
       behind a filter.
     - amp bench (gain_db, vo_top_v) at every corner, and the own row
       amp_gain_low_supply at fast with vdd 1.7 V
   * - T4
     - The loop bench used plain capacitors for the photodiode, C1 and C2.
     - margin
     - The loop bench holds lumen_caps, the reset, sampling and clear
       switches, five select cells and four bench photodiodes, with an
       inductor as its DC path.
     - loop bench (pm_deg, pm_reset_deg) at every corner
   * - T5
     - A wire load of lumen_caps went to node 0 instead of vss.
     - margin
     - The estimated wire loads of the drawn cells are gone, because the
       extracted core now gives the real ones.
     - netlist read; every row on the extracted core
   * - T6
     - The reset and select leakage figures hardly moved with temperature
       and were equal.
     - margin
     - GIDL of a pfet 0.42/0.5 on x with its gate at vdd set both. It is
       nearly flat with temperature in the kit's models. The select cell
       is now NMOS only, with p+ drains on vref balancing its n+
       junctions, and the switch bench runs at gmin 1e-18 S and states
       the mechanism.
     - switch bench (reset_leakage, select_leakage) at every corner
   * - T7
     - The dark frame under both gmin settings (R6) had not been run.
     - margin
     - Run once at fast: signal_mv 270.7 mV at 1e-12 S and 33.5 mV at
       1e-15 S, recorded in doc/failures.md.
     - dark bench at fast
   * - T8
     - The shield under C2 is larger than first estimated (3.35 fF over
       met1), and its step lands on p2 while p2 floats.
     - blocks
     - The shield sits on shold, a level the buffer samples from its own
       source at the end of each read, while C2 is sampled, and follows
       the source only while rd and xfer are high. The core row runs with
       the schematic bias, buffer and sequencer around the extracted core.
       A frame that drives vo to its rail disturbed shold through p2 (T11).
     - core_test_step on the extracted core at every corner; dark bench at
       fast; overload bench
   * - T9
     - C2 between the C1 plates coupled sideways to fixed nets.
     - blocks
     - C2 stands 4.5 um from each C1 plate inside a shield ring on metal3
       and metal4, with the sampling, transfer and clear switches in an
       island under the capacitor row over a metal1 shield plane.
     - core_test_step with the extracted p2 and cds capacitances printed
   * - T10
     - A low-Vt input would lower x and multiply the leakage on x.
     - blocks
     - The input stays standard-Vt and the range was taken at the top of
       vo (T3). The select cell's GIDL is gone (T6).
     - switch bench (select_leakage, reset_leakage) at every corner
   * - T11
     - A frame at 580 pA holds vo at its rail, and the next dark frame read
       1.3% to 2.1% of full scale off on the extracted core. vo came back
       in phase 2, after the shield's level had been sampled in phase 1, and
       the buffer sampled that level with a current-source gate taken while
       the bias lines sat 15 to 18 mV high.
     - blocks
     - rst rises at the first clock of phase 1 with the end of the read, and
       the selection changes in phase 1. The buffer's reference sample runs
       from phase 1 clock 7 to phase 2 clock 5, after its current source has
       taken its gate level afresh with rd low.
     - overload bench at every corner (overload_recovery); seq bench; idle
       bench (frame_power)
   * - T12
     - The first frame after the sequencer's reset started with vo on its
       rail and the buffer's current-source hold at 0 V, so it read about
       12 mV high at fast and every bench that reads one frame carried it.
     - margin
     - The sequencer holds rst high and rd and xfer low in reset, the
       levels of phase 1 after the read.
     - logic bench (reset levels); model bench (leading and later dark
       frames at fast)
   * - U1
     - frame_gain read 12.0% at tt on the extracted core and was taken as
       out of reach, because the feedback unit was drawn at the layout
       generator's 2 um floor (2.085 um) where the kit's capm.1 allows
       1.0 um.
     - blocks
     - Cfb and Ct are one 1.96 um unit painted by the layout script, the
       schematic carrying the same size, after the stack's loss was cut
       (U8). frame_gain reads 0.14% at tt (`signoff sim signoff/lumen.toml
       frame --corner tt --at tint=1e-3 --at iph=5.8e-12`). Noise at fast
       and the frame at ff, 1.7 V, 70 C were rerun with the smaller unit.
     - frame bench at tt (frame_gain); noise bench at fast; make crossings
   * - U2
     - The recorded attempt with C2 joining vo at t1 used the wrong time
       constant and was never simulated.
     - blocks
     - Simulated on the extracted core at every corner with C2 off vo
       through phase 3 and joining a clock after trk1: the kick settles
       (about 0.2 mV left at fast), but the ramp lags of C1 and C2 are then
       taken at two levels and stop cancelling, so the row reads 1.09% to
       3.63%, worse than the present arrangement. Not kept. C2 near 75 fF
       met the row on the schematic core only. The attempts are in
       doc/failures.md and the row stays in signoff/pending.
     - frame bench at 40 us, 5.8 and 58 pA, every corner
       (frame_settle_short)
   * - U3
     - Most of the long frame's settling change did not depend on the
       sampling level.
     - blocks
     - d_cosim has no outputs at the operating point, so every bench
       started with all controls low, vo on its rail and the bias
       recovering for milliseconds, and a frame that started later read
       higher by about 10 mV/ms. The operating point now holds the controls
       at the sequencer's reset levels, the frame bench converts a 40 us
       dark leading frame first, and it prints the phase 5 part, the phase 3
       part, the fixed part and the slope apart. frame_settle_long reads
       0.051% and 0.006% at fast at 5.8 and 0.58 pA.
     - frame bench at 1 ms, every corner (frame_settle_long); make
       crossings (ff_1v7_70c, ff_passives_high)
   * - U4
     - The test drive's track ran beside pd1 and pd2 (6.4 and 4.4 fF), so
       a test step with pd1 selected read 1.58 unit ratios.
     - margin
     - The drive cell stands beside Ct with no photodiode line beside the
       drive, and the extracted summary prints each photodiode's coupling
       to the drive (0 fF). A step with each dark photodiode selected reads
       within 0.18% of the step with none.
     - testmode_select bench at every corner (test_step_selected); the
       core's testmode run (cap_pdN_drive_ff)
   * - U5
     - Leakage read from vo's slope near the operating point saw the bias
       still settling, and the model's leakage and the dark bench's
       disagreed by about three times.
     - margin
     - The drift came from the start with vo on its rail (U3). The model
       fits the leakage on the second and third of three 1 ms core frames
       with vo in reset printed for each, its compared frames and the dark
       bench's figures follow a frame, and the follower's bench runs the
       channel's hold sequence. Model agreement is 0.63%, 0.59% and 0.77% at
       tt, slow and fast (`signoff sim signoff/lumen.toml model --corner
       C`).
     - model bench at every corner (agreement_pct, leak_frameN figures);
       dark bench at fast (frameN_rise_mv)
   * - U6
     - The select's junction balance holds only in the models.
     - margin
     - The datasheet states that the select is an NMOS pass where the
       specification names a transmission gate, with the reason, and gives
       its leakage at fast with the balance devices (5.4 fA) and without
       (71 fA out of x).
     - switch bench at fast (sel_unbalanced_leak_fa, printed for
       information)
   * - U7
     - dark_spread, test_step and model agreement sat inside the error of
       their own estimates.
     - margin
     - Model agreement is now under 1% at every corner (U5) and the test
       step's worst mismatch sample reads 4.37% against 5.12%. The dark
       spread stays near 2.8 mV: the current source alone holds about
       0.9 mV of it, and a larger follower that met 2.5 mV cost 0.56% of
       test step at fast. The test step keeps less than 1% of margin at
       fast (4.26%). Both are listed in signoff/pending.
     - offset bench (30 samples); testmode bench (test_step,
       test_step_spread); model bench
   * - U8
     - The clear switch on cds carried a PMOS and an inverter it does not
       need.
     - margin
     - clr is a stacked NMOS pair (lumen_clrsw), which cds only ever needs
       to pass vref through. cds carries 0.45 fF of wiring against
       0.64 fF, and the stack gain is 0.968, 0.973 and 0.975 at fast, tt
       and slow against 0.955 at fast. The follower's gate-drain overlap is
       kept, because the offset does not allow a smaller follower.
     - the core's testmode run at every corner (core_test_step,
       stack_gain); switch bench at fast (clr_leak_small_fa)
   * - V1
     - At 40 us the doubled phase 3 moved the result by 6.3, 2.4 and
       12.4 mV at tt, slow and fast (58 pA), read as a level term of 16 to
       23 mV per volt of sampling level against a budget of about 1 mV per
       volt, and as a gain error that grows as the integration time falls.
     - blocks
     - Probed on copies of the frame deck (doc/failures.md). Most of the
       change is vo's own rise: the phase 3 time constant is 19.1, 16.5
       and 21.3 us at tt, slow and fast, not 12 to 15 us, and the lag
       residue is 5.7, 2.5 and 10.9 mV. The frame bench now prints the
       lag part apart (lag_change_mv) and the sampling level term from
       the rest. That term is 7.4 and 11.7 mV per volt at tt and fast for
       5.8 pA at 40 us, from the low-Vt PMOS channel charge of xfer at
       vo(t1) and of trk2 at vo(t2). A dummy pair for xfer, dummies for
       all three switches and C1 turned over were simulated and moved it
       from one case to another without meeting the budget, and smaller
       C1 and C2 (75 and 50 fF) did not meet the row at fast. Both stay
       in signoff/pending.
     - frame bench at every corner (settle_pct, lag_change_mv,
       level_mv_per_v against level_budget_mv_per_v)
   * - V2
     - The frame bench judged range by vdd less the first cut's 0.44 V of
       load-stack headroom, so frames that the amplifier still held at
       80 dB printed 100 (ff 1.7 V 70 C and ss with low passives at 1 ms),
       and amp_gain at ff 1.9 V 0 C was tested above that corner's own
       80 dB top.
     - margin
     - The frame bench judges range by x over the last quarter of the
       integration against vo's rise less 70 dB, in the same run, with
       the dark leading frame's x over the same window taken off in a
       40 us frame. amp_gain is tested at the highest vo that a frame
       reaches at that corner from the frame's arithmetic, below that
       corner's 80 dB top. The datasheet's range follows.
     - frame bench (range_gain_db, range_gain_doubled_db); amp bench at
       every corner (amp_gain, amp_gain_low_supply); make crossings
   * - V3
     - An over-lit frame reads as dark or as a value in range: at 40 us
       and tt 200 pA reads 0.513 V and 580 pA 0.020 V, with vo on its
       rail, and no flag is raised.
     - blocks
     - Open. Two flags, clip from vo at t2 against a replica of the load
       stack and full from the result against the buffer's reference
       level, latched by the sequencer with each result.
     - not yet built (signoff/pending)
   * - V4
     - vbp1 has no start-up aid, and from a 1 ms supply ramp or a late
       bench current the start-up keeps under 1 ms of margin at fs.
     - margin
     - vbp2 set the time, not vbp1: M38 stops about 230 mV above lg and
       M34's saturated 10 to 13 pA carried the rest (doc/failures.md). A
       power-on pulse from a 100 fF MIM capacitor on the node start closes
       low-Vt switches across M8 and M34 for 4 to 5 ms, and M39, a low-Vt
       diode 2/0.5, slews vbp1 where no pulse comes. All three are off in
       steady state. The start-up is 1.25 to 1.33 ms from a 10 us ramp, a
       1 ms ramp and a bench current 1 ms late.
     - amp bench at every corner (start_ms, the longest of
       start_fast_ramp_ms, start_slow_ramp_ms and start_late_ref_ms);
       make crossings with fs at 1.7 V and 0 C
   * - V5
     - The frames' start check passes a bias that has only partly started
       (vo down to 0.15 V, vbp2 not read).
     - margin
     - The check holds vbp1 within 4.3 mV of ibias and vbp2 within 4.3 mV
       of lg, the levels they follow through their filter resistors in the
       same run (kT/q ln 1.2 at 0 C, 20% of a device's current in weak
       inversion).
     - every frame bench (start_vbp1_gap_mv, start_vbp2_gap_mv);
       tests/start_check_test.tcl, a frame deck with vbp2 forced 0.3 V
       high stops with operating_point_wrong
   * - V6
     - The switch bench reads 68.9 fA for the clr pair at fast while the
       frame's read change is -0.02 mV.
     - margin
     - The switch bench was wrong: it read the DC current with the pair's
       midpoint settled at 0.068 V, a state that no read reaches, as a
       magnitude. It now reads the signed current into cds over a 15 us
       read from clr opening, -71.9 fA at fast (-25 uV on cds), against
       73.1 fA and -24 uV probed in a copy of the frame at fast. The
       review's 21 mV was 24 uV.
     - switch bench at every corner (clr_leak_small_fa,
       clr_drift_small_uv, clr_leak_full_fa); frame bench at fast
       (read_change_mv)
   * - V7
     - The noise bench leaves the junction leakage on x silent, because
       BSIM4 gives junctions no shot noise (about 1.0 pA gross at fast).
     - margin
     - Noise-only sources on x, pd1 and p1 of 2 q times the sum of the
       magnitudes of the junction and GIDL currents on each, read in the
       same run and itemised (752, 274 and 166 fA at fast). The noise at
       fast is 2.33 mV, within 3 mV, and the stretch of 2 mV is missed
       there (signoff/pending). The datasheet gives the noise against the
       photodiode's dark current.
     - noise bench at every corner (junction_x_fa, junction_pd1_fa,
       shot_junction_x_mv, shot_junction_pd1_mv, noise_dark_*_mv)
   * - V8
     - Three sampled noise terms are taken at the wrong node (0.1 mV or
       less each).
     - margin
     - The C1 sample is v(p1, r1), the end sample is cds less gamma p2
       with gamma read from the stack, and the buffer's hold is sampled
       with its own switch. The clr sample returns with a weight of 1,
       not 1.9, because p2 takes the opposite charge back while trk2 is
       closed, and the former bench counted it twice.
     - noise bench at fast (t1_mv, t2_mv, clr_mv, buf_mv, buf_hold_mv)
   * - W1
     - A fraction of vdd cannot place the clip threshold 50 to 150 mV
       under the amplifier's top, which moves one for one with vdd.
     - blocks
     - Open. The threshold is vdd less a replica of the load stack at its
       own bias.
     - not yet built (signoff/pending)
   * - W2
     - The clip flag and the full-scale limit are different events, so
       one flag toggles the gain every frame from about 102 to 134 pA at
       40 us.
     - blocks
     - Open. Two flags, clip and full, both inputs of the sequencer.
     - not yet built (signoff/pending)
   * - W3
     - One gain state for four photodiodes loses a third of the frames
       with mask 0011.
     - blocks
     - Open. One gain bit for each photodiode, at most one repeat.
     - not yet built (signoff/pending)
   * - W4
     - The low-gain test step is not a quarter of the high-gain step (7%,
       9% and 6% above).
     - margin
     - Open. The ratio of the two test steps is held to the ratio of the
       two frames' gains within 1%.
     - not yet built (signoff/pending)
   * - W5
     - The cosim wrapper's input vector is full at 32 bits.
     - blocks
     - Open. The configuration is loaded another way, for example
       serially while reset is held.
     - not yet built (signoff/pending)
