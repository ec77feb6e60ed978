# Waveform and spectrum measurements for the lumen benches

namespace eval measure {
    namespace export read_table cds_power plain_power inl_pct fets devices_at junctions junction_gross junction_net read_values
}

# TABLE READING
# A table is a header line of column names and rows of numbers. Anything
# else is an error, because a half-read table would give a wrong figure.
proc measure::read_lines {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    return $lines
}

proc measure::read_table {path} {
    set lines [measure::read_lines $path]
    if {[llength $lines] < 3} {
        error "$path: fewer than two rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set table [dict create]
    foreach name $names { dict set table $name {} }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path:$row: [llength $values] values under [llength $names] names"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "$path:$row: '$value' is not a number"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name (has [dict keys $table])"
    }
    return [dict get $table $name]
}

proc measure::check_frequencies {frequencies} {
    set last -1.0
    foreach f $frequencies {
        if {$f <= $last} {
            error "frequencies must rise: $f after $last"
        }
        set last $f
    }
}

# SPECTRUM INTEGRALS
# Integral of a noise density (V/rtHz, squared here) weighted by the
# correlated double sampling transfer 4 sin^2(pi f T). The weight is
# integrated exactly over each segment with the density taken as the
# trapezoid mean, so a coarse log grid does not alias the oscillation.
proc measure::cds_power {frequencies densities tint} {
    check_frequencies $frequencies
    set pi [expr {acos(-1.0)}]
    set total 0.0
    set f1 [lindex $frequencies 0]
    set s1 [expr {[lindex $densities 0] ** 2}]
    foreach f2 [lrange $frequencies 1 end] d2 [lrange $densities 1 end] {
        set s2 [expr {$d2 ** 2}]
        set weight [expr {2.0 * ($f2 - $f1) - (sin(2.0 * $pi * $f2 * $tint) - sin(2.0 * $pi * $f1 * $tint)) / ($pi * $tint)}]
        set total [expr {$total + 0.5 * ($s1 + $s2) * $weight}]
        set f1 $f2
        set s1 $s2
    }
    return $total
}

# Plain integral of a density squared: the noise held by one sample.
proc measure::plain_power {frequencies densities} {
    check_frequencies $frequencies
    set total 0.0
    set f1 [lindex $frequencies 0]
    set s1 [expr {[lindex $densities 0] ** 2}]
    foreach f2 [lrange $frequencies 1 end] d2 [lrange $densities 1 end] {
        set s2 [expr {$d2 ** 2}]
        set total [expr {$total + 0.5 * ($s1 + $s2) * ($f2 - $f1)}]
        set f1 $f2
        set s1 $s2
    }
    return $total
}

# NETLIST LOOKUP
# The MOSFETs of one subcircuit, each as a dict of its ngspice name inside
# the kit's wrapper (m.PREFIX.NAME.mMODEL), its type (n or p) and its
# drain, gate, source and body nodes. An extracted netlist renumbers its
# devices, so a bench finds them by their terminals.
proc measure::fets {path subckt prefix} {
    set text [string map {"\r" ""} [join [read_lines $path] "\n"]]
    regsub -all {\n\+} $text " " text

    set inside 0
    set seen 0
    set found {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $subckt]
            incr seen $inside
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match {x*} $first] || [llength $words] < 6} {
            continue
        }
        lassign $words name drain gate source body model
        if {![regexp {^sky130_fd_pr__([np])fet_} $model -> type]} {
            continue
        }
        lappend found [dict create device "m.$prefix.$name.m$model" type $type d $drain g $gate s $source b $body]
    }
    if {!$seen} {
        error "$path has no subcircuit $subckt"
    }
    return $found
}

# Names of the MOSFETs with terminal d, g or s on a node.
proc measure::devices_at {path subckt node terminal prefix} {
    if {$terminal ni {d g s}} {
        error "terminal must be d, g or s, not $terminal"
    }
    set node [string tolower $node]
    set found {}
    foreach fet [fets $path $subckt $prefix] {
        if {[dict get $fet $terminal] eq $node} {
            lappend found [dict get $fet device]
        }
    }
    return $found
}

# JUNCTION CURRENTS
# The drain and source junctions and GIDL/GISL currents on a node, from a
# table of operating points that a bench wrote, one device a line:
#   device ibd ibs vbs vds igidl igisl gbd gbs
# BSIM4 reports these in the n-channel sense and adds gmin across each
# junction, so gmin times the junction voltage is taken off. The bench's
# gmin is checked against each junction's conductance, which at reverse
# bias is gmin to within a few parts in a thousand. Each entry holds the
# device, its terminal, and the diode and GIDL currents into the node.
proc measure::junctions {table netlist subckt node gmin prefix} {
    set points [dict create]
    foreach line [read_lines $table] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] != 9} {
            error "$table: '$line' is not a device and eight numbers"
        }
        foreach value [lrange $words 1 end] {
            if {![string is double -strict $value]} {
                error "$table: '$value' is not a number"
            }
        }
        dict set points [lindex $words 0] [lrange $words 1 end]
    }

    set node [string tolower $node]
    set found {}
    foreach fet [fets $netlist $subckt $prefix] {
        set device [dict get $fet device]
        foreach terminal {d s} {
            if {[dict get $fet $terminal] ne $node} {
                continue
            }
            if {![dict exists $points $device]} {
                error "$table has no operating point for $device"
            }
            lassign [dict get $points $device] ibd ibs vbs vds igidl igisl gbd gbs
            if {$terminal eq "d"} {
                lassign [list $ibd [expr {$vbs - $vds}] $igidl $gbd] current voltage gidl conductance
            } else {
                lassign [list $ibs $vbs $igisl $gbs] current voltage gidl conductance
            }
            if {$conductance < 0.999 * $gmin || $conductance > 1.01 * $gmin} {
                error "$device $terminal: junction conductance $conductance is not the gmin of $gmin"
            }
            set sign [expr {[dict get $fet type] eq "n" ? 1.0 : -1.0}]
            lappend found [dict create device $device terminal $terminal \
                               diode [expr {$sign * ($current - $gmin * $voltage)}] gidl [expr {-$sign * $gidl}]]
        }
    }
    if {$found eq {}} {
        error "no junction of $subckt lies on $node"
    }
    return $found
}

# Sum of the magnitudes of the currents of a junction list (the shot-noise
# current), and their plain sum (the net leakage into the node).
proc measure::junction_gross {junctions} {
    set total 0.0
    foreach junction $junctions {
        set total [expr {$total + abs([dict get $junction diode]) + abs([dict get $junction gidl])}]
    }
    return $total
}

proc measure::junction_net {junctions} {
    set total 0.0
    foreach junction $junctions {
        set total [expr {$total + [dict get $junction diode] + [dict get $junction gidl]}]
    }
    return $total
}

# VALUE FILES
# Lines "name = number" as a dict. Any other line is an error.
proc measure::read_values {path} {
    set lines [measure::read_lines $path]
    set values [dict create]
    set row 0
    foreach line $lines {
        incr row
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "$path:$row: '$line' is not 'name = number'"
        }
        dict set values $name $value
    }
    return $values
}

# LINEARITY
# Largest distance of a point from the line through the end points, in
# percent of the stated swing. The points are sorted by their input first.
proc measure::inl_pct {inputs outputs swing} {
    if {[llength $inputs] != [llength $outputs] || [llength $inputs] < 3} {
        error "need at least three points with one output each"
    }
    if {$swing <= 0} {
        error "swing must be positive"
    }
    set points [lsort -real -index 0 [lmap x $inputs y $outputs {list $x $y}]]
    lassign [lindex $points 0] x0 y0
    lassign [lindex $points end] x1 y1
    if {$x1 == $x0} {
        error "all inputs are equal"
    }
    set slope [expr {($y1 - $y0) / ($x1 - $x0)}]
    set worst 0.0
    foreach point $points {
        lassign $point x y
        set error [expr {abs($y - ($y0 + $slope * ($x - $x0)))}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return [expr {100.0 * $worst / $swing}]
}
