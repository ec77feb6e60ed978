# Waveform and spectrum measurements for the lumen benches

namespace eval measure {
    namespace export read_table cds_power plain_power inl_pct
}

# TABLE READING
# A table is a header line of column names and rows of numbers. Anything
# else is an error, because a half-read table would give a wrong figure.
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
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
