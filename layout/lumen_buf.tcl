# Batch Magic: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lumen_buf.tcl
# Writes build/layout/lumen_buf.gds from the project's root.

# DEVICE TABLE
# One line a transistor: row, name, device, w, l, and the nets on its left
# terminal, gate and right terminal, in placement order from left to right.
# Sizes follow the schematic. The follower stands first in the lower row,
# in its own n-well, with its gate contact facing the bottom edge.
set devices {}
proc transistor_row {row name type w l left gate right} {
    global devices
    lappend devices [list $row $name $type $w $l $left $gate $right]
}
transistor_row lower M1  pfet_01v8_lvt 8    3.2  src    cds   fd     ;# 25 um2 of gate for 2.2 mV of mismatch
transistor_row lower M41 nfet_01v8     0.42 0.15 bg     rdb   vbp1   ;# samples vbp1 between reads
transistor_row lower M48 nfet_01v8     1    1    fd     rd    vss    ;# drain switch, L 1 for leakage
transistor_row lower M2  nfet_01v8_lvt 2    0.15 src    rd    out    ;# low Vt for the bottom of the range
transistor_row lower M44 nfet_01v8_lvt 0.42 0.15 src    shon  shield ;# few fF to drive
transistor_row lower M47 nfet_01v8     5    8    vss    shold vss    ;# shold hold, 100 times Cs
transistor_row lower M5  nfet_01v8     0.42 0.15 rdb    rd    vss    ;# minimum inverter
transistor_row lower M8  nfet_01v8     0.84 0.15 shonb  rd    nandn  ;# NAND, series pair doubled
transistor_row lower M9  nfet_01v8     0.84 0.15 nandn  xfer  vss    ;# NAND, series pair doubled
transistor_row lower M12 nfet_01v8     0.42 0.15 shon   shonb vss    ;# minimum inverter
transistor_row lower M15 nfet_01v8     0.84 0.15 sampb  shon  sampn  ;# NAND, series pair doubled
transistor_row lower M16 nfet_01v8     0.84 0.15 sampn  clr   vss    ;# NAND, series pair doubled
transistor_row upper M3  pfet_01v8_lvt 2    0.35 src    rdb   out    ;# low Vt for the top of the range
transistor_row upper M40 pfet_01v8     1    0.5  src    rdb   cs     ;# supply switch, off between reads
transistor_row upper M10 pfet_01v8     3    8    cs     bg    vdd    ;# 24 um2 for current matching
transistor_row upper M42 pfet_01v8     5    8    vdd    bg    vdd    ;# bg hold, takes the gate kick
transistor_row upper M46 pfet_01v8_lvt 0.42 0.8  src    sampb shold  ;# long L for hold leakage
transistor_row upper M43 pfet_01v8_lvt 0.42 0.35 shold  shon  shield ;# shield on shold
transistor_row upper M45 pfet_01v8_lvt 0.42 0.35 shield shonb src    ;# top of the range, L as M3
transistor_row upper M4  pfet_01v8     0.84 0.15 rdb    rd    vdd    ;# minimum inverter
transistor_row upper M6  pfet_01v8     0.42 0.15 shonb  rd    vdd    ;# minimum NAND
transistor_row upper M7  pfet_01v8     0.42 0.15 vdd    xfer  shonb  ;# minimum NAND
transistor_row upper M11 pfet_01v8     0.84 0.5  shon   shonb vdd    ;# off between reads, L 0.5 for leakage
transistor_row upper M13 pfet_01v8     0.42 0.15 sampb  shon  vdd    ;# minimum NAND
transistor_row upper M14 pfet_01v8     0.42 0.15 vdd    clr   sampb  ;# minimum NAND

# Tracks of the routing channel between the rows, from the bottom. Nets
# that share a track stay apart along it. cds has no track, because it
# enters on the bottom edge straight onto the follower's gate.
# The tracks over the follower carry src, shield and out, which follow
# its gate, and fd. shield lies between src and out, away from the
# controls. bg takes the top track, under the gate contacts of M10
# and M42, with the quiet vbp1 below it, so that the held gate meets
# neither the follower's source nor a switching line along its run.
set tracks {
    {src}
    {shield}
    {out}
    {fd nandn sampn}
    {rd}
    {shon}
    {shonb}
    {xfer}
    {sampb}
    {shold}
    {rdb}
    {cs vbp1}
    {bg clr}
}
set left_ports {shield}
set right_ports {out rd xfer clr vbp1}

# GRID
set vss_y 0.0
set lower_top 9.4                    ;# leaves the follower's well 1.3 um below its gate contact
set track_y0 10.4
set track_pitch 0.7
set channel_gap 1.2                  ;# last track to the upper row
set rail_gap 1.1                     ;# tallest upper device to the vdd rail
set column 0.6                       ;# stub pitch

# DRAWING PRIMITIVES
source [file join [file dirname [info script]] draw.tcl]
open_cell lumen_buf

set track_of [dict create]
set index 0
foreach names $tracks {
    foreach name $names { dict set track_of $name $index }
    incr index
}
proc track_y {net} {
    global track_of track_y0 track_pitch
    if {![dict exists $track_of $net]} { error "net $net has no track" }
    return [expr {$track_y0 + $track_pitch * [dict get $track_of $net]}]
}
set upper_base [expr {[track_y [lindex $tracks end 0]] + $channel_gap}]
set tallest 0.0
foreach device $devices {
    lassign $device row name type w
    if {$row eq "upper"} { set tallest [expr {max($tallest, $w)}] }
}
set vdd_y [expr {$upper_base + $tallest + $rail_gap}]

set pins [dict create]
proc add_pin {net x} {
    global pins
    dict lappend pins $net $x
}

# A stub runs on metal2 from a terminal to its track, or to the rail.
# Stubs into the channel are kept with the row they come from, so that
# the other row can stay clear of them.
set channel_stubs {}
proc stub {net x y} {
    global vss_y vdd_y track_of channel_stubs vss_left
    if {$net eq "vss" || $net eq "vdd"} {
        if {$net eq "vss" && $x < $vss_left + 0.2} { error "vss stub at $x is off the rail" }
        set rail [set ${net}_y]
        vwire m2 $x $y $rail
        via1 $x $rail
    } else {
        set ty [track_y $net]
        vwire m2 $x $y $ty
        via2 $x $ty
        add_pin $net $x
        lappend channel_stubs [list $x $net [expr {$y > $ty ? "upper" : "lower"}]]
    }
}

# A lower stub and an upper one collide where they stand closer than a
# via pad and a spacing, unless the upper one ends on a higher track. Two
# stubs of one net that meet on their track would put their via2 cuts too
# close.
proc collides {x net row} {
    global channel_stubs track_of
    if {$net in {vdd vss}} { return 0 }
    set index [dict get $track_of $net]
    foreach placed $channel_stubs {
        lassign $placed other_x other_net other_row
        if {$other_row eq $row || abs($other_x - $x) >= 0.55} continue
        set other_index [dict get $track_of $other_net]
        if {$row eq "lower" ? $other_index <= $index : $index <= $other_index} { return 1 }
    }
    return 0
}

# TRANSISTORS
# Lower devices hang from the channel's edge and upper ones stand on it, so
# every gate contact faces the channel. Drain and source are brought out
# sideways on metal1 near the end their stub leaves from, and the gate on
# its own column to their right, so no two stubs share a column.
proc transistor {row name type w l left gate right x} {
    global lower_top upper_base column
    set lower [expr {$row eq "lower"}]
    set y [expr {$lower ? $lower_top - $w / 2.0 : $upper_base + $w / 2.0}]
    set poly_to_contact [expr {[string match n* $type] ? 0.275 : 0.32}]
    set half_contact [expr {$l / 2.0 + 0.145}]
    set x0 [expr {$x + $half_contact + 0.45}]
    place $name sky130_fd_pr__$type $x0 $y w $w l $l guard 0 topc 1 botc 1

    # source and drain
    set reach [expr {max(0.0, $w / 2.0 - 0.3)}]
    set xl [expr {$x0 - $half_contact}]
    set xr [expr {$x0 + $half_contact}]
    set sl [expr {$xl - 0.45}]
    set sr [expr {$xr + 0.45}]
    foreach {net xc sx} [list $left $xl $sl $right $xr $sr] {
        set up [expr {$lower != ($net in {vdd vss})}]
        set sy [expr {$up ? $y + $reach : $y - $reach}]
        hwire m1 $sy [expr {min($xc, $sx)}] [expr {max($xc, $sx)}] 0.115
        via1 $sx $sy
        stub $net $sx $sy
    }

    # gate, on the contact that faces the channel
    set gy [expr {$lower ? $y + $w / 2.0 + $poly_to_contact : $y - $w / 2.0 - $poly_to_contact}]
    set sg [expr {$sr + $column}]
    hwire m1 $gy $x0 [expr {$sg + 0.16}] 0.115
    via1 $sg $gy
    stub $gate $sg $gy
    set unused_y [expr {2 * $y - $gy}]
    hwire m1 $unused_y [expr {$x0 - 0.25}] [expr {$x0 + 0.25}] 0.115
    return [expr {$sg + $column + 0.1}]
}

# FOLLOWER
# M1 sits in an n-well of its own with a tap on its source side. Its only
# gate contact faces the bottom edge, where cds comes in from below onto a
# via at the contact, so cds has no wire of its own in the block and meets
# neither the channel nor a control line. The well reaches the bottom edge
# 1.3 um below the contact, because the contact's fringe to the substrate
# beyond a well edge 0.5 um away added 0.13 fF to cds. The vss rail starts
# to the right of this well. The generator centres a device with one gate
# contact 0.18 um off its diffusion.
proc follower {name type w l source gate drain x} {
    global lower_top vss_y well_right cds_x cds_y
    set bottom [expr {$lower_top - $w}]
    set y [expr {$bottom + $w / 2.0}]
    set half_contact [expr {$l / 2.0 + 0.145}]
    set tap_x [expr {$x + 0.65}]
    set xl [expr {$tap_x + 1.1}]
    set x0 [expr {$xl + $half_contact}]
    set xr [expr {$x0 + $half_contact}]
    place $name sky130_fd_pr__$type $x0 [expr {$y - 0.18}] w $w l $l guard 0 topc 0 botc 1

    # body tap, joined to the source
    rect nsd [expr {$tap_x - 0.25}] $bottom [expr {$tap_x + 0.25}] $lower_top
    rect nsc [expr {$tap_x - 0.085}] [expr {$bottom + 0.2}] [expr {$tap_x + 0.085}] [expr {$lower_top - 0.2}]
    rect li [expr {$tap_x - 0.15}] $bottom [expr {$tap_x + 0.15}] $lower_top
    rect mcon [expr {$tap_x - 0.115}] [expr {$bottom + 0.2}] [expr {$tap_x + 0.115}] [expr {$lower_top - 0.2}]
    rect m1 [expr {$tap_x - 0.25}] $bottom [expr {$tap_x + 0.25}] $lower_top
    set sy [expr {$lower_top - 0.3}]
    set sr [expr {$xr + 0.45}]
    foreach {net column_x} [list $source $tap_x $drain $sr] {
        if {[collides $column_x $net lower]} { error "follower's $net stub meets an upper stub" }
    }
    hwire m1 $sy $tap_x $xl 0.115
    via1 $tap_x $sy
    stub $source $tap_x $sy

    # drain
    hwire m1 $sy $xr $sr 0.115
    via1 $sr $sy
    stub $drain $sr $sy

    # gate
    set cds_x $x0
    set cds_y [expr {$bottom - 0.32}]
    via1 $cds_x $cds_y

    set well_right [expr {$xr + 0.545}]
    rect nwell $x [expr {$vss_y - 0.25}] $well_right [expr {$lower_top + 0.4}]
    return [expr {$xr + 1.05}]
}

# ROWS
# The follower is placed first, at the left edge, then the upper row and
# the rest of the lower row, each device moving right until its stubs pass
# those of the other row.
set left 0.0
set right 0.0
set order {}
foreach pass {follower upper lower} {
    foreach device $devices {
        lassign $device row name type w l left_net gate
        if {($gate eq "cds" ? "follower" : $row) eq $pass} { lappend order $device }
    }
}
set cursor_of [dict create lower [expr {$left + 0.3}] upper [expr {$left + 0.3}]]
foreach device $order {
    lassign $device row name type w l left_net gate right_net
    set cursor [dict get $cursor_of $row]
    if {$gate eq "cds"} {
        set cursor [follower $name $type $w $l $left_net $gate $right_net $left]
        set vss_left [expr {$well_right + 0.5}]
    } else {
        while {1} {
            set sr [expr {$cursor + $l + 0.29 + 0.9}]
            if {![collides $cursor $left_net $row] && ![collides $sr $right_net $row]
                    && ![collides [expr {$sr + $column}] $gate $row]} break
            set cursor [expr {$cursor + 0.05}]
        }
        set cursor [transistor $row $name $type $w $l $left_net $gate $right_net $cursor]
    }
    dict set cursor_of $row $cursor
    set right [expr {max($right, $cursor + 0.3)}]
}

# TRACKS
# Every net runs on its track from its first to its last stub, and a port
# on to its edge.
dict for {net xs} $pins {
    lassign [track_extent $xs] x1 x2
    if {$net in $left_ports} { set x1 $left }
    if {$net in $right_ports} { set x2 $right }
    track_run $net $xs [dict get $track_of $net] [track_y $net] $x1 $x2
}

# SUPPLY RAILS, TIES AND WELL
# Both rails run on metal1 and metal2 over their taps, vdd the full width
# and vss from the follower's well on. The taps stop short of the ends, so
# that the well encloses the n tap.
foreach {y diff contact x1} [list $vss_y psd psc $vss_left $vdd_y nsd nsc $left] {
    rect $diff [expr {$x1 + 0.25}] [expr {$y - 0.25}] [expr {$right - 0.25}] [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.45}] [expr {$y - 0.085}] [expr {$right - 0.45}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.25}] [expr {$y - 0.15}] [expr {$right - 0.25}] [expr {$y + 0.15}]
    rect mcon [expr {$x1 + 0.45}] [expr {$y - 0.115}] [expr {$right - 0.45}] [expr {$y + 0.115}]
    rect m1 $x1 [expr {$y - 0.25}] $right [expr {$y + 0.25}]
    rect via1 [expr {$x1 + 0.2}] [expr {$y - 0.13}] [expr {$right - 0.2}] [expr {$y + 0.13}]
    rect m2 $x1 [expr {$y - 0.25}] $right [expr {$y + 0.25}]
}
rect nwell $left [expr {$upper_base - 0.8}] $right [expr {$vdd_y + 0.45}]

# PORTS
# Ports are labelled on their tracks at the block's edge, cds on its via
# at the bottom edge, and the rails at their left ends. Inner nets that the
# benches probe are labelled too, so that their names survive a layout
# that no longer matches the schematic.
foreach port $left_ports {
    set y [track_y $port]
    pin_label $port m3 $left [expr {$y - 0.15}] [expr {$left + 0.5}] [expr {$y + 0.15}]
}
foreach port $right_ports {
    set y [track_y $port]
    pin_label $port m3 [expr {$right - 0.5}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]
}
pin_label cds m2 [expr {$cds_x - 0.16}] [expr {$cds_y - 0.16}] [expr {$cds_x + 0.16}] [expr {$cds_y + 0.16}]
foreach {port x} [list vdd $left vss $vss_left] {
    set y [set ${port}_y]
    pin_label $port m2 $x [expr {$y - 0.25}] [expr {$x + 1.0}] [expr {$y + 0.25}]
}
foreach net {src fd cs bg shold} {
    set x [tcl::mathfunc::min {*}[dict get $pins $net]]
    set y [track_y $net]
    box values [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.5}] [expr {$y + 0.15}]
    label $net c m3
}

# OUTPUT
write_cell lumen_buf
quit -noprompt
