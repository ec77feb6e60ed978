# Deck assembly, ngspice runs and figure parsing for the model's command bench

namespace eval model {
  variable root [file normalize [pwd]]
}

proc model::fail {message} {
  puts stderr "model: $message"
  exit 1
}

proc model::read_text {path} {
  if {[catch {open $path r} channel]} {
    model::fail "cannot read $path"
  }
  set text [read $channel]
  close $channel
  return $text
}

proc model::write_text {path text} {
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
}

# The simulator settings of signoff's own runs, so that these decks read the
# kit's models in the same compatibility mode.
proc model::write_spiceinit {dir} {
  variable root
  model::write_text [file join $dir .spiceinit] [join [list \
    "set num_threads=1" \
    "set ng_nomodcheck" \
    "set norefvalue" \
    "set numdgt=10" \
    "set ngbehavior=hsa" \
    "setcs sourcepath = ( \$sourcepath '$root' )" ""] "\n"]
}

# INCLUDES
# Every relative .include is read in place, so that $ROOT can be replaced in
# the files that use it. The schematic core that the channel includes is left
# out, because the extracted core comes from the netlist.
proc model::expand {path} {
  variable root
  set base [file dirname [file normalize $path]]
  set lines {}
  foreach line [split [string map [list {$ROOT} $root] [model::read_text $path]] "\n"] {
    if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> target]} {
      set target [file join $base $target]
      if {[file tail $target] eq "lumen_core.spice" && [file tail [file dirname $target]] eq "spice"} {
        lappend lines "* schematic lumen_core left out: the netlist holds the extracted core"
        continue
      }
      lappend lines "* from $target" [model::expand $target]
      continue
    }
    lappend lines $line
  }
  return [join $lines "\n"]
}

proc model::count_subckt {text cell} {
  return [regexp -all -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $text]
}

# DECKS
# The deck keeps its title line, then the corner's header and the cells, then
# its own lines with any .param overrides applied.
proc model::deck {bench name overrides} {
  global env
  set dir $env(SIGNOFF_DIR)
  set text [model::expand $bench]
  set title [lindex [split $text "\n"] 0]
  set body [join [lrange [split $text "\n"] 1 end] "\n"]
  foreach {param value} $overrides {
    if {![regsub -line "^(\\.param\\s+(?:.*\\s)?$param\\s*=\\s*)\\S+" $body "\\1$value" body]} {
      model::fail "no .param $param in $bench"
    }
  }
  set netlist [model::read_text $env(SIGNOFF_NETLIST)]
  set cores [expr {[model::count_subckt $body lumen_core] + [model::count_subckt $netlist lumen_core]}]
  if {$cores != 1} {
    model::fail "$name holds $cores definitions of lumen_core"
  }
  set deck [file join $dir $name.sp]
  model::write_text $deck [join [list $title \
    ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" $body ""] "\n"]
  return $deck
}

# RUNS
# ngspice's echo lines "name = value" are the figures. A run that exits
# non-zero, prints an error or leaves a wanted figure out fails the bench.
# Several decks can run at once: start each, then finish each in turn. The
# pipe's close waits for its ngspice and reports a non-zero exit.
proc model::start {deck} {
  set dir [file dirname $deck]
  set log [file rootname $deck].log
  return [open "|sh -c {cd '$dir' && exec ngspice -b '[file tail $deck]' >'$log' 2>&1}" r]
}

proc model::finish {deck pipe wanted} {
  set log [file rootname $deck].log
  set status [catch {close $pipe} message]
  set text [model::read_text $log]
  if {$status} {
    model::fail "[file tail $deck] failed ($message), see $log"
  }
  if {[regexp -line -nocase {^.*(error|fatal|aborted|doAnalyses).*$} $text line]} {
    model::fail "[file tail $deck]: $line"
  }
  set figures [model::parse $text]
  foreach name $wanted {
    if {![dict exists $figures $name]} {
      model::fail "[file tail $deck] gave no $name, see $log"
    }
  }
  return $figures
}

# Lines of "name = number". A value that is not a finite number is kept out,
# so its figure counts as missing.
proc model::parse {text} {
  set figures [dict create]
  foreach line [split $text "\n"] {
    if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
        && [string is double -strict $value] && ![string match -nocase *nan* $value]
        && ![string match -nocase *inf* $value]} {
      dict set figures $name $value
    }
  }
  return $figures
}

# FITS
# Least-squares line through {x y} pairs: slope, intercept and the largest
# residual. Fewer than two distinct x values cannot be fitted.
proc model::line_fit {points} {
  set count [llength $points]
  if {$count < 2} {
    model::fail "a line needs at least two points"
  }
  set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
  foreach point $points {
    lassign $point x y
    set sx [expr {$sx + $x}]
    set sy [expr {$sy + $y}]
    set sxx [expr {$sxx + $x * $x}]
    set sxy [expr {$sxy + $x * $y}]
  }
  set denominator [expr {$count * $sxx - $sx * $sx}]
  if {abs($denominator) < 1e-12 * max(1.0, $sxx)} {
    model::fail "the points of a line fit share one x"
  }
  set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
  set intercept [expr {($sy - $slope * $sx) / $count}]
  set residual 0.0
  foreach point $points {
    lassign $point x y
    set residual [expr {max($residual, abs($y - $intercept - $slope * $x))}]
  }
  return [list $slope $intercept $residual]
}

# CORE PARAMETERS
set model::core_figures {vo_reset vo_t1 vo_early vo_late vo_t2 cds_read out_read vref_read}
set model::leak_figures {frame0_vo_reset frame0_vo_t1 frame0_vo_t2 frame1_vo_reset frame1_vo_t1
  frame1_vo_t2 frame2_vo_reset frame2_vo_t1 frame2_vo_t2}

proc model::get {figures name} {
  return [dict get $figures $name]
}

# The core bench's fixed edges in the measured frame: t1 is 60 us after rst
# falls, the
# slope is read from t1 + 50 us to t2 - 1 us, and the test frame steps
# vtest down by test_drive in phase 4.
proc model::core_params {amp dark lit long hot hotter test ilit tint tlong test_drive temp} {
  set share [expr {1.0 / (1.0 + 1.0 / ([model::get $amp loop_gain] * [model::get $amp beta]))}]
  set window [expr {$tint - 51e-6}]
  set slope [expr {(([model::get $lit vo_late] - [model::get $lit vo_early])
                    - ([model::get $dark vo_late] - [model::get $dark vo_early])) / $window}]
  if {$slope <= 0} {
    model::fail "the lit frame's ramp is not above the dark frame's"
  }
  set cfb [expr {$share * $ilit / $slope}]
  set dark_step [expr {[model::get $dark vo_t2] - [model::get $dark vo_t1]}]
  set lit_step [expr {[model::get $lit vo_t2] - [model::get $lit vo_t1]}]
  set lag [expr {($lit_step - $dark_step) / $slope - $tint}]
  set stack [expr {-([model::get $lit cds_read] - [model::get $dark cds_read]) / ($lit_step - $dark_step)}]
  set inj [expr {[model::get $dark cds_read] - [model::get $dark vref_read] + $stack * $dark_step}]

  # LEAKAGE
  # Each leakage run holds three consecutive 1 ms frames, and the current is
  # fitted to the second and third, because the load gate's filter settles
  # over the first millisecond after the operating point and a drift of vg
  # reads as a current on the floating x. The dark current on x is a thermal part that doubles every idark_double_c
  # and a fixed part (what settles on x after each reset and read), fitted to
  # dark frames at the corner and 10 and 20 C above it. Where the thermal part
  # is too small to resolve, as at 0 C, the whole current is taken as fixed
  # and the doubling is the bench photodiode's stated 8 C.
  set per_amp [expr {$share * ($tlong + $lag) / $cfb}]
  set idark [model::frame_leakage $long $per_amp]
  set idark_hot [model::frame_leakage $hot $per_amp]
  set idark_hotter [model::frame_leakage $hotter $per_amp]
  set rise [expr {$idark_hot - $idark}]
  set second_rise [expr {$idark_hotter - $idark_hot}]
  if {$rise > 0 && $second_rise > $rise} {
    set ratio [expr {$second_rise / $rise}]
    set thermal [expr {$rise / ($ratio - 1.0)}]
    set fixed [expr {$idark - $thermal}]
    set double_c [expr {10.0 / (log($ratio) / log(2.0))}]
    set resolved 1
  } else {
    set fixed $idark
    set double_c 8.0
    set resolved 0
  }

  # RESET LEVEL, STEP AND TEST CAPACITOR
  set vg [model::get $dark vo_reset]
  set reset_step [expr {[model::get $dark vo_t1] - $vg - $idark * $share * 60e-6 / $cfb}]
  set test_step [expr {[model::get $test vo_t2] - [model::get $test vo_t1] - $dark_step}]
  set ct [expr {$test_step * $cfb / ($share * $test_drive)}]

  return [dict create leak_frames [model::leak_frames $long $per_amp] cfb $cfb ct $ct loop_gain [model::get $amp loop_gain] \
    beta [model::get $amp beta] lag_s $lag vg $vg vo_min [model::get $amp vo_min_v] \
    vo_max [model::get $amp vo_max_v] reset_step $reset_step stack_gain $stack inj_v $inj \
    idark $idark idark_fixed $fixed idark_temp $temp idark_double_c $double_c temp $temp \
    idark_hot $idark_hot idark_hotter $idark_hotter thermal_resolved $resolved \
    c1 [expr {[model::get $amp c1_ff] * 1e-15}] \
    core_follower_gain [expr {([model::get $lit out_read] - [model::get $dark out_read])
                              / ([model::get $lit cds_read] - [model::get $dark cds_read])}]]
}

# Leakage in one frame of a run of consecutive frames, from its rise between
# t1 and t2
proc model::frame_current {figures frame per_amp} {
  return [expr {([model::get $figures frame${frame}_vo_t2] - [model::get $figures frame${frame}_vo_t1]) / $per_amp}]
}

# Mean of the second and third frames
proc model::frame_leakage {figures per_amp} {
  return [expr {([model::frame_current $figures 1 $per_amp] + [model::frame_current $figures 2 $per_amp]) / 2.0}]
}

# vo in reset and the leakage read in each of the three frames
proc model::leak_frames {figures per_amp} {
  set frames {}
  foreach frame {0 1 2} {
    lappend frames [list [model::get $figures frame${frame}_vo_reset] [model::frame_current $figures $frame $per_amp]]
  }
  return $frames
}

# Largest difference between two lists of levels, in % of 0.6 V
proc model::worst_difference {levels others} {
  if {[llength $levels] != [llength $others] || [llength $levels] == 0} {
    model::fail "compared [llength $levels] levels with [llength $others]"
  }
  set worst 0.0
  foreach level $levels other $others {
    set worst [expr {max($worst, 100.0 * abs($other - $level) / 0.6)}]
  }
  return $worst
}

# The names the model reads. The others are printed only.
set model::model_params {cfb ct loop_gain beta lag_s vg vo_min vo_max reset_step stack_gain
  inj_v follower_gain follower_offset idark idark_fixed idark_temp idark_double_c temp}

proc model::write_params {path params} {
  set lines [list "# channel model parameters at corner $::env(SIGNOFF_CORNER)"]
  foreach name $model::model_params {
    lappend lines [format "%s %.9g" $name [dict get $params $name]]
  }
  model::write_text $path [join [concat $lines {""}] "\n"]
}

# FRAMES
proc model::frame_figures {frames} {
  set names {}
  for {set frame 0} {$frame < $frames} {incr frame} {
    lappend names frame${frame}_out frame${frame}_tint_s
  }
  return $names
}

proc model::compile_model {dir} {
  variable root
  set sources [list model/lumen_channel.sv model/lumen_model_tb.sv rtl/lumen_seq.sv]
  set paths {}
  foreach source $sources {
    lappend paths [file join $root $source]
  }
  if {[catch {exec iverilog -g2012 -o [file join $dir model.vvp] {*}$paths 2>@1} message]} {
    model::fail "iverilog: $message"
  }
}

# One line "frame = N ... out = V ..." for each frame, and nothing fatal.
proc model::run_model {dir name plusargs frames} {
  set log [file join $dir $name.log]
  if {[catch {exec vvp -n [file join $dir model.vvp] {*}$plusargs >$log 2>@1} message]} {
    model::fail "vvp $name: $message"
  }
  return [model::parse_frames [model::read_text $log] $frames $name]
}

proc model::parse_frames {text frames name} {
  if {[regexp -line {^.*(FATAL|ERROR|error).*$} $text line]} {
    model::fail "$name: $line"
  }
  set levels {}
  foreach line [split $text "\n"] {
    if {[regexp {^frame = (\S+) .* out = (\S+)} $line -> frame level]} {
      if {$frame ne [llength $levels] || ![string is double -strict $level]} {
        model::fail "$name: frame line out of order or garbled: $line"
      }
      lappend levels $level
    }
  }
  if {[llength $levels] != $frames} {
    model::fail "$name gave [llength $levels] frames of $frames"
  }
  return $levels
}

# FIGURES
proc model::print_figures {params follower_residual amp transistor model_out} {
  set scaled {
    cfb cfb_ff 1e15 ct ct_ff 1e15 loop_gain loop_gain 1 beta beta 1 lag_s lag_us 1e6
    vg vg_v 1 vo_min vo_min_v 1 vo_max vo_max_v 1 reset_step reset_step_mv 1e3
    stack_gain stack_gain 1 inj_v inj_mv 1e3 follower_gain follower_gain 1
    follower_offset follower_offset_v 1 idark idark_fa 1e15 idark_fixed idark_fixed_fa 1e15
    idark_hot idark_hot_fa 1e15 idark_hotter idark_hotter_fa 1e15 idark_double_c idark_double_c 1
    thermal_resolved thermal_resolved 1
    core_follower_gain core_follower_gain 1
  }
  foreach {name figure scale} $scaled {
    puts "$figure = [format %.6g [expr {[dict get $params $name] * $scale}]]"
  }
  puts "follower_residual_mv = [format %.4g [expr {1e3 * $follower_residual}]]"
  puts "amp_vg_v = [format %.6g [dict get $amp amp_vg_v]]"
  puts "beta_gm_ns = [format %.4g [expr {1e9 * [dict get $params c1] / [dict get $params lag_s]}]]"
  set frame 0
  foreach pair [dict get $params leak_frames] {
    lassign $pair vo_reset current
    puts "leak_frame${frame}_vo_reset_v = [format %.6g $vo_reset]"
    puts "leak_frame${frame}_fa = [format %.4g [expr {1e15 * $current}]]"
    incr frame
  }
  set frame 0
  foreach level $transistor modelled $model_out {
    puts "frame${frame}_out_v = [format %.6g $level]"
    puts "frame${frame}_model_out_v = [format %.6g $modelled]"
    incr frame
  }
}
