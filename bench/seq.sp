lumen_seq bench: sequencer through d_cosim, one and a half frames

.param seq_tint=40 seq_trim=0 seq_t3=40 seq_t5=15 seq_mask=3 seq_test=0

vdd vdd 0 {vdd}
.include sequencer.spice

.control
set num_threads=1
save ref1 rst sel4 sel3 sel2 sel1 trk1 trk2 clr xfer rd test vdd
tran 10n 200u 0 100n
let half = 0.5 * v(vdd)[0]
set half = "$&half"

* EDGES OF THE FIRST FRAME
* Each measure starts from -1, so an event that is never found stays visible.
let rst_rise = -1
let rst_fall = -1
let t1 = -1
let trk1_fall = -1
let ref1_rise = -1
let t2 = -1
let trk2_fall = -1
let rd_rise = -1
let clr_fall = -1
let xfer_rise = -1
let xfer_fall = -1
let clr_rise = -1
let trk2_rise = -1
let read_end = -1
let sel1_rise = -1
let sel2_rise = -1
let sel1_fall = -1
let rst_fall2 = -1
let trk1_rise = -1
let trk1_rise2 = -1
* rst is high while the sequencer is held in reset, so the first frame
* shows only its fall, and the length of rst is taken in the second frame.
* The controls leave their operating-point levels for a few nanoseconds at
* the start, so edges are taken from 1 us on.
meas tran rst_fall when v(rst)=$half fall=1 td=1u
meas tran t1 when v(ref1)=$half fall=1 td=1u
meas tran trk1_fall when v(trk1)=$half fall=1 td=1u
set after_t1 = "$&t1"
meas tran ref1_rise when v(ref1)=$half rise=1 td=$after_t1
meas tran trk2_fall when v(trk2)=$half fall=1 td=1u
* rd and xfer also rise for the buffer's reference sample in phase 1, so
* their edges are taken after t1.
meas tran rd_rise when v(rd)=$half rise=1 td=$after_t1
meas tran clr_fall when v(clr)=$half fall=1 td=1u
let t2 = clr_fall
meas tran xfer_rise when v(xfer)=$half rise=1 td=$after_t1
set after_read = "$&xfer_rise"
meas tran xfer_fall when v(xfer)=$half fall=1 td=$after_read
meas tran clr_rise when v(clr)=$half rise=1 td=$after_read
meas tran trk2_rise when v(trk2)=$half rise=1 td=$after_read
meas tran read_end when v(rd)=$half fall=1 td=$after_read
meas tran sel1_rise when v(sel1)=$half rise=1 td=1u
meas tran sel1_fall when v(sel1)=$half fall=1 td=1u
meas tran sel2_rise when v(sel2)=$half rise=1 td=1u
meas tran rst_rise when v(rst)=$half rise=1 td=$after_t1
set second_frame = "$&rst_rise"
meas tran rst_fall2 when v(rst)=$half fall=1 td=$second_frame
meas tran trk1_rise when v(trk1)=$half rise=1 td=1u
meas tran trk1_rise2 when v(trk1)=$half rise=2 td=1u

compose edges values rst_fall t1 trk1_fall ref1_rise trk2_fall rd_rise clr_fall xfer_rise xfer_fall clr_rise trk2_rise read_end sel1_rise sel1_fall sel2_rise rst_rise rst_fall2 trk1_rise trk1_rise2
let events_missing = length(edges) * mean(edges lt 0)
echo "seq_events_missing = $&events_missing"

* TIMES
let t1_us = t1 * 1e6
let t2_us = t2 * 1e6
let tint_us = (t2 - t1) * 1e6
let t3_us = (t1 - rst_fall) * 1e6
let rst_us = (rst_fall2 - rst_rise) * 1e6
let rd_rise_us = rd_rise * 1e6
let clr_fall_us = clr_fall * 1e6
let xfer_rise_us = xfer_rise * 1e6
let read_end_us = read_end * 1e6
let frame_us = (trk1_rise2 - trk1_rise) * 1e6
echo "t1_us = $&t1_us"
echo "t2_us = $&t2_us"
echo "tint_us = $&tint_us"
echo "t3_us = $&t3_us"
echo "rst_us = $&rst_us"
echo "rd_rise_us = $&rd_rise_us"
echo "clr_fall_us = $&clr_fall_us"
echo "xfer_rise_us = $&xfer_rise_us"
echo "read_end_us = $&read_end_us"
echo "frame_us = $&frame_us"

* ORDER
* Each sample is taken by the switch on the fixed plate (ref1 at t1, clr at
* t2), and the switch on vo must open after it. ref1 closes again before
* the transfer.
let rd_to_clr_us = (clr_fall - rd_rise) * 1e6
let trk1_after_ref1_us = (trk1_fall - t1) * 1e6
let trk2_after_clr_us = (trk2_fall - clr_fall) * 1e6
let ref1_before_xfer_us = (xfer_rise - ref1_rise) * 1e6
compose order values trk1_after_ref1_us trk2_after_clr_us ref1_before_xfer_us
let sample_order_us = vecmin(order)
let xfer_after_clr_us = (xfer_rise - clr_fall) * 1e6
let phase5_us = (clr_rise - t2) * 1e6
let xfer_after_clr_rise_us = (xfer_fall - clr_rise) * 1e6
let rd_after_clr_us = (read_end - clr_rise) * 1e6
let rd_high_us = (read_end - rd_rise) * 1e6
echo "trk1_after_ref1_us = $&trk1_after_ref1_us"
echo "trk2_after_clr_us = $&trk2_after_clr_us"
echo "ref1_before_xfer_us = $&ref1_before_xfer_us"
echo "sample_order_us = $&sample_order_us"
echo "rd_to_clr_us = $&rd_to_clr_us"
echo "xfer_after_clr_us = $&xfer_after_clr_us"
echo "phase5_us = $&phase5_us"
echo "xfer_after_clr_rise_us = $&xfer_after_clr_rise_us"
let trk2_after_xfer_us = (trk2_rise - xfer_rise) * 1e6
echo "trk2_after_xfer_us = $&trk2_after_xfer_us"
echo "rd_after_clr_us = $&rd_after_clr_us"
echo "rd_high_us = $&rd_high_us"

* SELECTION
* Every change of the sel code must fall while rst is high, and exactly one bit is high at each read.
let code = (v(sel1) gt $half) + 2 * (v(sel2) gt $half) + 4 * (v(sel3) gt $half) + 8 * (v(sel4) gt $half)
let points = length(code)
let change = abs(code[1,points-1] - code[0,points-2]) gt 0.5
let reset_low = v(rst)[1,points-1] lt $half
let sel_changes_outside_reset = length(change) * mean(change * reset_low)
let sel_changes = length(change) * mean(change)
let ones = (v(sel1) gt $half) + (v(sel2) gt $half) + (v(sel3) gt $half) + (v(sel4) gt $half)
let reading = v(rd) gt $half
let sel_not_one_hot_at_read = length(ones) * mean(reading * (abs(ones - 1) gt 0.5))
let test_high = length(code) * mean(v(test) gt $half)
echo "sel_changes_outside_reset = $&sel_changes_outside_reset"
echo "sel_changes = $&sel_changes"
echo "sel_not_one_hot_at_read = $&sel_not_one_hot_at_read"
echo "test_high_points = $&test_high"
let sel1_on_us = sel1_rise * 1e6
let sel1_off_us = sel1_fall * 1e6
let sel2_on_us = sel2_rise * 1e6
echo "sel1_on_us = $&sel1_on_us"
echo "sel1_off_us = $&sel1_off_us"
echo "sel2_on_us = $&sel2_on_us"
.endc

.end
