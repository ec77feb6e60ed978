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

# NETLIST LOOKUP AND JUNCTIONS
# A core with an nfet from x to pd1, a pfet balancing x from vref with GISL,
# an nfet on p1, one device elsewhere, and a second subcircuit that also has
# a node x. Junction currents are in fA, gmin 1 pS.
proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

write_text [file join $run cells.spice] [join {
    "* The cells of bench noise"
    ".subckt lumen_core x pd1 p1 vo vref vdd vss"
    "X1 x g1 pd1 vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42"
    "+ as=0.1218 ps=1.42 w=0.42 l=0.5"
    "X2 vref vref x vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5"
    "X3 p1 g3 vo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
    "X4 x vo sky130_fd_pr__cap_mim_m3_1 l=1.96 w=1.96"
    "X5 a b c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
    ".ends"
    ".subckt other x y vss"
    "XM1 x y vss vss sky130_fd_pr__nfet_01v8 w=1 l=1"
    ".ends"
} "\n"]\n
set netlist [file join $run cells.spice]
set device1 m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8
set device2 m.xdut.xcore.x2.msky130_fd_pr__pfet_01v8
set device3 m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8
check "lookup, every fet of the subcircuit" {[llength [measure::fets $netlist lumen_core xdut.xcore]] == 4}
check "lookup, drains on x" {[measure::devices_at $netlist lumen_core x d xdut.xcore] eq [list $device1]}
check "lookup, sources on x across a continuation" {[measure::devices_at $netlist lumen_core pd1 s xdut.xcore] eq [list $device1]}
check "lookup, by gate" {[measure::devices_at $netlist lumen_core vref g xdut.xcore] eq [list $device2]}
check "lookup, missing subcircuit fails" {[fails {measure::fets $netlist lumen_cor xdut.xcore}]}
check "lookup, bad terminal fails" {[fails {measure::devices_at $netlist lumen_core x b xdut.xcore}]}

# device ibd ibs vbs vds igidl igisl gbd gbs, with gmin times each junction
# voltage in the currents as BSIM4 reports them
set phase4 [list \
    "$device1 [expr {-100e-15 - 0.4e-12}] [expr {-60e-15 - 0.4e-12}] -0.4 0 0 0 1e-12 1e-12" \
    "$device2 [expr {-70e-15 - 1.0e-12}] [expr {-80e-15 - 1.4e-12}] -1.4 -0.4 0 20e-15 1e-12 1e-12" \
    "$device3 [expr {-30e-15 - 0.4e-12}] [expr {-30e-15 - 0.4e-12}] -0.4 0 0 0 1e-12 1e-12" \
    "m.xdut.xcore.x5.msky130_fd_pr__nfet_01v8 0 0 0 0 0 0 1e-12 1e-12"]
write_text [file join $run op_phase4.txt] "\n[join $phase4 \n]\n"
write_text [file join $run op_phase3.txt] "\n[join $phase4 \n]\n"
set junctions [measure::junctions [file join $run op_phase4.txt] $netlist lumen_core x 1e-12 xdut.xcore]
check "junctions, two on x" {[llength $junctions] == 2}
check "junctions, gross is the sum of magnitudes" {[close_to [measure::junction_gross $junctions] 200e-15 1e-9]}
check "junctions, opposing currents cancel in the net" {abs([measure::junction_net $junctions]) < 1e-27}
check "junctions, the pfet's GISL flows into the node" {[close_to [dict get [lindex $junctions 1] gidl] 20e-15 1e-9]}
check "junctions, source side" {[close_to [measure::junction_gross [measure::junctions [file join $run op_phase4.txt] $netlist lumen_core pd1 1e-12 xdut.xcore]] 60e-15 1e-9]}
check "junctions, wrong gmin fails" {[fails {measure::junctions [file join $run op_phase4.txt] $netlist lumen_core x 1e-15 xdut.xcore}]}
check "junctions, node without junctions fails" {[fails {measure::junctions [file join $run op_phase4.txt] $netlist lumen_core vo2 1e-12 xdut.xcore}]}
write_text [file join $run op_short.txt] "$device1 1 2 3\n"
check "junctions, short row fails" {[fails {measure::junctions [file join $run op_short.txt] $netlist lumen_core x 1e-12 xdut.xcore}]}

write_text [file join $run values.txt] "gmin = 1e-12\npd_dark = 5E-14\n"
check "values, read" {[dict get [measure::read_values [file join $run values.txt]] pd_dark] == 5e-14}
write_text [file join $run values.txt] "gmin = 1e-12\nrshot_x = \n"
check "values, empty value fails" {[fails {measure::read_values [file join $run values.txt]}]}

# NOISE POST
# White spectra of 1 uV/rtHz from 1 Hz to 1 MHz: each plain integral is
# 1e-12 * (1e6 - 1), and the CDS weight doubles it. The photodiode's part
# is 0.1 uV/rtHz for 50 fA, and the junction sources stand to it as their
# currents of 200 fA on x and 60 fA on pd1 do.
set grid [log_grid 1.0 1e6 20]
set pd 1e-7
set on_x [expr {$pd * sqrt(4.0)}]
set on_pd1 [expr {$pd * sqrt(1.2)}]
set shot [expr {sqrt($pd ** 2 + $on_x ** 2 + $on_pd1 ** 2)}]
set rows {}
foreach f $grid { lappend rows "$f 1e-6 $shot $pd $on_x $on_pd1 2e-7" }
write_table [file join $run t1.dat] "frequency total shot pd junction_x junction_pd1 clr" $rows
write_table [file join $run t2.dat] "frequency total shot pd junction_x junction_pd1 clr" $rows
# The test-mode spectra with a photodiode are twice as large in amplitude.
set single {}
set double {}
foreach f $grid {
    lappend single "$f 1e-6"
    lappend double "$f 2e-6"
}
foreach name {t2_dc10 buf hold_bg t1_test t2_test} {
    write_table [file join $run $name.dat] "frequency total" $single
}
write_table [file join $run hold_p1.dat] "frequency p1" $single
foreach name {t1_test_pd t2_test_pd} {
    write_table [file join $run $name.dat] "frequency total" $double
}
proc source_ohms {current} {
    expr {2.0 * 1.380649e-23 * 300.0 / (1.602176634e-19 * $current)}
}
set values "gmin = 1e-12\ntemp_k = 300\npd_dark = 5e-14\nbg_gain = 2\ngamma_cds = 0.97\n"
append values "rshot_x = [source_ohms 200e-15]\nrshot_pd1 = [source_ohms 60e-15]\nrshot_p1 = [source_ohms 30e-15]\n"
write_text [file join $run bench_values.txt] $values
lassign [run_post noise_post.tcl 1e-3 $run] code output
set plain [expr {1e-12 * (1e6 - 1.0)}]
set cds [measure::cds_power $grid [lmap f $grid {expr {1e-6}}] 1e-3]
set pd_power [expr {1e-2 * $cds}]
set expected [expr {1e3 * sqrt(2.0 * $cds + 5.0 * $plain)}]
check "noise post, white spectra" {$code == 0 && abs([figure $output out_mv] / $expected - 1.0) < 1e-3}
check "noise post, one sample" {abs([figure $output t1_mv] / (1e3 * sqrt($plain)) - 1.0) < 1e-3}
check "noise post, buffer with its held gate" {abs([figure $output buf_mv] / (1e3 * sqrt(5.0 * $plain)) - 1.0) < 1e-3}
check "noise post, hold on p1 over tint" {abs([figure $output hold_p1_mv] / (1e3 * sqrt($cds)) - 1.0) < 1e-3}
check "noise post, clr's part of the end sample" {abs([figure $output clr_mv] / (1e3 * sqrt(0.02 * $cds)) - 1.0) < 1e-3}
check "noise post, shot noise on x" {abs([figure $output shot_mv] / (1e3 * sqrt(6.2 * $pd_power)) - 1.0) < 1e-3}
check "noise post, junctions on x" {abs([figure $output shot_junction_x_mv] / (1e3 * sqrt(4.0 * $pd_power)) - 1.0) < 1e-3}
check "noise post, unchanged DC path" {[figure $output dcpath_change_pct] == 0}
check "noise post, test mode as the frame" {abs([figure $output test_out_mv] / $expected - 1.0) < 1e-3}
check "noise post, test mode with a photodiode" {abs([figure $output test_pd_out_mv] / (1e3 * sqrt(5.0 * $cds + 5.0 * $plain)) - 1.0) < 1e-3}
check "noise post, gross current on x" {abs([figure $output junction_x_fa] - 200.0) < 1e-6}
check "noise post, net current on x" {abs([figure $output junction_x_net_fa]) < 1e-6}
check "noise post, one junction line a junction" {[regexp -all -line {^junction on } $output] == 4}
set at_1pa [expr {1e3 * sqrt(2.0 * $cds + 5.0 * $plain + $pd_power * (1e-12 / 5e-14 - 1.0))}]
check "noise post, dark current of 1 pA" {abs([figure $output noise_dark_1pa_mv] / $at_1pa - 1.0) < 1e-3}
check "noise post, dark current of the bench" {abs([figure $output noise_dark_5fa_mv] / [figure $output out_mv] - 1.0) < 0.05}

write_text [file join $run bench_values.txt] [string map [list [source_ohms 200e-15] [source_ohms 100e-15]] $values]
lassign [run_post noise_post.tcl 1e-3 $run] code output
check "noise post, source sized off its sum fails" {$code != 0}
write_text [file join $run bench_values.txt] [string map [list "rshot_x = [source_ohms 200e-15]" "rshot_x = "] $values]
lassign [run_post noise_post.tcl 1e-3 $run] code output
check "noise post, source left unsized fails" {$code != 0}
write_text [file join $run bench_values.txt] $values
set rows {}
foreach f $grid { lappend rows "$f 1e-6 $shot $pd 0 $on_pd1 2e-7" }
write_table [file join $run t2.dat] "frequency total shot pd junction_x junction_pd1 clr" $rows
lassign [run_post noise_post.tcl 1e-3 $run] code output
check "noise post, source missing from the circuit fails" {$code != 0}
write_table [file join $run t2.dat] "frequency total shot pd junction_x junction_pd1 clr" [lmap f $grid {list $f 1e-6 $shot $pd $on_x $on_pd1 2e-7}]
lassign [run_post noise_post.tcl 1e-3 $run] code output
check "noise post, whole again" {$code == 0}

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
