# Drawing primitives shared by the channel's layout scripts, which source
# this file after their device tables.

proc open_cell {name} {
    drc off
    units microns
    snap internal
    load $name -force
    box values 0 0 0 0
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

proc via1 {x y} { square m1 $x $y 0.16; square m2 $x $y 0.16; square via1 $x $y 0.13 }
proc via2 {x y} { square m2 $x $y 0.185; square m3 $x $y 0.19; square via2 $x $y 0.14 }

proc vwire {layer x y1 y2 {half 0.1}} { rect $layer [expr {$x-$half}] $y1 [expr {$x+$half}] $y2 }
proc hwire {layer y x1 x2 {half 0.1}} { rect $layer $x1 [expr {$y-$half}] $x2 [expr {$y+$half}] }

# Copies of one size reuse the first generated cell, because the MIM
# generator returns no new instance for a size it has already made.
set generated [dict create]
proc place {inst type x y args} {
    global generated
    set key "$type $args"
    if {[dict exists $generated $key]} {
        set def [dict get $generated $key]
    } else {
        magic::gencell sky130::$type $inst {*}$args
        set def [instance list celldef $inst]
        if {$def eq ""} { error "no cell generated for $inst" }
        dict set generated $key $def
        select cell $inst
        delete
    }
    getcell $def child 0 0 parent $x $y
    identify $inst
    select clear
}

proc pin_label {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# TRACK RUNS
# A net's run on its metal3 track, checked against the runs already on that
# track. Neighbouring pads of one net are filled across, to leave no notch.
set track_runs [dict create]
proc track_extent {xs} {
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.19, $x1 + 1.0)}]
    return [list $x1 $x2]
}

proc track_run {net xs index y x1 x2} {
    global track_runs
    if {[dict exists $track_runs $index]} {
        foreach span [dict get $track_runs $index] {
            lassign $span other a b
            if {$x1 < $b + 0.3 && $x2 > $a - 0.3} { error "nets $net and $other overlap on track $index" }
        }
    }
    dict lappend track_runs $index [list $net $x1 $x2]
    hwire m3 $y $x1 $x2 0.15
    set sorted [lsort -real $xs]
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
        if {$b - $a < 1.0} { hwire m3 $y [expr {$a - 0.19}] [expr {$b + 0.19}] 0.19 }
    }
}

# The top cell is checked in Magic and written to build/layout.
proc write_cell {name} {
    select top cell
    drc on
    drc check
    drc catchup
    puts "drc_count = [drc list count total]"
    foreach {why boxes} [drc listall why] { puts "drc: $why [lrange $boxes 0 3]" }
    file mkdir build/layout
    gds write build/layout/$name.gds
}

