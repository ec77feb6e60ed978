lumen linearity: 1 ms frames over the output swing

.param iph=0
.param seq_tint=1000 seq_trim=0 seq_t3=60 seq_t5=15 seq_mask=1 seq_test=0
.param cfb_nominal=10f
.csparam cfb_nominal={cfb_nominal}

.include channel_rig.spice
.include sequencer.spice
xpd1 pd1 0 lumen_pd iph={iph}
xpd4 pd4 0 lumen_pd iph=0
vtestsrc vtest_src 0 0.8

.include held_charge.spice

.control
save v(xdut.xcore.vo) v(xdut.cds) out ref1 trk1 trk2 clr rd xfer rst vdd

* Six photocurrents from dark to 0.75 V of ideal step on 10 fF, so the
* 0.6 V swing at the high capacitor corner (12.1 fF) lies inside the sweep.
echo "ideal step" > inl.dat
foreach current 0 1.5e-12 3e-12 4.5e-12 6e-12 7.5e-12
  alterparam iph = $current
  reset
  tran 0.2u $&seq_frame_end 0 0.5u
  .include measure_frame.spice
  let ideal_step = $current * (t2 - t1) / cfb_nominal
  echo "$&ideal_step $&step" >> inl.dat
  echo "iph $current: ideal $&ideal_step step $&step vo_peak $&vo_peak"
  destroy all
end
.endc
.end
