* Control lines that read one frame of the last transient. They leave t1,
* t2, vo_t1, vo_t2, vo_peak, out_ref, out_result, cds_ref, cds_result,
* step (out_ref - out_result) and cds_step. out_ref is read while clr still
* holds cds at vref with the buffer on, out_result at the end of the read.

let half = 0.5 * v(vdd)[0]
let rst_fall = -1
let t1 = -1
let t2 = -1
let clr_fall = -1
let xfer_rise = -1
let xfer_fall = -1
meas tran rst_fall when v(rst)=$&half fall=1
meas tran t1 when v(trk1)=$&half fall=1
meas tran t2 when v(trk2)=$&half fall=1
meas tran clr_fall when v(clr)=$&half fall=1
meas tran xfer_rise when v(xfer)=$&half rise=1
set after_transfer = "$&xfer_rise"
meas tran xfer_fall when v(xfer)=$&half fall=1 td=$after_transfer

* A missed edge keeps -1, and the run must fail rather than read a wrong time.
compose edges values rst_fall t1 t2 clr_fall xfer_rise xfer_fall
let missing = length(edges) * mean(edges lt 0)
if missing > 0
  echo "frame_events_missing = $&missing"
  quit 1
end

let at_ref = clr_fall - 0.1e-6
let at_result = xfer_fall - 0.2e-6
meas tran vo_t1 find v(xdut.xcore.vo) at=$&t1
meas tran vo_t2 find v(xdut.xcore.vo) at=$&t2
meas tran vo_peak max v(xdut.xcore.vo) from=$&rst_fall to=$&t2
meas tran out_ref find v(out) at=$&at_ref
meas tran out_result find v(out) at=$&at_result
meas tran cds_ref find v(xdut.cds) at=$&at_ref
meas tran cds_result find v(xdut.cds) at=$&at_result
let step = out_ref - out_result
let cds_step = cds_ref - cds_result
