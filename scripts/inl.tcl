# Integral nonlinearity of the channel from 1 ms frames over the output swing.
# The frames are independent, so each runs as its own ngspice at once, and
# the whole sweep takes about as long as one frame.

source [file join [file dirname [info script]] model_lib.tcl]

set dir $env(SIGNOFF_DIR)
model::write_spiceinit $dir

# Six photocurrents from dark to 0.75 V of ideal step on 10 fF, so that the
# 0.6 V swing at the high capacitor corner (12.1 fF) lies inside the sweep.
set currents {0 1.5e-12 3e-12 4.5e-12 6e-12 7.5e-12}
set wanted {ideal_step_v out_step_v vo_peak_v}

set runs {}
foreach current $currents {
  set deck [model::deck bench/inl.sp inl_[format %.2e $current] [list iph $current]]
  lappend runs $current $deck [model::start $deck]
}

# POINTS
set lines [list "ideal step"]
foreach {current deck pipe} $runs {
  set figures [model::finish $deck $pipe $wanted]
  lassign [lmap name $wanted {dict get $figures $name}] ideal step peak
  puts "iph $current: ideal $ideal step $step vo_peak $peak"
  lappend lines "$ideal $step"
}
model::write_text [file join $dir inl.dat] "[join $lines \n]\n"

if {[catch {exec tclsh [file join [file dirname [info script]] inl_post.tcl] $dir} output]} {
  model::fail "inl_post: $output"
}
puts $output
