# Output noise after CDS from the spectra that the noise bench wrote
#
# The amplifier's noise reaches the result through the difference of the
# start sample (C1 on p1 - r1) and the end sample (cds - gamma p2), so both
# spectra are weighted by 4 sin^2(pi f T) and averaged. The end sample holds
# the clr switch's kT/C once. The buffer's noise at the read and the hold of
# its current source's gate are single samples and count in full. The
# leakage onto p1 integrates over the hold from t1 to the read.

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

# Mean of the CDS-weighted powers of one column of the start and end samples
proc sampled {f1 t1 f2 t2 column tint} {
    expr {0.5 * ([measure::cds_power $f1 [measure::column $t1 $column] $tint]
                 + [measure::cds_power $f2 [measure::column $t2 $column] $tint])}
}

proc mv {power} {
    expr {1e3 * sqrt($power)}
}

lassign [spectrum $folder t1] f1 t1
lassign [spectrum $folder t2] f2 t2
lassign [spectrum $folder buf] fb buf
lassign [spectrum $folder hold_p1] fh hold_p1
lassign [spectrum $folder hold_bg] fg hold_bg
lassign [spectrum $folder t2_dc10] fd t2_dc10
lassign [spectrum $folder t1_test] f1_test t1_test
lassign [spectrum $folder t2_test] f2_test t2_test
lassign [spectrum $folder t1_test_pd] f1_test_pd t1_test_pd
lassign [spectrum $folder t2_test_pd] f2_test_pd t2_test_pd
set values [measure::read_values [file join $folder bench_values.txt]]

# JUNCTIONS ON THE HELD NODES
# The same sums that sized the bench's shot sources, from the same tables.
set netlist [file join $folder cells.spice]
set gmin [dict get $values gmin]
set currents [dict create]
foreach {node table} {x op_phase4 pd1 op_phase4 p1 op_phase3} {
    set junctions [measure::junctions [file join $folder $table.txt] $netlist lumen_core $node $gmin xdut.xcore]
    foreach junction $junctions {
        puts [format "junction on %s: %s %s, diode %.2f fA, gidl %.3g fA" $node \
                  [dict get $junction device] [dict get {d drain s source} [dict get $junction terminal]] \
                  [expr {1e15 * [dict get $junction diode]}] [expr {1e15 * [dict get $junction gidl]}]]
    }
    dict set currents $node gross [measure::junction_gross $junctions]
    dict set currents $node net [measure::junction_net $junctions]
}
set pd_dark [dict get $values pd_dark]
if {$pd_dark <= 0} {
    error "the photodiode's dark current must be positive, not $pd_dark"
}

# SOURCE CHECKS
# The deck sized each source as 2kT/(qI) from its own look-up, which fails
# silently in ngspice, so the sizes are checked against the sums above. The
# sources on x and pd1 must also stand to the photodiode's own shot noise,
# on the same line, as their currents do.
set kelvin [dict get $values temp_k]
foreach node {x pd1 p1} {
    set expected [expr {2.0 * 1.380649e-23 * $kelvin / (1.602176634e-19 * [dict get $currents $node gross])}]
    if {abs([dict get $values rshot_$node] / $expected - 1.0) > 1e-4} {
        error "the shot source on $node is [dict get $values rshot_$node] Ohm, not $expected"
    }
}
set gamma [dict get $values gamma_cds]
if {$gamma <= 0.5 || $gamma > 1.0} {
    error "cds follows p2 by $gamma, which no load on cds gives"
}
foreach node {x pd1} {
    set measured [expr {([lindex [measure::column $t2 junction_$node] 0] / [lindex [measure::column $t2 pd] 0]) ** 2}]
    set expected [expr {[dict get $currents $node gross] / $pd_dark}]
    if {abs($measured / $expected - 1.0) > 0.02} {
        error "the shot source on $node gives $measured of the photodiode's noise power, not $expected"
    }
}

# SAMPLES ALONE
set t1_power [measure::plain_power $f1 [measure::column $t1 total]]
set t2_power [measure::plain_power $f2 [measure::column $t2 total]]

# CORRELATED DOUBLE SAMPLING
set amp_power [sampled $f1 $t1 $f2 $t2 total $tint]
set shot_power [sampled $f1 $t1 $f2 $t2 shot $tint]
set pd_power [sampled $f1 $t1 $f2 $t2 pd $tint]
set junction_x_power [sampled $f1 $t1 $f2 $t2 junction_x $tint]
set junction_pd1_power [sampled $f1 $t1 $f2 $t2 junction_pd1 $tint]
set clr_power [expr {0.5 * [measure::cds_power $f2 [measure::column $t2 clr] $tint]}]

# The bench's DC path must sit far below 1/tint: weakening it ten times may
# not move the figure.
set t2_cds [measure::cds_power $f2 [measure::column $t2 total] $tint]
set dc10_cds [measure::cds_power $fd [measure::column $t2_dc10 total] $tint]

# The hold on p1 lasts from t1 to the read, tint and a few microseconds.
set hold_p1_power [measure::cds_power $fh [measure::column $hold_p1 p1] $tint]

# SINGLE SAMPLES
# bg's sample is held through the read and reaches out with the read's gain.
set buf_hold_power [expr {[measure::plain_power $fg [measure::column $hold_bg total]] * [dict get $values bg_gain] ** 2}]
set buf_power [expr {[measure::plain_power $fb [measure::column $buf total]] + $buf_hold_power}]

set out_power [expr {$amp_power + $hold_p1_power + $buf_power}]

# TEST MODE
# The read and the hold on p1 are those of the normal frame.
set test_amp_power [sampled $f1_test $t1_test $f2_test $t2_test total $tint]
set test_pd_amp_power [sampled $f1_test_pd $t1_test_pd $f2_test_pd $t2_test_pd total $tint]
set test_power [expr {$test_amp_power + $hold_p1_power + $buf_power}]
set test_pd_power [expr {$test_pd_amp_power + $hold_p1_power + $buf_power}]

puts [format "out_mv = %.4f" [mv $out_power]]
puts [format "t1_mv = %.4f" [mv $t1_power]]
puts [format "t2_mv = %.4f" [mv $t2_power]]
puts [format "amp_cds_mv = %.4f" [mv $amp_power]]
puts [format "shot_mv = %.4f" [mv $shot_power]]
puts [format "shot_pd_mv = %.4f" [mv $pd_power]]
puts [format "shot_junction_x_mv = %.4f" [mv $junction_x_power]]
puts [format "shot_junction_pd1_mv = %.4f" [mv $junction_pd1_power]]
puts [format "hold_p1_mv = %.4f" [mv $hold_p1_power]]
puts [format "clr_mv = %.4f" [mv $clr_power]]
puts [format "buf_mv = %.4f" [mv $buf_power]]
puts [format "buf_hold_mv = %.4f" [mv $buf_hold_power]]
puts [format "dcpath_change_pct = %.3f" [expr {100.0 * abs(sqrt($dc10_cds / $t2_cds) - 1.0)}]]
puts [format "shot_share_pct = %.2f" [expr {100.0 * [measure::cds_power $f2 [measure::column $t2 shot] $tint] / $t2_cds}]]
puts [format "test_out_mv = %.4f" [mv $test_power]]
puts [format "test_pd_out_mv = %.4f" [mv $test_pd_power]]
puts [format "test_amp_cds_mv = %.4f" [mv $test_amp_power]]
puts [format "test_pd_amp_cds_mv = %.4f" [mv $test_pd_amp_power]]
foreach node {x pd1 p1} {
    puts [format "junction_%s_fa = %.2f" $node [expr {1e15 * [dict get $currents $node gross]}]]
    puts [format "junction_%s_net_fa = %.2f" $node [expr {1e15 * [dict get $currents $node net]}]]
}
puts [format "pd_dark_fa = %.2f" [expr {1e15 * $pd_dark}]]

# NOISE AGAINST THE PHOTODIODE'S DARK CURRENT
# The photodiode's shot term is linear in its current, so its part of the
# total is scaled from the bench's own dark current to each figure's.
foreach {name current} {5fa 5e-15 30fa 30e-15 100fa 100e-15 300fa 300e-15 1pa 1e-12 3pa 3e-12 10pa 10e-12} {
    puts [format "noise_dark_%s_mv = %.4f" $name [mv [expr {$out_power + $pd_power * ($current / $pd_dark - 1.0)}]]]
}
