set root [pwd]
if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set"
    exit 1
}
set work $env(SIGNOFF_DIR)
file mkdir $work

proc fail {message} {
    puts stderr $message
    exit 1
}

# Tool output goes to a log in $SIGNOFF_DIR and never to stdout, because
# signoff reads every "name = value" line there as a figure.
proc run {log args} {
    if {[catch {exec {*}$args >& $log} result options]} {
        set code [lindex [dict get $options -errorcode] end]
        fail "[lindex $args 0] failed ($code), see $log"
    }
}

# A count that a bench prints exactly once.
proc count {log name} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    set found [regexp -all -line -inline "^$name = (\[0-9\]+)\$" $text]
    if {[llength $found] != 2} {
        fail "no single '$name = N' in $log"
    }
    return [lindex $found 1]
}

# SOURCES
set rtl   [file join $root rtl lumen_seq.sv]
set model [file join $root model lumen_channel.sv]
set bench [file join $root bench lumen_seq_tb.sv]
set reset [file join $root bench lumen_seq_reset_tb.sv]
foreach source [list $rtl $model $bench $reset] {
    if {![file readable $source]} {
        fail "missing source $source"
    }
}

cd $work

# SEQUENCER BENCH
run sequencer_compile.log iverilog -g2012 -o sequencer_tb.vvp $rtl $model $bench
run sequencer.log vvp -n sequencer_tb.vvp
set bench_checks   [count sequencer.log checks]
set bench_failures [count sequencer.log failures]

# RESET TEST
run reset_compile.log iverilog -g2012 -o reset_tb.vvp $rtl $reset
run reset.log vvp -n reset_tb.vvp
set reset_checks   [count reset.log checks]
set reset_failures [count reset.log failures]
set unknown        [count reset.log unknown_outputs]

# A bench that made no checks has not run.
if {$bench_checks == 0 || $reset_checks == 0} {
    fail "a bench made no checks"
}

# FIGURES
# Wrong reset levels count with the failed checks of the sequencer bench.
puts "failures = [expr {$bench_failures + $reset_failures}]"
puts "unknown_outputs = $unknown"
