# Parameters of the channel model from block benches at the corner, the model
# in Icarus, and the transistor frames it is compared with.

source [file join [file dirname [info script]] model_lib.tcl]

set dir $env(SIGNOFF_DIR)
set temp $env(SIGNOFF_TEMP)
set started [clock milliseconds]
model::write_spiceinit $dir

# BLOCK AND FRAME RUNS
# Every deck below is independent of the others, so all start at once, each
# as its own ngspice, and are read in turn.
set ilit 40e-12
set tint 100e-6
set tlong 1000e-6
set levels {0.8 0.5 0.2}
set runs {
  {short 40 3 2 0 58e-12 1}
  {long 1000 2 1 0 5.8e-12 1}
}
set leak_wanted [concat $model::core_figures $model::leak_figures]
set started_decks {}
proc launch {key bench name overrides wanted} {
  global started_decks
  set deck [model::deck $bench $name $overrides]
  dict set started_decks $key [list $deck [model::start $deck] $wanted]
}
proc result {key} {
  global started_decks
  lassign [dict get $started_decks $key] deck pipe wanted
  return [model::finish $deck $pipe $wanted]
}

# Amplifier
launch amp bench/model_amp.sp model_amp {} {amp_vg_v c1_ff beta loop_gain vo_min_v vo_max_v}

# Follower at three levels of cds
foreach level $levels {
  launch buf$level bench/model_buf.sp model_buf_[string map {. p} $level] [list level $level] {out_read cds_read}
}

# Core: a dark and a lit frame of 100 us give the feedback capacitance, the
# extra integration time, the stack gain and the injection, and a dark one
# with a test step gives Ct. Three dark frames of 1 ms at the corner and at
# 10 and 20 C above it give the leakage on x.
launch dark bench/model_core.sp model_core_dark {tint 100u} $model::core_figures
launch lit bench/model_core.sp model_core_lit {tint 100u ilit 40p} $model::core_figures
launch test bench/model_core.sp model_core_test {tint 100u step_size 0.1 sel_on 0} $model::core_figures
launch long bench/model_core.sp model_core_long {tint 1000u frames 3} $leak_wanted
launch hot bench/model_core.sp model_core_hot [list tint 1000u frames 3 run_temp [expr {$temp + 10}]] $leak_wanted
launch hotter bench/model_core.sp model_core_hotter [list tint 1000u frames 3 run_temp [expr {$temp + 20}]] $leak_wanted

# Transistor frames: each run starts with a dark leading frame that is not
# compared, so that every compared frame follows a frame, as in use. At 40 us
# a dark frame and then one at the top of the source's photocurrent range,
# where the extra integration time weighs most. At 1 ms one frame near full
# scale, where the leakage and the gain errors weigh most.
foreach run $runs {
  lassign $run name tint_clocks frames step_frame first next compared
  launch frame_$name bench/model_frame.sp model_frame_$name \
    [list tint $tint_clocks frames $frames step_frame $step_frame iph_first $first iph_next $next] \
    [model::frame_figures $frames]
}

# PARAMETERS
set amp [result amp]
set reads {}
foreach level $levels {
  set figures [result buf$level]
  lappend reads [list [dict get $figures cds_read] [dict get $figures out_read]]
}
lassign [model::line_fit $reads] follower_gain follower_offset follower_residual
foreach key {dark lit test long hot hotter} {
  set $key [result $key]
}

set params [model::core_params $amp $dark $lit $long $hot $hotter $test $ilit $tint $tlong 0.1 $temp]
dict set params follower_gain $follower_gain
dict set params follower_offset $follower_offset
set params_file [file join $dir lumen_params.txt]
model::write_params $params_file $params

# TRANSISTOR FRAMES
set transistor {}
foreach run $runs {
  lassign $run name tint_clocks frames step_frame first next compared
  set figures [result frame_$name]
  for {set frame $compared} {$frame < $frames} {incr frame} {
    lappend transistor [dict get $figures frame${frame}_out]
  }
}

# MODEL FRAMES
set model_out {}
model::compile_model $dir
foreach run $runs {
  lassign $run name tint_clocks frames step_frame first next compared
  set plusargs [list +lumen_params=$params_file +tint=$tint_clocks +frames=$frames]
  for {set frame 0} {$frame < $frames} {incr frame} {
    lappend plusargs +iph$frame=[expr {$frame < $step_frame ? $first : $next}]
  }
  lappend model_out {*}[lrange [model::run_model $dir model_$name $plusargs $frames] $compared end]
}

# AGREEMENT
set worst [model::worst_difference $transistor $model_out]
model::print_figures $params $follower_residual $amp $transistor $model_out
puts "agreement_pct = [format %.4g $worst]"
puts "run_s = [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]"
