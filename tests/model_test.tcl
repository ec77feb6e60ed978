# Known-answer tests of scripts/model_lib.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model_lib.tcl]
set cases [file join $here cases model]

# A failure must come back as an error here, not end the test run.
proc model::fail {message} {
  error $message
}

source [file join $here check.tcl]

# FIGURE LINES
set figures [model::parse [model::read_text [file join $cases figures.log]]]
check "parse reads a figure" {[dict get $figures beta] == 0.075}
check "parse reads an exponent" {[dict get $figures vo_min_v] == 6.2952e-03}
check "parse drops nan" {![dict exists $figures loop_gain]}
check "parse drops text" {![dict exists $figures note]}
check "parse drops the analysis line" {![dict exists $figures TEMP]}

# LINE FIT
lassign [model::line_fit {{0 1} {1 3} {2 5}}] slope intercept residual
check "line slope" {[close_to $slope 2.0 1e-12]}
check "line intercept" {[close_to $intercept 1.0 1e-12]}
check "line residual" {$residual < 1e-12}
lassign [model::line_fit {{2 5} {0 1} {1 3}}] slope_reversed intercept_reversed
check "line fit in another order" {[close_to $slope_reversed 2.0 1e-12] && [close_to $intercept_reversed 1.0 1e-12]}
lassign [model::line_fit {{0.2 0.7} {0.5 1.0} {0.8 1.2}}] slope intercept residual
check "line residual of a bent set" {[close_to $residual [expr {0.2 / 6.0}] 1e-9]}
check "negative slope keeps its sign" {[lindex [model::line_fit {{0 1} {1 0}}] 0] < 0}
check "one point fails" {[fails {model::line_fit {{0 1}}}]}
check "one x fails" {[fails {model::line_fit {{1 1} {1 2}}}]}

# CORE PARAMETERS
# Figures made from known parameters: Cfb 10 fF, A beta 1000, 5 us of extra
# integration, stack gain 0.95, injection -2 mV, Ct 11 fF, 10 fA of leakage
# at 27 C of which 2 fA are fixed and the rest doubles every 10 C.
set cfb 10e-15
set share [expr {1.0 / (1.0 + 1.0 / 1000.0)}]
set ilit 40e-12
set tint 100e-6
set tlong 1000e-6
set lag 5e-6
set stack 0.95
set inj -2e-3
set ct 11e-15
set idark 10e-15
set vref 0.8

proc frame_figures {vo_t1 step slope_step cds} {
  global vref
  return [dict create vo_reset 0.419 vo_t1 $vo_t1 vo_early [expr {$vo_t1 + 0.1}] \
    vo_late [expr {$vo_t1 + 0.1 + $slope_step}] vo_t2 [expr {$vo_t1 + $step}] \
    cds_read $cds out_read [expr {0.48 + 0.995 * $cds}] vref_read $vref]
}

set amp [dict create loop_gain 10000.0 beta 0.1 vo_min_v 0.01 vo_max_v 1.6 c1_ff 100.0 amp_vg_v 0.4188]
set dark_rate [expr {$share * $idark / $cfb}]
set lit_rate [expr {$share * ($ilit + $idark) / $cfb}]
set window [expr {$tint - 51e-6}]
set dark_step [expr {$dark_rate * ($tint + $lag)}]
set lit_step [expr {$lit_rate * ($tint + $lag)}]
set reset_step 0.009
set dark [frame_figures [expr {0.419 + $reset_step + $dark_rate * 60e-6}] $dark_step \
  [expr {$dark_rate * $window}] [expr {$vref + $inj - $stack * $dark_step}]]
set lit [frame_figures 0.6 $lit_step [expr {$lit_rate * $window}] [expr {$vref + $inj - $stack * $lit_step}]]
set per_amp [expr {$share * ($tlong + $lag) / $cfb}]

# Three consecutive frames: the first reads low while vg settles, and the
# second and third read the current less and more than it by the same amount.
proc leak_run {current} {
  global per_amp
  set figures [frame_figures 0.43 [expr {$current * $per_amp}] 0.0 0.8]
  foreach frame {0 1 2} part {0.5 0.9 1.1} vo_reset {0.425 0.4195 0.419} {
    dict set figures frame${frame}_vo_reset $vo_reset
    dict set figures frame${frame}_vo_t1 0.43
    dict set figures frame${frame}_vo_t2 [expr {0.43 + $part * $current * $per_amp}]
  }
  return $figures
}
set long [leak_run 10e-15]
set hot [leak_run 18e-15]
set hotter [leak_run 34e-15]
set test [frame_figures 0.43 [expr {$dark_step + $share * $ct * 0.1 / $cfb}] 0.0 0.8]

set params [model::core_params $amp $dark $lit $long $hot $hotter $test $ilit $tint $tlong 0.1 27]
check "cfb" {[close_to [dict get $params cfb] $cfb 1e-6]}
check "extra integration time" {[close_to [dict get $params lag_s] $lag 1e-6]}
check "stack gain" {[close_to [dict get $params stack_gain] $stack 1e-6]}
check "injection keeps its sign" {[close_to [dict get $params inj_v] $inj 1e-6]}
check "leakage" {[close_to [dict get $params idark] $idark 1e-6]}
check "leakage doubling" {[close_to [dict get $params idark_double_c] 10.0 1e-6]}
check "fixed leakage" {[close_to [dict get $params idark_fixed] 2e-15 1e-6]}
check "thermal part resolved" {[dict get $params thermal_resolved] == 1}
check "test capacitor" {[close_to [dict get $params ct] $ct 1e-6]}
check "reset step" {[close_to [dict get $params reset_step] $reset_step 1e-6]}
check "reset level" {[dict get $params vg] == 0.419}
set leak_frames [dict get $params leak_frames]
check "three leakage frames" {[llength $leak_frames] == 3}
check "first frame's leakage printed apart" {[close_to [lindex $leak_frames 0 1] 5e-15 1e-6]}
check "vo in reset of each frame" {[lindex $leak_frames 0 0] == 0.425 && [lindex $leak_frames 2 0] == 0.419}
check "leakage of the second and third frames" {[close_to [model::frame_leakage $long $per_amp] 10e-15 1e-9]}
set no_third [dict remove $long frame2_vo_t2]
check "missing third frame fails" {[fails {model::frame_leakage $no_third $per_amp}]}
set garbled [dict replace $long frame1_vo_t1 0.43x]
check "garbled frame fails" {[fails {model::frame_leakage $garbled $per_amp}]}

check "lit and dark swapped fail" {[fails {model::core_params $amp $lit $dark $long $hot $hotter $test $ilit $tint $tlong 0.1 27}]}
set flat [model::core_params $amp $dark $lit $hot $long $hotter $test $ilit $tint $tlong 0.1 27]
check "leakage falling with temperature is all fixed" {[dict get $flat thermal_resolved] == 0
  && [close_to [dict get $flat idark_fixed] [dict get $flat idark] 1e-12] && [dict get $flat idark_double_c] == 8.0}
set broken [dict remove $lit vo_late]
check "missing figure fails" {[fails {model::core_params $amp $dark $broken $long $hot $test $ilit $tint $tlong 0.1 27}]}

# AGREEMENT
check "worst difference" {[close_to [model::worst_difference {1.0 0.5} {1.006 0.497}] 1.0 1e-9]}
check "worst difference in the other order" {[close_to [model::worst_difference {0.5 1.0} {0.497 1.006}] 1.0 1e-9]}
check "worst difference of either sign" {[close_to [model::worst_difference {1.006 0.497} {1.0 0.5}] 1.0 1e-9]}
check "unequal lists fail" {[fails {model::worst_difference {1.0 0.5} {1.0}}]}
check "no levels fail" {[fails {model::worst_difference {} {}}]}

# MODEL FRAMES
set levels [model::parse_frames [model::read_text [file join $cases frames_good.log]] 2 good]
check "frames read" {$levels eq {1.280500 1.050000}}
check "too few frames fail" {[fails {model::parse_frames [model::read_text [file join $cases frames_good.log]] 3 good}]}
check "frames out of order fail" {[fails {model::parse_frames [model::read_text [file join $cases frames_order.log]] 2 order}]}
check "garbled level fails" {[fails {model::parse_frames [model::read_text [file join $cases frames_garbled.log]] 2 garbled}]}
check "fatal model fails" {[fails {model::parse_frames [model::read_text [file join $cases frames_fatal.log]] 0 fatal}]}
check "empty log fails" {[fails {model::parse_frames "" 1 empty}]}

finish model_test
