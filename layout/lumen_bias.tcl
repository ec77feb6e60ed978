# Batch Magic: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lumen_bias.tcl
# Writes build/layout/lumen_bias.gds from the project's root.

# DEVICE TABLE
# One line a device: name, kit device, drawn w and l, drain, gate and
# source. A device drawn as several units in parallel gives the width of
# one unit. Sizes follow the schematic.
proc device {name type w l drain gate source} {
    global devices
    dict set devices $name [list $type $w $l $drain $gate $source]
}
device M1  pfet_01v8     0.5 20 r1    ibias vdd    ;# reference stack, mirror unit
device M2  pfet_01v8     0.5 20 r2    ibias r1     ;# reference stack, mirror unit
device M3  pfet_01v8     0.5 20 r3    ibias r2     ;# reference stack, mirror unit
device M4  pfet_01v8     0.5 20 m1    ibias r3     ;# reference stack, mirror unit
device M5  pfet_01v8     2   4  ibias ibias m1     ;# eight units make 16 um, each the width of M6 so the 8:1 split holds
device M6  pfet_01v8     2   4  gr    ibias m1     ;# small split, sets the filter resistance
device M7  nfet_01v8     4   1  gr    gr    ibias  ;# diode, sets Vgs on M8
device M8  nfet_01v8     0.5 20 ibias gr    vbp1   ;# filter resistor
device M9  pfet_01v8     5   8  vdd   vbp1  vdd    ;# filter capacitor, inverted
device M10 pfet_01v8     5   8  vdd   vbp1  vdd    ;# filter capacitor, inverted
device M11 pfet_01v8     5   8  vdd   vbp1  vdd    ;# filter capacitor, inverted
device M12 pfet_01v8     0.5 20 f1    ibias vdd    ;# feed stack, half the reference
device M13 pfet_01v8     0.5 20 f2    ibias f1     ;# feed stack, half the reference
device M14 pfet_01v8     0.5 20 f3    ibias f2     ;# feed stack, half the reference
device M15 pfet_01v8     0.5 20 f4    ibias f3     ;# feed stack, half the reference
device M16 pfet_01v8     0.5 20 f5    ibias f4     ;# feed stack, half the reference
device M17 pfet_01v8     0.5 20 f6    ibias f5     ;# feed stack, half the reference
device M18 pfet_01v8     0.5 20 f7    ibias f6     ;# feed stack, half the reference
device M19 pfet_01v8     0.5 20 vbn2  ibias f7     ;# feed stack, half the reference
device M20 nfet_01v8     1   20 vbn2  vbn2  e      ;# narrow cascode replica, sets vbn2
device M21 nfet_01v8     8   2  e     e     vss    ;# four units make 32 um, interleaved with M22
device M22 nfet_01v8     8   2  lg    e     vss    ;# four units make 32 um, copy of M21
device M23 pfet_01v8     2   10 g1    lg    vdd    ;# copies the load at half current
device M24 pfet_01v8     2   10 g2    lg    g1     ;# copies the load at half current
device M25 pfet_01v8     2   10 g3    lg    g2     ;# copies the load at half current
device M26 pfet_01v8     2   10 g4    lg    g3     ;# copies the load at half current
device M27 pfet_01v8     2   10 g5    lg    g4     ;# copies the load at half current
device M28 pfet_01v8     2   10 g6    lg    g5     ;# copies the load at half current
device M29 pfet_01v8     2   10 g7    lg    g6     ;# copies the load at half current
device M30 pfet_01v8     2   10 lm    lg    g7     ;# copies the load at half current
device M31 pfet_01v8     4   4  lg    ibias lm     ;# copy of the amplifier cascode
device M32 pfet_01v8     0.5 6  gl    ibias lm     ;# small split, sets the filter resistance
device M33 nfet_01v8     8   1  gl    gl    lg     ;# two units make 16 um, wide diode for a low Vgs on M34
device M34 nfet_01v8     0.5 20 lg    gl    vbp2   ;# filter resistor
device M35 pfet_01v8     5   8  vdd   vbp2  vdd    ;# filter capacitor, inverted
device M36 pfet_01v8     5   8  vdd   vbp2  vdd    ;# filter capacitor, inverted
device M37 pfet_01v8     5   8  vdd   vbp2  vdd    ;# filter capacitor, inverted
device M38 nfet_01v8_lvt 8   0.5 vbp2 vbp2  lg     ;# start-up slew diode, idle at zero Vds
device M39 nfet_01v8_lvt 2   0.5 vbp1 vbp1  ibias  ;# slew diode for vbp1, under 1% of M8's conductance
device M40 nfet_01v8_lvt 0.5 0.5 vbp1 start ibias  ;# start-up switch across M8, smallest drain on vbp1
device M41 nfet_01v8_lvt 0.5 0.5 vbp2 start lg     ;# start-up switch across M34, smallest drain on vbp2
device M42 nfet_01v8     0.5 20 start e     vss    ;# drains start a few ms after e rises
set start_cap {start vdd 7}                        ;# Ct, about 100 fF, lifts start with vdd

# FLOORPLAN
# Long-channel devices stand one above the other in columns, each channel
# horizontal, and bring drain and source out sideways to tracks in the
# margins beside the column. Columns are listed from the left with the side
# of their gate tracks and their devices from the bottom. A name ending in
# /f has its drain on the left, and a dummy copies the size of the device
# before it (or after it, at the foot of a column) and is tied off to the
# rail.
# The mirror holds the reference stack (A) and the feed stack (B) in the
# order B A B B A B B A B B A B, which shares one centroid; the stacks run
# away from vdd at the top, so vbn2 and m1 leave at the bottom. The
# cascode's nine units stand in three columns around M6. The load copy
# turns over at the top of its first column and ends on M31 and M32.
set pmos_columns {
    mirror    left  {dummy M19 M4 M18/f M17 M3/f M16/f M15 M2 M14/f M13 M1/f M12/f dummy}
    cascode_a left  {dummy M5/f M5/f M5/f dummy}
    cascode_b right {dummy M5 M6 M5 dummy}
    cascode_c left  {dummy M5/f M5/f M5/f dummy}
    load_a    left  {M23/f M24 M25/f M26}
    load_b    right {M32 M31 M30/f M29 M28/f M27}
    filter1   left  {M9 M10 M11}
    filter2   left  {M35 M36 M37}
}
set nmos_columns {
    resistors right {M42 M20 M34 M8}
}
# Wide short devices stand side by side in a row under the channel, as in
# the core. M21 and M22 alternate as A B B A A B B A between dummies.
set nmos_row {dummy M21 M22 M22/f M21/f M21 M22 M22/f M21/f dummy M33 M33 M7 M39 M40 M41 M38}

# Channel tracks between the rows, from the bottom. Nets that share a track
# must not overlap.
set tracks {
    {e}
    {vbp2}
    {vbp1}
    {lg}
    {gl}
    {gr}
    {ibias}
    {vbn2}
    {m1 start}
}
set ports_left {ibias}
set ports_right {vbp1 vbp2 vbn2}

# GRID
set track_pitch 0.7
set margin_pitch 0.6                 ;# track pitch in the margins
set contact_to_track 0.45
set strip_gap 0.6                    ;# between gate strips of different nets
set vss_y 0.0

# DRAWING PRIMITIVES
source [file join [file dirname [info script]] draw.tcl]
open_cell lumen_bias

# ROWS OF A COLUMN
# Neighbours with the same gate and length share one gate strip, so their
# gates join through the poly; other neighbours keep strip_gap between
# their strips.
proc contact_offset {type} { expr {[string match n* $type] ? 0.275 : 0.32} }

proc rail_of {type} { expr {[string match n* $type] ? "vss" : "vdd"} }

set count [dict create]
proc expand_rows {column names} {
    global devices count
    set rows {}
    foreach entry $names {
        set flip [string match */f $entry]
        set name [string map {/f ""} $entry]
        lappend rows [list $name $flip]
    }
    set result {}
    set index 0
    foreach row $rows {
        lassign $row name flip
        if {$name eq "dummy"} {
            set neighbour ""
            foreach other [concat [lreverse [lrange $rows 0 [expr {$index - 1}]]] [lrange $rows [expr {$index + 1}] end]] {
                if {[lindex $other 0] ne "dummy"} { set neighbour [lindex $other 0]; break }
            }
            lassign [dict get $devices $neighbour] type w l
            set rail [rail_of $type]
            set inst ${column}_dummy$index
            lappend result [dict create inst $inst type $type w $w l $l left $rail gate $rail right $rail]
        } else {
            lassign [dict get $devices $name] type w l drain gate source
            dict incr count $name
            set inst ${name}_[dict get $count $name]
            set left $source
            set right $drain
            if {$flip} { lassign [list $drain $source] left right }
            lappend result [dict create inst $inst type $type w $w l $l left $left gate $gate right $right]
        }
        incr index
    }
    return $result
}

# Centres from the column's base, and the column's height
proc stack_rows {rows} {
    global strip_gap
    set placed {}
    set previous ""
    foreach row $rows {
        set pc [contact_offset [dict get $row type]]
        set w [dict get $row w]
        if {$previous eq ""} {
            set y [expr {$w / 2.0 + $pc + 0.2}]
        } else {
            set shared [expr {[dict get $previous gate] eq [dict get $row gate] &&
                [dict get $previous l] == [dict get $row l] && [dict get $previous type] eq [dict get $row type]}]
            set y [expr {[dict get $previous y] + [dict get $previous w] / 2.0 + $w / 2.0 + 2 * $pc +
                ($shared ? 0 : $strip_gap)}]
            dict set row shared $shared
        }
        dict set row y $y
        lappend placed $row
        set previous $row
    }
    set last [lindex $placed end]
    set height [expr {[dict get $last y] + [dict get $last w] / 2.0 + [contact_offset [dict get $last type]] + 0.2}]
    return [list $placed $height]
}

# Pins of a column: side, net, height and the x of its contact relative to
# the column's centre. Each gate strip group gives one pin, on the strip
# that faces the channel.
proc column_pins {rows gate_side facing} {
    set pins {}
    set group {}
    set groups {}
    foreach row $rows {
        if {[dict exists $row shared] && [dict get $row shared]} {
            lappend group $row
        } else {
            if {[llength $group]} { lappend groups $group }
            set group [list $row]
        }
        set half [expr {[dict get $row l] / 2.0 + 0.145}]
        lappend pins [list left [dict get $row left] [dict get $row y] [expr {-$half}]]
        lappend pins [list right [dict get $row right] [dict get $row y] $half]
    }
    lappend groups $group
    foreach group $groups {
        if {$facing eq "down"} {
            set row [lindex $group 0]
            set y [expr {[dict get $row y] - [dict get $row w] / 2.0 - [contact_offset [dict get $row type]]}]
        } else {
            set row [lindex $group end]
            set y [expr {[dict get $row y] + [dict get $row w] / 2.0 + [contact_offset [dict get $row type]]}]
        }
        lappend pins [list $gate_side [dict get $row gate] $y gate]
    }
    return $pins
}

# VERTICAL PLAN
# The NMOS row and the resistor column stand on the vss rail, the channel
# lies above them, and the PMOS columns stand on an n-well tie strip above
# the channel, under the vdd rail.
set columns [dict create]
set pmos_height 0
foreach {name side names} $pmos_columns {
    lassign [stack_rows [expand_rows $name $names]] rows height
    dict set columns $name [dict create rows $rows side $side region pmos]
    set pmos_height [expr {max($pmos_height, $height)}]
}
set resistor_height 0
foreach {name side names} $nmos_columns {
    lassign [stack_rows [expand_rows $name $names]] rows height
    dict set columns $name [dict create rows $rows side $side region nmos]
    set resistor_height [expr {max($resistor_height, $height)}]
}
set row_devices [expand_rows row $nmos_row]
set row_w 0
foreach row $row_devices { set row_w [expr {max($row_w, [dict get $row w])}] }

set nmos_base [expr {$vss_y + 0.95}]
set nrow_y [expr {$nmos_base + $row_w / 2.0 + 0.5}]
set nmos_top [expr {max($nrow_y + $row_w / 2.0 + 0.275 + 0.16, $nmos_base + $resistor_height)}]
set track_y0 [expr {$nmos_top + 0.7}]
set tie_y [expr {$track_y0 + $track_pitch * ([llength $tracks] - 1) + 0.95}]
set pmos_base [expr {$tie_y + 0.8}]
set pmos_top [expr {$pmos_base + $pmos_height}]
set vdd_y [expr {$pmos_top + 0.85}]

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

# M2 REGISTER
# Every vertical metal2 piece is kept, so that two nets that come too close
# stop the script instead of shorting.
set metal2 {}
set clashes {}
proc keep_m2 {net x y1 y2} {
    global metal2 clashes
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    foreach piece $metal2 {
        lassign $piece other ox olow ohigh
        if {$other ne $net && abs($ox - $x) < 0.55 && $low < $ohigh + 0.5 && $high > $olow - 0.5} {
            lappend clashes "metal2 of $net at $x ($low to $high) meets $other at $ox ($olow to $ohigh)"
        }
    }
    lappend metal2 [list $net $x $low $high]
}

# Channel pins: net and x of every stub that lands on a track
set channel_pins [dict create]
proc channel_pin {net x} {
    global channel_pins
    dict lappend channel_pins $net $x
}

# NET USE
# A net whose pins all lie in one margin stays there; every other net runs
# on a channel track.
set margins {}
foreach region {pmos nmos} {
    set names [lmap {name side rows} [set ${region}_columns] {set name}]
    set previous ""
    foreach name $names {
        lappend margins [list $region $previous $name]
        set previous $name
    }
    lappend margins [list $region $previous ""]
}
set net_margins [dict create]
foreach margin $margins {
    lassign $margin region left right
    foreach {column side} [list $left right $right left] {
        if {$column eq ""} continue
        set info [dict get $columns $column]
        foreach pin [column_pins [dict get $info rows] [dict get $info side] [expr {$region eq "pmos" ? "down" : "up"}]] {
            if {[lindex $pin 0] eq $side} { dict set net_margins [lindex $pin 1] $margin 1 }
        }
    }
}
set routed [dict create]
foreach row $row_devices {
    foreach key {left gate right} { dict set routed [dict get $row $key] 1 }
}
foreach net [concat [lrange $start_cap 0 0] $ports_left $ports_right] { dict set routed $net 1 }
dict for {net used} $net_margins {
    if {[dict size $used] > 1} { dict set routed $net 1 }
}
foreach rail {vdd vss} { dict unset routed $rail }

# MARGIN TRACKS
# A margin holds the tracks of the column on its left, then those of nets
# that both columns use, then those of the column on its right, so that no
# metal1 lead from one side crosses one from the other. Supply pins close
# together make one piece that runs to the nearer supply strip; routed nets
# run to the channel.
set infinity 1e6
proc segments_of {pins region} {
    global routed infinity pmos_height
    set by_net [dict create]
    foreach pin $pins {
        lassign $pin owner net y column offset
        dict lappend by_net $net [list $owner $y $column $offset]
    }
    set segments {}
    dict for {net list} $by_net {
        set list [lsort -real -index 1 $list]
        if {$net in {vdd vss}} {
            set clusters {}
            set cluster {}
            foreach item $list {
                if {[llength $cluster] && [lindex $item 1] - [lindex $cluster end 1] > 3.0} {
                    lappend clusters $cluster
                    set cluster {}
                }
                lappend cluster $item
            }
            lappend clusters $cluster
        } else {
            set clusters [list $list]
        }
        foreach cluster $clusters {
            set owners [lsort -unique [lmap item $cluster {lindex $item 0}]]
            set owner [expr {[llength $owners] > 1 ? "both" : [lindex $owners 0]}]
            set low [lindex $cluster 0 1]
            set high [lindex $cluster end 1]
            if {$net eq "vdd"} {
                if {($low + $high) / 2.0 > $pmos_height / 2.0} { set high $infinity } else { set low -$infinity }
            } elseif {$net eq "vss"} {
                set low -$infinity
            } elseif {[dict exists $routed $net]} {
                if {$region eq "pmos"} { set low -$infinity } else { set high $infinity }
            }
            lappend segments [list $net $owner $low $high [lmap item $cluster {lrange $item 1 3}]]
        }
    }
    return $segments
}

# First-fit packing of one owner's segments onto tracks; returns a list
# of tracks, each a list of segments.
proc pack {segments} {
    set tracks {}
    foreach segment [lsort -real -index 2 $segments] {
        set low [lindex $segment 2]
        set placed 0
        set index 0
        foreach track $tracks {
            set last [lindex $track end]
            if {[lindex $last 0] eq [lindex $segment 0] || [lindex $last 3] + 0.5 < $low} {
                lset tracks $index end+1 $segment
                set placed 1
                break
            }
            incr index
        }
        if {!$placed} { lappend tracks [list $segment] }
    }
    return $tracks
}

proc margin_tracks {region left right extra} {
    global columns
    set pins {}
    foreach {column side owner} [list $left right left $right left right] {
        if {$column eq ""} continue
        set info [dict get $columns $column]
        foreach pin [column_pins [dict get $info rows] [dict get $info side] [expr {$region eq "pmos" ? "down" : "up"}]] {
            lassign $pin pin_side net y offset
            if {$pin_side eq $side} { lappend pins [list $owner $net $y $column $offset] }
        }
    }
    set segments [concat [segments_of $pins $region] $extra]
    set result {}
    foreach owner {left both right} {
        set mine [lsearch -all -inline -index 1 $segments $owner]
        set packed [pack $mine]
        if {$owner eq "right"} { set packed [lreverse $packed] }
        set result [concat $result $packed]
    }
    return $result
}

# COLUMN PLACEMENT
# Each margin's width follows from its tracks. The outer margins also carry
# the links that join the tie strip to the vdd rail, and the resistor
# column's left margin starts where the NMOS row ends.
proc place_region {region names x_start extra_left extra_right} {
    global columns contact_to_track margin_pitch
    set x $x_start
    set margin_x [dict create]
    set previous ""
    foreach name [concat $names [list ""]] {
        set extra {}
        if {$previous eq ""} { set extra $extra_left }
        if {$name eq ""} { set extra $extra_right }
        set tracks [margin_tracks $region $previous $name $extra]
        set count [llength $tracks]
        if {$previous eq ""} {
            set first [expr {$x + 0.5}]
        } else {
            set first [expr {$x + $contact_to_track}]
        }
        set xs {}
        for {set i 0} {$i < $count} {incr i} { lappend xs [expr {$first + $i * $margin_pitch}] }
        dict set margin_x [list $previous $name] [list $tracks $xs]
        if {$name eq ""} {
            set x [expr {$count ? [lindex $xs end] + 0.5 : $x + 0.5}]
            break
        }
        set l [tcl::mathfunc::max {*}[lmap row [dict get $columns $name rows] {dict get $row l}]]
        set half [expr {$l / 2.0 + 0.145}]
        if {$count} {
            set contact [expr {[lindex $xs end] + $contact_to_track}]
        } elseif {$previous eq ""} {
            set contact [expr {$x + 0.5}]
        } else {
            set contact [expr {$x + 1.0}]
        }
        dict set columns $name x [expr {$contact + $half}]
        set x [expr {$contact + 2 * $half}]
        set previous $name
    }
    return [list $x $margin_x]
}

# NMOS ROW
# As in the core: each transistor takes its drain, source and channel-side
# gate contact out sideways to stub columns of its own.
set row_x 0.0
set row_stubs {}
proc row_transistor {row} {
    global row_x nrow_y row_stubs
    set type [dict get $row type]
    set w [dict get $row w]
    set l [dict get $row l]
    set half [expr {$l / 2.0 + 0.145}]
    set x0 [expr {$row_x + $half + 0.45}]
    place [dict get $row inst] sky130_fd_pr__$type $x0 $nrow_y w $w l $l guard 0 topc 1 botc 1
    set xl [expr {$x0 - $half}]
    set xr [expr {$x0 + $half}]
    set sl [expr {$xl - 0.45}]
    set sr [expr {$xr + 0.45}]
    hwire m1 $nrow_y $sl $xl 0.115
    hwire m1 $nrow_y $xr $sr 0.115
    via1 $sl $nrow_y
    via1 $sr $nrow_y
    set gy [expr {$nrow_y + $w / 2.0 + 0.275}]
    set sg [expr {$sr + 0.6}]
    hwire m1 $gy $x0 [expr {$sg + 0.16}] 0.115
    via1 $sg $gy
    lappend row_stubs [list [dict get $row left] $sl $nrow_y] [list [dict get $row gate] $sg $gy] \
        [list [dict get $row right] $sr $nrow_y]
    set row_x [expr {$sg + 0.7}]
}
foreach row $row_devices { row_transistor $row }

# X PLAN
set pmos_names [lmap {name side rows} $pmos_columns {set name}]
set nmos_names [lmap {name side rows} $nmos_columns {set name}]
set link_left [list [list vdd left -$infinity $infinity {}]]
set link_right [list [list vdd right -$infinity $infinity {}]]
lassign [place_region pmos $pmos_names -0.5 $link_left $link_right] pmos_right pmos_margins
lassign [place_region nmos $nmos_names [expr {$row_x - 0.5}] {} {}] nmos_right nmos_margins
set left -1.0
set right [expr {max($pmos_right, $nmos_right) + 0.5}]

# COLUMNS
proc draw_column {name region} {
    global columns pmos_base nmos_base
    set info [dict get $columns $name]
    set base [expr {$region eq "pmos" ? $pmos_base : $nmos_base}]
    foreach row [dict get $info rows] {
        set y [expr {$base + [dict get $row y]}]
        place [dict get $row inst] sky130_fd_pr__[dict get $row type] [dict get $info x] $y \
            w [dict get $row w] l [dict get $row l] guard 0 topc 1 botc 1
    }
}
foreach name $pmos_names { draw_column $name pmos }
foreach name $nmos_names { draw_column $name nmos }

# Leads from a column's pins to the margin tracks, and the tracks
proc draw_margins {region margin_map} {
    global columns pmos_base nmos_base infinity tie_y vdd_y vss_y
    set base [expr {$region eq "pmos" ? $pmos_base : $nmos_base}]
    dict for {key value} $margin_map {
        lassign $value tracks xs
        foreach track $tracks x $xs {
            foreach segment $track {
                lassign $segment net owner low high points
                set ys {}
                foreach point $points {
                    lassign $point y column offset
                    set y [expr {$base + $y}]
                    set xc [dict get $columns $column x]
                    set px [expr {$offset eq "gate" ? $xc : $xc + $offset}]
                    hwire m1 $y $px $x 0.115
                    via1 $x $y
                    lappend ys $y
                }
                if {$low <= -$infinity} {
                    if {$net eq "vdd"} { set y1 $tie_y; via1 $x $tie_y
                    } elseif {$net eq "vss"} { set y1 $vss_y; via1 $x $vss_y
                    } else { set y1 [track_y $net]; via2 $x $y1; channel_pin $net $x }
                } else {
                    set y1 [tcl::mathfunc::min {*}$ys]
                }
                if {$high >= $infinity} {
                    if {$net eq "vdd"} { set y2 $vdd_y; via1 $x $vdd_y
                    } else { set y2 [track_y $net]; via2 $x $y2; channel_pin $net $x }
                } else {
                    set y2 [tcl::mathfunc::max {*}$ys]
                }
                vwire m2 $x $y1 $y2
                keep_m2 $net $x $y1 $y2
            }
        }
    }
}
draw_margins pmos $pmos_margins
draw_margins nmos $nmos_margins

# Stubs of the NMOS row
foreach stub $row_stubs {
    lassign $stub net x y
    if {$net eq "vss"} {
        vwire m2 $x $vss_y $y
        via1 $x $vss_y
        keep_m2 $net $x $vss_y $y
    } else {
        set ty [track_y $net]
        vwire m2 $x $y $ty
        via2 $x $ty
        keep_m2 $net $x $y $ty
        channel_pin $net $x
    }
}

# START CAPACITOR
# Ct stands over the vbp2 filter column, its bottom plate reaching up to
# the vdd rail beside the MIM and its top plate dropping on metal4 to a via
# stack 1.4 um below the bottom plate, from where start runs down the
# column's centre line to the channel.
lassign $start_cap top_net bottom_net side
set drop_x [dict get $columns filter2 x]
set cap_x [expr {$drop_x + 0.73}]
set cap_y [expr {$vdd_y - 0.9 - $side / 2.0}]
place Ct sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y w $side l $side ccov 100
set plate_top [expr {$cap_y + $side / 2.0 + 0.2}]
rect m3 [expr {$cap_x - $side / 2.0 + 1.0}] $plate_top [expr {$cap_x + $side / 2.0 - 1.0}] [expr {$vdd_y + 0.19}]
for {set x [expr {$cap_x - $side / 2.0 + 1.4}]} {$x < $cap_x + $side / 2.0 - 1.3} {set x [expr {$x + 0.8}]} {
    via2 $x $vdd_y
    via1 $x $vdd_y
    keep_m2 vdd $x [expr {$vdd_y - 0.2}] [expr {$vdd_y + 0.2}]
}
set pad_y [expr {$cap_y - $side / 2.0 - 0.2 - 1.4 - 0.25}]
rect m4 [expr {$drop_x - 0.3}] [expr {$pad_y - 0.25}] [expr {$drop_x + 0.3}] $cap_y
square m3 $drop_x $pad_y 0.25
square m4 $drop_x $pad_y 0.25
square via3 $drop_x $pad_y 0.16
via2 $drop_x $pad_y
set ty [track_y $top_net]
vwire m2 $drop_x $ty $pad_y
via2 $drop_x $ty
keep_m2 $top_net $drop_x $ty $pad_y
channel_pin $top_net $drop_x

if {[llength $clashes]} { error [join $clashes "\n"] }

# CHANNEL TRACKS
# Every net runs on its track from its first to its last stub, and a port
# runs on to its edge of the block.
set track_ends [dict create]
dict for {net xs} $channel_pins {
    lassign [track_extent $xs] x1 x2
    if {$net in $ports_left} { set x1 $left }
    if {$net in $ports_right} { set x2 $right }
    dict set track_ends $net [list $x1 $x2]
    track_run $net $xs [dict get $track_of $net] [track_y $net] $x1 $x2
}

# SUPPLY RAILS AND TIES
# The vss rail taps the substrate under the NMOS row. The vdd rail and a
# tie strip along the foot of the n-well tap the well above and below the
# PMOS columns.
foreach {y diff contact} [list $vss_y psd psc $vdd_y nsd nsc $tie_y nsd nsc] {
    rect $diff $left [expr {$y - 0.25}] $right [expr {$y + 0.25}]
    rect $contact [expr {$left + 0.2}] [expr {$y - 0.085}] [expr {$right - 0.2}] [expr {$y + 0.085}]
    rect li $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    rect mcon [expr {$left + 0.2}] [expr {$y - 0.115}] [expr {$right - 0.2}] [expr {$y + 0.115}]
    rect m1 $left [expr {$y - 0.25}] $right [expr {$y + 0.25}]
}
rect nwell [expr {$left - 0.4}] [expr {$tie_y - 0.45}] [expr {$right + 0.4}] [expr {$vdd_y + 0.45}]

# PORTS
# Signal ports are labelled at the block's edge on their channel tracks,
# the supplies on their rails.
foreach port [concat $ports_left $ports_right] {
    lassign [dict get $track_ends $port] x1 x2
    set y [track_y $port]
    if {$port in $ports_left} {
        pin_label $port m3 $x1 [expr {$y - 0.15}] [expr {$x1 + 0.5}] [expr {$y + 0.15}]
    } else {
        pin_label $port m3 [expr {$x2 - 0.5}] [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
}
foreach port {vdd vss} {
    set y [set ${port}_y]
    pin_label $port m1 $left [expr {$y - 0.25}] [expr {$left + 1.0}] [expr {$y + 0.25}]
}

# Inner nets that the benches probe are labelled too.
foreach net {gr m1 lg} {
    lassign [dict get $track_ends $net] x1 x2
    set y [track_y $net]
    box values $x1 [expr {$y - 0.15}] [expr {$x1 + 0.5}] [expr {$y + 0.15}]
    label $net c m3
}

# OUTPUT
write_cell lumen_bias
quit -noprompt
