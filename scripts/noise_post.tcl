# Output noise after CDS from the spectra that the noise bench wrote
#
# The amplifier's noise reaches the result through the difference of the
# samples at t1 and t2, so its spectrum is weighted by 4 sin^2(pi f T). The
# clr switch's sample on cds and the buffer's noise at the read are single
# samples and count in full.

source [file join [file dirname [info script]] measure.tcl]

set tint [lindex $argv 0]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [lindex $argv 1]}]
if {![string is double -strict $tint] || $tint <= 0} {
    error "usage: noise_post.tcl TINT ?FOLDER?"
}

proc spectrum {folder name} {
    set table [measure::read_table [file join $folder $name.dat]]
    return [list [measure::column $table frequency] $table]
}

lassign [spectrum $folder t1] f1 t1
lassign [spectrum $folder t2] f2 t2
lassign [spectrum $folder clr] fc clr
lassign [spectrum $folder buf] fb buf
lassign [spectrum $folder t2_dc10] fd t2_dc10
lassign [spectrum $folder t1_test] f1_test t1_test
lassign [spectrum $folder t2_test] f2_test t2_test
lassign [spectrum $folder t1_test_pd] f1_test_pd t1_test_pd
lassign [spectrum $folder t2_test_pd] f2_test_pd t2_test_pd

# SAMPLES ALONE
set t1_power [measure::plain_power $f1 [measure::column $t1 total]]
set t2_power [measure::plain_power $f2 [measure::column $t2 total]]

# CORRELATED DOUBLE SAMPLING
set amp_power [expr {0.5 * ([measure::cds_power $f1 [measure::column $t1 total] $tint] + [measure::cds_power $f2 [measure::column $t2 total] $tint])}]
set shot_power [measure::cds_power $f2 [measure::column $t2 shot] $tint]

# The bench's DC path must sit far below 1/tint: weakening it ten times may
# not move the figure.
set t2_cds [measure::cds_power $f2 [measure::column $t2 total] $tint]
set dc10_cds [measure::cds_power $fd [measure::column $t2_dc10 total] $tint]

# The shot share is of the CDS-weighted t2 spectrum.

# SINGLE SAMPLES
set clr_power [measure::plain_power $fc [measure::column $clr total]]
set buf_power [measure::plain_power $fb [measure::column $buf total]]

set out_power [expr {$amp_power + $clr_power + $buf_power}]

# TEST MODE
# The clr and read samples are those of the normal frame.
set test_amp_power [expr {0.5 * ([measure::cds_power $f1_test [measure::column $t1_test total] $tint]
                                 + [measure::cds_power $f2_test [measure::column $t2_test total] $tint])}]
set test_pd_amp_power [expr {0.5 * ([measure::cds_power $f1_test_pd [measure::column $t1_test_pd total] $tint]
                                    + [measure::cds_power $f2_test_pd [measure::column $t2_test_pd total] $tint])}]
set test_power [expr {$test_amp_power + $clr_power + $buf_power}]
set test_pd_power [expr {$test_pd_amp_power + $clr_power + $buf_power}]

puts [format "out_mv = %.4f" [expr {1e3 * sqrt($out_power)}]]
puts [format "t1_mv = %.4f" [expr {1e3 * sqrt($t1_power)}]]
puts [format "t2_mv = %.4f" [expr {1e3 * sqrt($t2_power)}]]
puts [format "amp_cds_mv = %.4f" [expr {1e3 * sqrt($amp_power)}]]
puts [format "shot_mv = %.4f" [expr {1e3 * sqrt($shot_power)}]]
puts [format "clr_mv = %.4f" [expr {1e3 * sqrt($clr_power)}]]
puts [format "buf_mv = %.4f" [expr {1e3 * sqrt($buf_power)}]]
puts [format "dcpath_change_pct = %.3f" [expr {100.0 * abs(sqrt($dc10_cds / $t2_cds) - 1.0)}]]
puts [format "shot_share_pct = %.2f" [expr {100.0 * $shot_power / $t2_cds}]]
puts [format "test_out_mv = %.4f" [expr {1e3 * sqrt($test_power)}]]
puts [format "test_pd_out_mv = %.4f" [expr {1e3 * sqrt($test_pd_power)}]]
puts [format "test_amp_cds_mv = %.4f" [expr {1e3 * sqrt($test_amp_power)}]]
puts [format "test_pd_amp_cds_mv = %.4f" [expr {1e3 * sqrt($test_pd_amp_power)}]]
