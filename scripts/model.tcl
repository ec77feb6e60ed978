# Parameters of the channel model from block benches at the corner, the model
# in Icarus, and the transistor frames it is compared with.

source [file join [file dirname [info script]] model_lib.tcl]

set dir $env(SIGNOFF_DIR)
set temp $env(SIGNOFF_TEMP)
set started [clock milliseconds]
model::write_spiceinit $dir

# AMPLIFIER
set amp [model::spice [model::deck bench/model_amp.sp model_amp {}] \
  {amp_vg_v c1_ff beta loop_gain vo_min_v vo_max_v}]

# FOLLOWER
set levels {0.8 0.5 0.2}
set reads {}
foreach level $levels {
  set name model_buf_[string map {. p} $level]
  set figures [model::spice [model::deck bench/model_buf.sp $name [list level $level]] {out_read cds_read}]
  lappend reads [list [dict get $figures cds_read] [dict get $figures out_read]]
}
lassign [model::line_fit $reads] follower_gain follower_offset follower_residual

# CORE
# A dark and a lit frame of 100 us give the feedback capacitance, the extra
# integration time, the stack gain and the injection, and a dark one with a
# test step gives Ct. Three dark frames of 1 ms at the corner and at 10 and
# 20 C above it give the leakage on x.
set ilit 40e-12
set tint 100e-6
set tlong 1000e-6
set dark [model::spice [model::deck bench/model_core.sp model_core_dark {tint 100u}] $model::core_figures]
set lit [model::spice [model::deck bench/model_core.sp model_core_lit {tint 100u ilit 40p}] $model::core_figures]
set test [model::spice [model::deck bench/model_core.sp model_core_test {tint 100u step_size 0.1 sel_on 0}] $model::core_figures]
set leak_wanted [concat $model::core_figures $model::leak_figures]
set long [model::spice [model::deck bench/model_core.sp model_core_long {tint 1000u frames 3}] $leak_wanted]
set hot [model::spice [model::deck bench/model_core.sp model_core_hot \
  [list tint 1000u frames 3 run_temp [expr {$temp + 10}]]] $leak_wanted]
set hotter [model::spice [model::deck bench/model_core.sp model_core_hotter \
  [list tint 1000u frames 3 run_temp [expr {$temp + 20}]]] $leak_wanted]

set params [model::core_params $amp $dark $lit $long $hot $hotter $test $ilit $tint $tlong 0.1 $temp]
dict set params follower_gain $follower_gain
dict set params follower_offset $follower_offset
set params_file [file join $dir lumen_params.txt]
model::write_params $params_file $params

# TRANSISTOR FRAMES
# Each run starts with dark leading frames that are not compared, so that
# every compared frame follows frames, as in use. The benches start from an
# operating point with vo on its rail, and its fall at the first reset kicks
# the load gate's filter by about 8 mV at fast, from which vg and the
# follower's current take about 3 ms to recover, so the compared frames come
# after 1.5 ms of 40 us frames and 3.3 ms of 1 ms frames. At 40 us a dark frame and then one at
# the top of the source's photocurrent range, where the extra integration
# time weighs most. At 1 ms one frame near full scale, where the leakage and
# the gain errors weigh most.
set runs {
  {short 40 12 11 0 58e-12 10}
  {long 1000 4 3 0 5.8e-12 3}
}
set transistor {}
foreach run $runs {
  lassign $run name tint_clocks frames step_frame first next compared
  set figures [model::spice [model::deck bench/model_frame.sp model_frame_$name \
    [list tint $tint_clocks frames $frames step_frame $step_frame iph_first $first iph_next $next]] \
    [model::frame_figures $frames]]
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
