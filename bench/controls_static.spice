* Static control levels for one phase at a time, each through 1 kOhm

.param s_rst=0 s_sel=1 s_ref1=1 s_trk1=1 s_trk2=1 s_clr=1 s_xfer=0 s_rd=0 s_test=0

vrst rst_src 0 {s_rst*vdd}
vsel1 sel1_src 0 {s_sel*vdd}
vsel2 sel2_src 0 0
vsel3 sel3_src 0 0
vsel4 sel4_src 0 0
vref1 ref1_src 0 {s_ref1*vdd}
vtrk1 trk1_src 0 {s_trk1*vdd}
vtrk2 trk2_src 0 {s_trk2*vdd}
vclr clr_src 0 {s_clr*vdd}
vxfer xfer_src 0 {s_xfer*vdd}
vrd rd_src 0 {s_rd*vdd}
vtestmode test_src 0 {s_test*vdd}

rrst rst_src rst 1k
rsel1 sel1_src sel1 1k
rsel2 sel2_src sel2 1k
rsel3 sel3_src sel3 1k
rsel4 sel4_src sel4 1k
rref1 ref1_src ref1 1k
rtrk1 trk1_src trk1 1k
rtrk2 trk2_src trk2 1k
rclr clr_src clr 1k
rxfer xfer_src xfer 1k
rrd rd_src rd 1k
rtestmode test_src test 1k
