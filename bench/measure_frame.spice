* Control lines that read one frame of the last transient. They leave t1,
* t2, vo_t1, vo_t2, vo_peak, vo_read_kick, out_ref, out_result, cds_ref,
* cds_result, step (out_ref - out_result) and cds_step. The samples are
* taken by the switches on the fixed plates, ref1 opening at t1 and clr
* opening at t2, because the charge on C1 and C2 is fixed from then on.
* out_ref is read while clr still holds cds at vref with the buffer on,
* out_result at the end of the read. Between clr opening and the transfer p2
* and cds both float, and the follower's gate capacitance makes them drift,
* so out is not read there.

let half = 0.5 * v(vdd)[0]

* The frame must start from the channel's operating point: the bias lines
* settled on the levels that they follow through their filter resistors, and
* the loop closed by the reset switch (vo reads 0.35 to 0.47 V). Where ngspice
* finds no operating point by Newton, gmin or source stepping, it falls back
* on a transient of microseconds from zero, which leaves the filtered lines
* where the supply ramp carried them, or vo at a rail, without any error, and
* the frame would then read a wrong step. Such a run fails here instead.
* vbp1 follows ibias through M8, and vbp2 (which sets the amplifier's
* current) follows lg through M34. Each must lie within 4.3 mV of its level,
* which is kT/q ln 1.2 at 0 C, the gate step that moves a device's current by
* 20% in weak inversion with a slope factor of 1, the steepest case. The
* junction leakage on vbp2, mostly M38's drain, drops 2.3 mV across M34 at
* fast.
* The gaps start at 1 V, so a line that a deck does not save fails too.
* Every deck saves v(xdut.vbp1), ibias, v(xdut.vbp2) and v(xdut.xbias.lg).
let start_bias = 0
let start_vbp1_gap = 1
let start_vbp2_gap = 1
let start_vo = 0
let start_bias = v(vdd)[0] - v(xdut.vbp1)[0]
let start_vbp1_gap = v(xdut.vbp1)[0] - v(ibias)[0]
let start_vbp2_gap = v(xdut.vbp2)[0] - v(xdut.xbias.lg)[0]
let start_vo = v(xdut.xcore.vo)[0]
let start_vbp1_gap_mv = 1000 * start_vbp1_gap
let start_vbp2_gap_mv = 1000 * start_vbp2_gap
echo "start_vbp1_gap_mv = $&start_vbp1_gap_mv"
echo "start_vbp2_gap_mv = $&start_vbp2_gap_mv"
echo "start_vo_v = $&start_vo"
let start_wrong = 0
if abs(start_vbp1_gap) > 4.3e-3 or abs(start_vbp2_gap) > 4.3e-3
  let start_wrong = 1
end
if start_bias < 0.8 or start_bias > 1.4 or start_vo < 0.15 or start_vo > 0.75
  let start_wrong = 1
end
if start_wrong = 1
  echo "start_bias_v = $&start_bias"
  echo "operating_point_wrong = 1"
  quit 1
end
let rst_fall = -1
let t1 = -1
let trk1_fall = -1
let clr_fall = -1
let trk2_fall = -1
let xfer_rise = -1
let xfer_fall = -1
let clr_rise = -1
* A deck that reads a later frame sets frame_from to a time before its reset.
* The first frame is read from 1 us, after the controls have left their
* operating-point levels.
let measure_from = 1e-6
if $?frame_from
  let measure_from = $frame_from
end
meas tran rst_fall when v(rst)=$&half fall=1 td=$&measure_from
set after_reset = "$&rst_fall"
meas tran trk1_fall when v(trk1)=$&half fall=1 td=$after_reset
meas tran t1 when v(ref1)=$&half fall=1 td=$after_reset
meas tran clr_fall when v(clr)=$&half fall=1 td=$after_reset
meas tran trk2_fall when v(trk2)=$&half fall=1 td=$after_reset
let t2 = clr_fall
* xfer also rises for the buffer's reference sample in phase 1, so its
* rise is taken after t2.
set after_sample = "$&clr_fall"
meas tran xfer_rise when v(xfer)=$&half rise=1 td=$after_sample
set after_transfer = "$&xfer_rise"
meas tran xfer_fall when v(xfer)=$&half fall=1 td=$after_transfer
meas tran clr_rise when v(clr)=$&half rise=1 td=$after_transfer
let rd_rise = -1
meas tran rd_rise when v(rd)=$&half rise=1 td=$after_reset

* A missed edge keeps -1, and the run must fail rather than read a wrong time.
compose edges values rst_fall t1 trk1_fall clr_fall trk2_fall xfer_rise clr_rise xfer_fall rd_rise
let missing = length(edges) * mean(edges lt 0)
if missing > 0
  echo "frame_events_missing = $&missing"
  quit 1
end

let at_ref = clr_fall - 0.1e-6
let at_result = xfer_fall - 0.2e-6
meas tran vo_t1 find v(xdut.xcore.vo) at=$&t1
meas tran vo_t2 find v(xdut.xcore.vo) at=$&t2
* Switching the buffer on kicks vo for some nanoseconds through C2 (the
* follower's source steps onto the 1 pF load while clr holds cds), so the
* range check takes the peak of the ramp before rd rises and vo at t2, and
* the kick is printed apart.
let before_read = rd_rise - 0.1e-6
meas tran vo_ramp_peak max v(xdut.xcore.vo) from=$&rst_fall to=$&before_read
meas tran vo_read_peak max v(xdut.xcore.vo) from=$&rd_rise to=$&t2
let vo_peak = vo_ramp_peak
if vo_t2 > vo_peak
  let vo_peak = vo_t2
end
let vo_read_kick = vo_read_peak - vo_t2
meas tran out_ref find v(out) at=$&at_ref
meas tran out_result find v(out) at=$&at_result
meas tran cds_ref find v(xdut.cds) at=$&at_ref
meas tran cds_result find v(xdut.cds) at=$&at_result
let step = out_ref - out_result
let cds_step = cds_ref - cds_result
