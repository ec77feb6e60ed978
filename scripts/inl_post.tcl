# Integral nonlinearity of the inl bench from the points it wrote

source [file join [file dirname [info script]] measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [lindex $argv 0]}]
set table [measure::read_table [file join $folder inl.dat]]
set inl [measure::inl_pct [measure::column $table ideal] [measure::column $table step] 0.6]
puts [format "inl_pct = %.4f" $inl]
