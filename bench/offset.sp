lumen dark output after CDS, 40 us, one mismatch sample

* Draws the kit's mismatch models for each sample.
.param mc_mm_switch=1
.param seq_tint=40 seq_trim=0 seq_t3=60 seq_t5=15 seq_mask=1 seq_test=0

.include channel_rig.spice
.include sequencer.spice
xpd1 pd1 0 lumen_pd iph=0
xpd4 pd4 0 lumen_pd iph=0
vtestsrc vtest_src 0 0.8

.include held_charge.spice

.control
save v(xdut.xcore.vo) v(xdut.vbp1) ibias v(xdut.vbp2) v(xdut.xbias.lg) v(xdut.cds) out ref1 trk1 trk2 clr rd xfer rst vdd vref
tran 0.2u $&seq_frame_end 0 0.5u
.include measure_frame.spice
meas tran vref_at_result find v(vref) at=$&at_result
let dark = 1e3 * (out_result - vref_at_result)
let cds_offset = 1e3 * (cds_result - vref_at_result)
echo "cds_offset_mv = $&cds_offset"
echo "dark_mv = $&dark"
.endc
.end
