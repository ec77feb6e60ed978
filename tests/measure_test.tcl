# Known-answer tests of scripts/measure.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]

source [file join $here check.tcl]
set pi [expr {acos(-1.0)}]

proc log_grid {start stop per_decade} {
    set points {}
    set count [expr {int(round(log10($stop / $start) * $per_decade))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend points [expr {$start * 10.0 ** (double($k) / $per_decade)}]
    }
    return $points
}

# WHITE NOISE THROUGH CDS
set grid [log_grid 1.0 1e6 20]
set flat [lmap f $grid {expr {1e-6}}]
set tint 1e-3
set fstop [lindex $grid end]
set expected [expr {1e-12 * (2.0 * ($fstop - 1.0) - (sin(2.0 * $pi * $fstop * $tint) - sin(2.0 * $pi * $tint)) / ($pi * $tint))}]
check "white noise, cds weight" {[close_to [measure::cds_power $grid $flat $tint] $expected 1e-9]}
check "white noise, cds doubles one sample" {[close_to [measure::cds_power $grid $flat $tint] [expr {2.0 * [measure::plain_power $grid $flat]}] 1e-3]}
check "white noise, plain" {[close_to [measure::plain_power $grid $flat] [expr {1e-12 * ($fstop - 1.0)}] 1e-9]}

# SHOT NOISE INTEGRATED ON A CAPACITOR
# A white current 2qI on C gives a density sqrt(2qI)/(2 pi f C); through
# CDS over T its variance is qIT/C^2.
set charge 1.602e-19
set current 0.46e-12
set capacitance 8.2e-15
set grid [log_grid 0.01 1e8 40]
set shot [lmap f $grid {expr {sqrt(2.0 * $charge * $current) / (2.0 * $pi * $f * $capacitance)}}]
set expected [expr {$charge * $current * $tint / $capacitance ** 2}]
check "shot noise over 1 ms" {[close_to [measure::cds_power $grid $shot $tint] $expected 0.02]}
set expected_short [expr {$charge * $current * 40e-6 / $capacitance ** 2}]
check "shot noise over 40 us" {[close_to [measure::cds_power $grid $shot 40e-6] $expected_short 0.02]}

# LINEARITY
set inputs {0.0 0.1 0.2 0.3 0.4 0.5}
set line [lmap x $inputs {expr {2.0 * $x}}]
check "straight line" {[measure::inl_pct $inputs $line 0.6] < 1e-9}
set bowed {0.0 0.2030 0.4 0.5940 0.8 1.0}
check "worst of two errors, larger second" {[close_to [measure::inl_pct $inputs $bowed 0.6] 1.0 1e-6]}
set bowed {0.0 0.1940 0.4 0.6030 0.8 1.0}
check "worst of two errors, larger first" {[close_to [measure::inl_pct $inputs $bowed 0.6] 1.0 1e-6]}
check "falling output" {[close_to [measure::inl_pct $inputs [lmap y $bowed {expr {0.8 - $y}}] 0.6] 1.0 1e-6]}
check "points in any order" {[close_to [measure::inl_pct [lreverse $inputs] [lreverse $bowed] 0.6] 1.0 1e-6]}

# BAD INPUT
set cases [file join $here cases]
check "missing file" {[fails {measure::read_table [file join $cases no_such_file.dat]}]}
check "word among numbers" {[fails {measure::read_table [file join $cases spectrum_garbled.dat]}]}
check "short row" {[fails {measure::read_table [file join $cases spectrum_short_row.dat]}]}
check "header only" {[fails {measure::read_table [file join $cases spectrum_empty.dat]}]}
set table [measure::read_table [file join $cases spectrum_good.dat]]
check "good table" {[llength [measure::column $table frequency]] == 4}
check "missing column" {[fails {measure::column $table onoise_spectrum}]}
check "falling frequencies" {[fails {measure::plain_power {1 10 5} {1 1 1}}]}
check "too few points" {[fails {measure::inl_pct {0 1} {0 1} 0.6}]}
check "zero swing" {[fails {measure::inl_pct $inputs $line 0}]}

# POST SCRIPTS ON SYNTHETIC RUNS
proc write_table {path header rows} {
    set handle [open $path w]
    puts $handle $header
    foreach row $rows { puts $handle $row }
    close $handle
}

proc run_post {script args} {
    global here
    set code [catch {exec tclsh [file join $here .. scripts $script] {*}$args 2>@1} output]
    return [list $code $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} { return $value }
    return ""
}

set run [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_test_[pid]]
file delete -force $run
file mkdir $run

write_table [file join $run inl.dat] "ideal step" {"0 0" "0.1 0.1" "0.2 0.206" "0.3 0.3" "0.6 0.6"}
lassign [run_post inl_post.tcl $run] code output
check "inl post, 1% bump" {$code == 0 && abs([figure $output inl_pct] - 1.0) < 1e-3}

file delete [file join $run inl.dat]
lassign [run_post inl_post.tcl $run] code output
check "inl post, missing file fails" {$code != 0}

# White spectra of 1 uV/rtHz from 1 Hz to 1 MHz: each plain integral is
# 1e-12 * (1e6 - 1), and the CDS weight doubles it.
set rows {}
foreach f [log_grid 1.0 1e6 20] { lappend rows "$f 1e-6 0" }
write_table [file join $run t1.dat] "frequency total shot" $rows
write_table [file join $run t2.dat] "frequency total shot" $rows
# The test-mode spectra with a photodiode are twice as large in amplitude.
set single {}
set double {}
foreach f [log_grid 1.0 1e6 20] {
    lappend single "$f 1e-6"
    lappend double "$f 2e-6"
}
foreach name {t2_dc10 clr buf t1_test t2_test} {
    write_table [file join $run $name.dat] "frequency total" $single
}
foreach name {t1_test_pd t2_test_pd} {
    write_table [file join $run $name.dat] "frequency total" $double
}
lassign [run_post noise_post.tcl 1e-3 $run] code output
set plain [expr {1e-12 * (1e6 - 1.0)}]
set cds [measure::cds_power [log_grid 1.0 1e6 20] [lmap f [log_grid 1.0 1e6 20] {expr {1e-6}}] 1e-3]
set expected [expr {1e3 * sqrt($cds + 2.0 * $plain)}]
check "noise post, white spectra" {$code == 0 && abs([figure $output out_mv] / $expected - 1.0) < 1e-3}
check "noise post, one sample" {abs([figure $output t1_mv] / (1e3 * sqrt($plain)) - 1.0) < 1e-3}
check "noise post, unchanged DC path" {[figure $output dcpath_change_pct] == 0}
check "noise post, test mode as the frame" {abs([figure $output test_out_mv] / $expected - 1.0) < 1e-3}
check "noise post, test mode with a photodiode" {abs([figure $output test_pd_out_mv] / (1e3 * sqrt(4.0 * $cds + 2.0 * $plain)) - 1.0) < 1e-3}

write_table [file join $run buf.dat] "frequency total" {"1 1e-6" "10 oops" "100 1e-6"}
lassign [run_post noise_post.tcl 1e-3 $run] code output
check "noise post, garbled spectrum fails" {$code != 0}
lassign [run_post noise_post.tcl 0 $run] code output
check "noise post, no integration time fails" {$code != 0}
file delete -force $run

# CROSSINGS REPORT
source [file join $here .. scripts crossings.tcl]
set cases [file join $here cases crossings]
set corners [crossings::corners [file join $cases crossings.toml]]
check "crossings, corners in order" {[lmap corner $corners {dict get $corner name}] eq {corner_a corner_b}}
check "crossings, corner keys" {[dict get [lindex $corners 0] vdd] == 1.7 && [dict get [lindex $corners 0] res] eq "low"}
check "crossings, configuration without corners fails" {[fails {crossings::corners [file join $cases corner_a switch.log]}]}

set run [crossings::read_log [file join $cases corner_a switch.log]]
check "crossings, rows of a run" {[dict get $run rows] eq {reset_leakage met {20.9882 fA (at most 150) at corner_a} select_leakage missed {42.1 fA (at most 30) at corner_a}}}
check "crossings, figures from the ngspice log" {[dict get [dict get $run figures] sel_leak_low_fa] == 42.1}
check "crossings, a missed row still ran" {[dict get $run status] eq "ran" && [dict get $run exit] == 1}
check "crossings, log without exit line fails" {[dict get [crossings::read_log [file join $cases corner_a amp.log]] status] eq "failed"}
check "crossings, missing log fails" {[dict get [crossings::read_log [file join $cases corner_b switch.log]] why] eq "no log"}

set report [crossings::report $cases [file join $cases crossings.toml] {switch amp}]
check "crossings, missed row listed" {[string first "- select_leakage at corner_a (switch)" $report] >= 0}
check "crossings, cut log listed as failed" {[string first "- amp at corner_a: log cut short" $report] >= 0}
check "crossings, missing run listed as failed" {[string first "- switch at corner_b: no log" $report] >= 0}
check "crossings, met row in the table" {[string first "| switch | corner_a | reset_leakage | met |" $report] >= 0}

finish measure
