# Known-answer tests of scripts/measure.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]

set passed 0
set failed 0
set pi [expr {acos(-1.0)}]

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
    } else {
        incr failed
        puts "FAILED: $name"
    }
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc fails {script} {
    expr {[catch {uplevel 1 $script}] == 1}
}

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

puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
