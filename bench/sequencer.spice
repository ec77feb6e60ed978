* The sequencer through d_cosim, driving the channel's controls as standard
* cells would. The deck sets seq_tint, seq_trim, seq_t3, seq_t5, seq_mask and
* seq_test (times in 1 us clocks).

* BRIDGES
.model to_logic adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n

* CONFIGURATION BIT
* Bit number bit of value, as a logic level from a constant source.
.subckt config_bit d value=0 bit=0
vbit level 0 {vdd * (floor(value / pwr(2, bit)) - 2 * floor(value / pwr(2, bit + 1)))}
abit [level] [d] to_logic
.ends

* Bit of the integration time, first for the first frame, then value. The
* sequencer takes its registers at the start of each frame, so the change
* at 10 us reaches the second frame.
.subckt config_bit_first d value=0 first=0 bit=0
.param level_first={vdd * (floor(first / pwr(2, bit)) - 2 * floor(first / pwr(2, bit + 1)))}
.param level_next={vdd * (floor(value / pwr(2, bit)) - 2 * floor(value / pwr(2, bit + 1)))}
vbit level 0 pwl(0 {level_first} 10u {level_first} 10.001u {level_next})
abit [level] [d] to_logic
.ends

* CLOCK AND RESET
* d_cosim has no outputs at the operating point and until its first input
* event, and the bridges then drive every control low. That leaves x free
* and vo on its rail, and the amplifier's bias takes milliseconds to recover
* from it, which moved the result of a 1 ms frame by about 10 mV for each
* millisecond that the frame started later. The operating point therefore
* holds the controls at the sequencer's reset levels, and reset_n falls at
* 10 ns as d_cosim's first event, so the controls leave those levels for a
* few nanoseconds only. Benches take their edges from 1 us on.
.ic v(rst)={vdd} v(ref1)={vdd} v(trk2)={vdd} v(clr)={vdd} v(trk1)=0 v(xfer)=0 v(rd)=0 v(test)=0
+ v(sel1)=0 v(sel2)=0 v(sel3)=0 v(sel4)=0
vclock clock_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclock clock_src clock 1k
cclock clock 0 5f
aclock [clock] [clk_d] to_logic
vreset reset_src 0 pwl(0 {vdd} 10n {vdd} 11n 0 2u 0 2.001u {vdd})
rreset reset_src reset_n 1k
creset reset_n 0 5f
areset [reset_n] [reset_n_d] to_logic

* CONFIGURATION
* A deck that converts a shorter first frame sets seq_tint_first after
* including this file (the last .param wins).
.param seq_tint_first={seq_tint}
xtint9 tint9 config_bit_first value={seq_tint} first={seq_tint_first} bit=9
xtint8 tint8 config_bit_first value={seq_tint} first={seq_tint_first} bit=8
xtint7 tint7 config_bit_first value={seq_tint} first={seq_tint_first} bit=7
xtint6 tint6 config_bit_first value={seq_tint} first={seq_tint_first} bit=6
xtint5 tint5 config_bit_first value={seq_tint} first={seq_tint_first} bit=5
xtint4 tint4 config_bit_first value={seq_tint} first={seq_tint_first} bit=4
xtint3 tint3 config_bit_first value={seq_tint} first={seq_tint_first} bit=3
xtint2 tint2 config_bit_first value={seq_tint} first={seq_tint_first} bit=2
xtint1 tint1 config_bit_first value={seq_tint} first={seq_tint_first} bit=1
xtint0 tint0 config_bit_first value={seq_tint} first={seq_tint_first} bit=0
xtrim2 trim2 config_bit value={seq_trim} bit=2
xtrim1 trim1 config_bit value={seq_trim} bit=1
xtrim0 trim0 config_bit value={seq_trim} bit=0
xt3_6 t3_6 config_bit value={seq_t3} bit=6
xt3_5 t3_5 config_bit value={seq_t3} bit=5
xt3_4 t3_4 config_bit value={seq_t3} bit=4
xt3_3 t3_3 config_bit value={seq_t3} bit=3
xt3_2 t3_2 config_bit value={seq_t3} bit=2
xt3_1 t3_1 config_bit value={seq_t3} bit=1
xt3_0 t3_0 config_bit value={seq_t3} bit=0
xt5_4 t5_4 config_bit value={seq_t5} bit=4
xt5_3 t5_3 config_bit value={seq_t5} bit=3
xt5_2 t5_2 config_bit value={seq_t5} bit=2
xt5_1 t5_1 config_bit value={seq_t5} bit=1
xt5_0 t5_0 config_bit value={seq_t5} bit=0
xmask3 mask3 config_bit value={seq_mask} bit=3
xmask2 mask2 config_bit value={seq_mask} bit=2
xmask1 mask1 config_bit value={seq_mask} bit=1
xmask0 mask0 config_bit value={seq_mask} bit=0
xtestin test_in config_bit value={seq_test} bit=0

* SEQUENCER
* The first d_cosim port is the top bit of each vector.
.model sequencer d_cosim simulation="$ROOT/build/cosim/lumen_seq_cosim.so"
aseq [clk_d reset_n_d tint9 tint8 tint7 tint6 tint5 tint4 tint3 tint2 tint1 tint0
+ trim2 trim1 trim0 t3_6 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 t5_4 t5_3 t5_2 t5_1 t5_0
+ mask3 mask2 mask1 mask0 test_in]
+ [ref1_d rst_d sel4_d sel3_d sel2_d sel1_d trk1_d trk2_d clr_d xfer_d rd_d test_d phase2_d phase1_d phase0_d]
+ sequencer

* CONTROL OUTPUTS
* Each control leaves through 1 kOhm into a short wire.
.subckt control_out d a
adrive [d] [drive] to_analog
rwire drive a 1k
cwire a 0 5f
.ends
xref1 ref1_d ref1 control_out
xrst rst_d rst control_out
xsel4 sel4_d sel4 control_out
xsel3 sel3_d sel3 control_out
xsel2 sel2_d sel2 control_out
xsel1 sel1_d sel1 control_out
xtrk1 trk1_d trk1 control_out
xtrk2 trk2_d trk2 control_out
xclr clr_d clr control_out
xxfer xfer_d xfer control_out
xrd rd_d rd control_out
xtestout test_d test control_out

* END OF THE FIRST FRAME
* Reset is released at 2 us and the first frame starts 1.5 us later. The
* read ends when rd and xfer fall at the start of the next frame, and clr
* rises a clock later.
.csparam seq_frame_end={3.5e-6 + (30 + seq_t3 + seq_tint - seq_trim + seq_t5 + 3) * 1e-6}
