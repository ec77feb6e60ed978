# Batch Magic: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lumen_core.tcl
# Writes build/layout/lumen_core.gds from the project's root.

# DEVICE TABLE
# One line a transistor: cell, name, device, w, l, and the nets on its left
# terminal, gate and right terminal. Cell pins carry the names of the
# schematic, other names are local to each copy. Sizes follow the leaf
# schematics.
proc transistor_row {cell name type w l left gate right} {
    global device
    lappend device($cell) $name $type $w $l $left $gate $right
}
transistor_row sel   M6 nfet_01v8     0.42 0.15 selb sel vss    ;# minimum size logic
transistor_row sel   M5 pfet_01v8     0.42 0.15 selb sel vdd    ;# minimum size logic
transistor_row sel   M3 nfet_01v8     0.42 0.15 vref selb pd    ;# minimum junction on pd
transistor_row sel   M8 pfet_01v8     0.42 0.5  pd vref vref    ;# p junction offsets M1 and M3 on pd
transistor_row sel   M9 pfet_01v8     0.42 0.5  pd vref vref    ;# p junction offsets M1 and M3 on pd
transistor_row sel   M1 nfet_01v8     0.42 0.5  pd sel x        ;# NMOS-only select, long L for leakage
transistor_row sel   M7 pfet_01v8     0.42 0.5  x vref vref     ;# p junction offsets M1 on x
transistor_row sw    M4 nfet_01v8     0.42 0.15 enb en vss      ;# minimum size logic
transistor_row sw    M3 pfet_01v8     0.42 0.15 enb en vdd      ;# minimum size logic
transistor_row sw    M1 nfet_01v8     0.42 0.15 a en b          ;# minimum L keeps the halo Vt high
transistor_row sw    M2 pfet_01v8_lvt 0.42 0.8  b enb a         ;# long L limits leakage near 1.55 V
transistor_row clrsw M1 nfet_01v8     0.42 0.15 a en mid          ;# minimum junction on cds
transistor_row clrsw M2 nfet_01v8     0.42 0.15 mid en b          ;# same device, stacked for leakage
transistor_row rstsw M5 nfet_01v8     0.42 0.15 rstb rst vss    ;# minimum size logic
transistor_row rstsw M4 pfet_01v8     0.42 0.15 rstb rst vdd    ;# minimum size logic
transistor_row rstsw M2 pfet_01v8     0.42 0.5  x rstb vo       ;# long L blocks leakage from vo
transistor_row rstsw M1 nfet_01v8     0.64 0.15 vo rst x        ;# W sets charge against M3
transistor_row rstsw M3 nfet_01v8     0.42 0.15 rstb x rstb     ;# minimum gate for compensation
transistor_row amp   M1 nfet_01v8     3    2    vss x n1        ;# input, flicker against gate load
transistor_row amp   M2 nfet_01v8     0.84 20   n1 vbn2 vo      ;# long cascode, output resistance
transistor_row amp   M3 pfet_01v8     4    4    vo vbp1 n2      ;# cascode on its own bias
transistor_row amp   M7 pfet_01v8     2    10   n2 vbp2 s3      ;# series load stack, low gm
transistor_row amp   M6 pfet_01v8     2    10   s3 vbp2 s2      ;# series load stack, low gm
transistor_row amp   M5 pfet_01v8     2    10   s2 vbp2 s1      ;# series load stack, low gm
transistor_row amp   M4 pfet_01v8     2    10   s1 vbp2 vdd     ;# series load stack, low gm

# Capacitors: top plate, bottom plate, side of the square plate
set unit_side 1.96                                 ;# centres the extracted conversion gain at tt
set capacitor(Cfb) [list x vo $unit_side]         ;# one unit sets the gain
set capacitor(Ct)  [list x drive $unit_side]      ;# same unit as Cfb
set capacitor(C1a) {p1 r1 4.85}                   ;# half of C1
set capacitor(C2)  {cds p2 6.9}                   ;# one plate, least perimeter on p2
set capacitor(C1b) {p1 r1 4.85}                   ;# half of C1
set capacitor(dummy) {shield shield 4.85}         ;# C1's plate, both plates on the shield

# PLACEMENT ORDER
# Cells from left to right with their pin nets; a part places some of a
# cell's transistors. A group places a row of capacitors, starting at the
# given offset from the cursor, and the plates' rises get free columns in
# the rows below.
# The select cells' devices on x stand together next to the feedback pair,
# the reset switch and the input device, so that x stays short. A link
# column joins x's channel track to x.over, the stretch of x that runs
# over the channel, beside the PMOS row, to Cfb, Ct, the reset switch and
# the input gate, so that the downward stubs of vo never cross x there.
# Island transistors stand under the stack's row. A gap leaves a free
# column for the vdd link around the island. A name ending in /f swaps the
# device's drain and source. clr stands between the two halves of trk2, so
# that the stubs beside cds are p2's, which C2 spans, and not p1's. trk2's
# NMOS is swapped so that its gate line passes under vo rather than p2.
set sel_rest {M6 M5 M3 M8 M9}
set floorplan [subst {
    part  amp   amp   {x x vo vo vbn2 vbn2 vbp1 vbp1 vbp2 vbp2} {M4 M5 M6 M7}
    part  sel1  sel   {pd pd1 x x vref vref sel sel1} {$sel_rest}
    part  sel2  sel   {pd pd2 x x vref vref sel sel2} {$sel_rest}
    part  sel3  sel   {pd pd3 x x vref vref sel sel3} {$sel_rest}
    part  sel4  sel   {pd pd4 x x vref vref sel sel4} {$sel_rest}
    island sel4 sel   {pd pd4 x x vref vref sel sel4} {M1 M7}
    island sel3 sel   {pd pd3 x x vref vref sel sel3} {M1 M7}
    island sel2 sel   {pd pd2 x x vref vref sel sel2} {M1 M7}
    island sel1 sel   {pd pd1 x x vref vref sel sel1} {M1 M7}
    cell  drive sel   {pd drive x vtest vref vref sel test}
    link  x x.over
    group feedback 0.0
    island rst  rstsw {x x.over vo vo rst rst} {M5 M4 M2 M1 M3}
    part  amp   amp   {x x.over vo vo vbn2 vbn2 vbp1 vbp1 vbp2 vbp2} {M1 M2 M3}
    gap   left
    group stack -8.0
    island trk1 sw    {a vo b p1 en trk1} {M2 M1}
    island xfer sw    {a p1 b p2 en xfer} {M1 M2}
    island trk2 sw    {a vo b p2 en trk2} {M2}
    island clr  clrsw {a cds b vref en clr mid clrmid} {M1}
    island trk2 sw    {a vo b p2 en trk2} {M1/f}
    gap   right
    part  trk1  sw    {a vo b p1 en trk1} {M4 M3}
    part  xfer  sw    {a p1 b p2 en xfer} {M4 M3}
    part  trk2  sw    {a vo b p2 en trk2} {M4 M3}
    part  clr   clrsw {a cds b vref en clr mid clrmid} {M2}
    cell  ref1  sw    {a r1 b vref en ref1}
}]

# Tracks of the routing channel between the NMOS and PMOS rows, from the
# bottom. Local nets share a track with other copies of their cell. x takes
# the top track, next to the PMOS row, and its only neighbour below it is a
# photodiode line, which is held at vref or joined to x.
set tracks {
    {sel1 en rst test s1}
    {selb enb rstb n1 vdd_link}
    {vo sel2}
    {s2 trk1.enb sel3 vtest}
    {vref}
    {clrmid n2}
    {vbn2 drive xfer.enb sel4}
    {vbp2 trk2.enb pd1}
    {vbp1}
    {pd2 s3 xfer}
    {trk2 pd3}
    {clr pd4}
    {x r1}
}
set over_tracks {x.over}             ;# between the PMOS row and the vdd rail

# GRID
set track_y0 2.8                     ;# first track
set track_pitch 0.7
set nrow_y 0.0                       ;# NMOS centres
set prow_y 13.6                      ;# PMOS centres
set vss_y -2.75
set vdd_y 16.6
set drop_y 17.3                      ;# rises meet the plate drops here
set island_y [dict create p1 17.35 p2 18.05 cds 18.75]
set cap_y 20.1                       ;# bottom edge of the bottom plates, 1.34 um over the island's metal3
set column 0.6                       ;# stub pitch
set plate_gap 1.2
set feedback_gap 2.0                 ;# room for the grounded wall between Cfb and Ct
set c2_gap 4.5                       ;# keeps C2's plate and strap clear of C1 and its straps

# DRAWING PRIMITIVES
source [file join [file dirname [info script]] draw.tcl]
open_cell lumen_core

# TRACK LOOK-UP
set track_of [dict create]
set index 0
foreach names $tracks {
    foreach name $names { dict set track_of $name $index }
    incr index
}

# A net takes the track of its own name, or else that of the cell pin it
# is wired to.
set track_index [dict create]
proc track_y {net {formal ""}} {
    global track_of track_index track_y0 track_pitch over_tracks vdd_y
    if {$net in $over_tracks} {
        dict set track_index $net $net
        return [expr {$vdd_y - 1.3}]
    }
    if {![dict exists $track_index $net]} {
        set base [lindex [split $net .] end]
        if {[dict exists $track_of $net]} {
            dict set track_index $net [dict get $track_of $net]
        } elseif {[dict exists $track_of $base]} {
            dict set track_index $net [dict get $track_of $base]
        } elseif {[dict exists $track_of $formal]} {
            dict set track_index $net [dict get $track_of $formal]
        } else {
            error "net $net has no track"
        }
    }
    return [expr {$track_y0 + $track_pitch * [dict get $track_index $net]}]
}

# Pins of every net, as stub columns that end on the net's track
set pins [dict create]
proc add_pin {net x} {
    global pins
    dict lappend pins $net $x
}

# TRANSISTORS
# Each device has its gate contacts top and bottom, so its channel sits on
# the placement origin. The drain, source and channel-side gate contact
# are brought out sideways on metal1 to their own stub columns, so no two
# stubs share a column anywhere in the block.
# Transistors of the island stand in the PMOS row, NMOS ones in a notch of
# the n-well, and take their p2 and cds terminals straight up to the
# island tracks under C2.
set island_nets {p1 p2 cds}
set island_pins [dict create]
set notches {}
set gate_stub [dict create]
proc transistor {inst type w l left gate right formals x {upper 0}} {
    global nrow_y prow_y vss_y vdd_y column island_nets island_pins island_y notches gate_stub
    set nmos [string match n* $type]
    set low [expr {$nmos && !$upper}]
    set y [expr {$low ? $nrow_y : $prow_y}]
    set poly_to_contact [expr {$nmos ? 0.275 : 0.32}]
    set half_contact [expr {$l / 2.0 + 0.145}]
    set x0 [expr {$x + $half_contact + 0.45}]
    place $inst sky130_fd_pr__$type $x0 $y w $w l $l guard 0 topc 1 botc 1
    if {$nmos && $upper} {
        set half [expr {$l / 2.0 + 0.29 + 0.34}]
        lappend notches [list [expr {$x0 - $half}] [expr {$x0 + $half}] [expr {$y + $w / 2.0 + 0.6}]]
    }

    # source and drain
    set xl [expr {$x0 - $half_contact}]
    set xr [expr {$x0 + $half_contact}]
    set sl [expr {$xl - 0.45}]
    set sr [expr {$xr + 0.45}]
    hwire m1 $y $sl $xl 0.115
    hwire m1 $y $xr $sr 0.115
    via1 $sl $y
    via1 $sr $y

    # gate, on the contact that faces the channel
    set gy [expr {$low ? $y + $w / 2.0 + $poly_to_contact : $y - $w / 2.0 - $poly_to_contact}]
    set sg [expr {$sr + $column}]
    hwire m1 $gy $x0 [expr {$sg + 0.16}] 0.115
    via1 $sg $gy
    dict set gate_stub $inst [list $sg $gy]
    set unused_y [expr {2 * $y - $gy}]
    hwire m1 $unused_y [expr {$x0 - 0.25}] [expr {$x0 + 0.25}] 0.115

    # A device with both terminals on one net (the reset switch's charge
    # compensator) joins them on metal2 and takes one stub, which keeps that
    # net's stubs off the gate's.
    set stubs [list $left $sl $y $gate $sg $gy $right $sr $y]
    if {$left eq $right} {
        hwire m2 $y $sl $sr 0.16
        set stubs [lrange $stubs 0 5]
        set formals [lrange $formals 0 1]
    }
    foreach {net sx sy} $stubs formal $formals {
        if {$net eq "vss"} {
            vwire m2 $sx $vss_y $sy
            via1 $sx $vss_y
        } elseif {$net eq "vdd"} {
            vwire m2 $sx $sy $vdd_y
            via1 $sx $vdd_y
        } elseif {$net in $island_nets} {
            if {!$upper} { error "$inst has $net outside the island" }
            set ty [dict get $island_y $net]
            vwire m2 $sx $sy $ty
            via2 $sx $ty
            dict lappend island_pins $net $sx
        } else {
            set ty [track_y $net $formal]
            vwire m2 $sx $sy $ty
            via2 $sx $ty
            add_pin $net $sx
        }
    }
    return [expr {$sg + $column + 0.1}]
}

# CAPACITORS
# Magic's cap_mim_m3_1 places the capacitor square centred 0.73 um left of
# the cell origin, with the bottom plate's via3 strap on its right.
# Cfb and Ct take one column of top-plate contacts. The extraction
# counts the edge of the metal4 over the top plate as coupling to the bottom
# plate, 0.55 fF with the full contact array against 0.31 fF with one column,
# and on Cfb that adds straight to the gain capacitor.
proc capacitor {inst x side} {
    global cap_y
    set y [expr {$cap_y + $side / 2.0 + 0.2}]
    if {$inst in {Cfb Ct}} {
        unit $x $y $side
    } else {
        place $inst sky130_fd_pr__cap_mim_m3_1 $x $y w $side l $side ccov 100
    }
}

# The feedback unit is painted, because the generator stops at 2 um on a
# side while the kit's rule allows a MIM 1 um wide. It copies the
# generator's cell with one contact column (its plate enclosures, strap and
# origin), so the drops and walls find it where they found the cell.
proc unit {x y side} {
    set centre [expr {$x - 0.73}]
    set half [expr {$side / 2.0}]
    set right [expr {$centre + $half}]
    rect m3 [expr {$centre - $half - 0.2}] [expr {$y - $half - 0.2}] [expr {$right + 1.66}] [expr {$y + $half + 0.2}]
    rect m4 [expr {$right + 1.16}] [expr {$y - $half - 0.14}] [expr {$right + 1.64}] [expr {$y + $half + 0.14}]
    rect m4 [expr {$centre - 0.165}] [expr {$y - $half + 0.195}] [expr {$centre + 0.165}] [expr {$y + $half - 0.195}]
    rect mimcap [expr {$centre - $half}] [expr {$y - $half}] $right [expr {$y + $half}]
    rect mimcc [expr {$centre - 0.16}] [expr {$y - $half + 0.2}] [expr {$centre + 0.16}] [expr {$y + $half - 0.2}]
    rect via3 [expr {$right + 1.24}] [expr {$y - $half - 0.06}] [expr {$right + 1.56}] [expr {$y + $half + 0.06}]
}

# Drop from a plate to its rise column: a metal4 strip from the top plate,
# or from the bottom plate's via3 strap, down to a via stack that stays
# 1.34 um clear of every MIM, the spacing to unrelated metal3.
proc drop {plate x y} {
    global cap_y
    set half [dict get {top 0.3 unit 0.165 bottom 0.2} $plate]
    rect m4 [expr {$x - $half}] [expr {$y - 0.25}] [expr {$x + $half}] [expr {$cap_y + 0.9}]
    square m3 $x $y 0.25
    square m4 $x $y 0.25
    square via3 $x $y 0.16
    via2 $x $y
}

# CAPACITOR ROWS
# Feedback pair: Cfb and Ct, one unit each, side by side in the same
# orientation. Stack: dummy, C1a, C2, C1b, dummy, with C1 and C2 sharing
# their centroid and C2 spaced from C1 by c2_gap.
proc row_origins {names gaps x} {
    global capacitor
    set origins [dict create]
    set edge $x
    foreach name $names gap $gaps {
        set side [lindex $capacitor([string map {Dl dummy Dr dummy} $name]) 2]
        set half [expr {$side / 2.0 + 0.93}]
        set centre [expr {$edge + $half}]
        dict set origins $name $centre
        set edge [expr {$centre + $half + $gap}]
    }
    return $origins
}

# A transistor's three stub columns stay 0.7 um clear of every rise.
proc clear_of_rises {cursor l} {
    global rises column
    set moved 1
    while {$moved} {
        set moved 0
        set right [expr {$cursor + $l + 0.29 + 0.9}]
        foreach column_x [list $cursor $right [expr {$right + $column}]] {
            foreach rise $rises {
                set x [lindex $rise 2]
                if {abs($column_x - $x) < 0.7} {
                    set cursor [expr {$x + 0.75}]
                    set moved 1
                }
            }
        }
    }
    return $cursor
}

# DRAW THE ROWS
set cursor 0.0
set groups [dict create]
set rises {}
set tokens $floorplan
while {[llength $tokens] > 0} {
    set kind [lindex $tokens 0]
    if {$kind in {cell part island}} {
        lassign [lrange $tokens 1 3] copy template netmap
        if {$kind eq "cell"} {
            set tokens [lrange $tokens 4 end]
            set names [lmap {name type w l left gate right} $device($template) {set name}]
        } else {
            set names [lindex $tokens 4]
            set tokens [lrange $tokens 5 end]
        }
        foreach name $names {
            set flip [string match */f $name]
            set name [string map {/f ""} $name]
            foreach {candidate type w l left gate right} $device($template) {
                if {$candidate eq $name} break
            }
            if {$flip} { lassign [list $right $left] left right }
            set nets {}
            foreach net [list $left $gate $right] {
                if {[dict exists $netmap $net]} {
                    lappend nets [dict get $netmap $net]
                } elseif {$net in {vdd vss}} {
                    lappend nets $net
                } else {
                    lappend nets $copy.$net
                }
            }
            set cursor [clear_of_rises $cursor $l]
            set cursor [transistor ${copy}_$name $type $w $l {*}$nets [list $left $gate $right] $cursor \
                [expr {$kind eq "island"}]]
        }
        if {$kind eq "island"} { set island_right $cursor }
    } elseif {$kind eq "link"} {
        lassign [lrange $tokens 1 2] low high
        set tokens [lrange $tokens 3 end]
        set cursor [clear_of_rises $cursor 0]
        set x [expr {$cursor + 0.3}]
        vwire m2 $x [track_y $low] [track_y $high]
        via2 $x [track_y $low]
        via2 $x [track_y $high]
        add_pin $low $x
        add_pin $high $x
        set cursor [expr {$cursor + 1.0}]
    } elseif {$kind eq "gap"} {
        set link_x([lindex $tokens 1]) [expr {$cursor + 0.3}]
        set tokens [lrange $tokens 2 end]
        set cursor [expr {$cursor + 1.2}]
    } elseif {$kind eq "group"} {
        lassign [lrange $tokens 1 2] name offset
        set tokens [lrange $tokens 3 end]
        if {$name eq "feedback"} {
            set names {Cfb Ct}
            set gaps [list $feedback_gap 0]
        } else {
            set names {Dl C1a C2 C1b Dr}
            set gaps [list $plate_gap $c2_gap $c2_gap $plate_gap 0]
        }
        set origins [row_origins $names $gaps [expr {$cursor + $offset}]]
        dict set groups $name $origins
        foreach cap $names {
            if {$cap in {Dl Dr C2}} continue
            set side [lindex $capacitor($cap) 2]
            set x [dict get $origins $cap]
            lassign $capacitor($cap) top bottom
            if {$name eq "feedback"} {
                lappend rises [list unit x.over [expr {$x - 0.73}] $drop_y]
                lappend rises [list wall 0 [expr {$x + 0.49}] $drop_y]
                lappend rises [list bottom $bottom [expr {$x + $side / 2.0 + 0.67}] $drop_y]
                if {$cap eq "Cfb"} {
                    lappend rises [list wall 1 [expr {$x + $side / 2.0 + 0.93 + $feedback_gap / 2.0}] $drop_y]
                }
            } else {
                lappend rises [list bottom $bottom [expr {$x + $side / 2.0 + 0.67}] $vdd_y]
            }
        }
    } else {
        error "unknown floorplan entry $kind"
    }
}
set width $cursor

# Capacitors and their drops
foreach {group names} {feedback {Cfb Ct} stack {Dl C1a C2 C1b Dr}} {
    set origins [dict get $groups $group]
    foreach name $names {
        set side [lindex $capacitor([string map {Dl dummy Dr dummy} $name]) 2]
        capacitor $name [dict get $origins $name] $side
    }
}
# FEEDBACK WALLS
# Grounded walls stand between the x drop of each feedback capacitor and the
# drop of its far plate, and between Cfb and Ct, from just over x.over
# to the plates. Their metal3 stays 1.34 um clear of the MIMs.
proc wall {x full} {
    global drop_y vdd_y cap_y capacitor
    set side [lindex $capacitor(Cfb) 2]
    set top [expr {$full ? $cap_y + $side + 0.7 : $cap_y - 0.2}]
    set top3 [expr {$cap_y - 1.34}]
    rect m4 [expr {$x - 0.2}] [expr {$drop_y - 0.25}] [expr {$x + 0.2}] $top
    rect m3 [expr {$x - 0.25}] [expr {$drop_y - 0.25}] [expr {$x + 0.25}] $top3
    square via3 $x $drop_y 0.16
    via2 $x $drop_y
    vwire m2 $x [expr {[track_y x.over] + 0.5}] $drop_y
    via1 $x $vdd_y
}

foreach rise $rises {
    lassign $rise plate net x y
    if {$plate eq "wall"} {
        wall $x $net
        continue
    }
    drop $plate $x $y
    set ty [track_y $net]
    vwire m2 $x $ty $y
    via2 $x $ty
    add_pin $net $x
}

# RESET BALANCE
# The gate stub of the reset switch's NMOS continues up beside its x stub
# and across x.over. x couples to rstb through the compensator and the PMOS
# gate, and its coupling to rst must match that, so that the two cancel
# when rst falls and rstb rises.
lassign [dict get $gate_stub rst_M1] stub_x stub_y
vwire m2 $stub_x $stub_y [expr {[track_y x.over] + 0.3}]

# ISLAND UNDER THE STACK
# p1, p2 and cds run on metal3 over the shield plane, from the island's
# transistors to the top plates of C1a and C1b (p1), C2's strap (p2) and
# C2's top plate (cds).
set stack [dict get $groups stack]
set side [lindex $capacitor(C2) 2]
set x2 [dict get $stack C2]
set top_half [expr {$side / 2.0 - 0.195 - 0.35}]
set cds_pins [dict get $island_pins cds]
set top_x [expr {min(max([tcl::mathfunc::min {*}$cds_pins], $x2 - 0.73 - $top_half), $x2 - 0.73 + $top_half)}]
set plate_drops [list \
    p1 [expr {[dict get $stack C1a] - 0.73}] 0.3 \
    p1 [expr {[dict get $stack C1b] - 0.73}] 0.3 \
    p2 [expr {$x2 + $side / 2.0 + 0.67}] 0.2 \
    cds $top_x 0.3]
set island_span [dict create]
foreach {net x half} $plate_drops {
    set y [dict get $island_y $net]
    rect m4 [expr {$x - $half}] [expr {$y - 0.25}] [expr {$x + $half}] [expr {$cap_y + 0.9}]
    square m4 $x $y 0.25
    square via3 $x $y 0.16
    square m3 $x $y 0.19
    dict lappend island_pins $net $x
}
dict for {net xs} $island_pins {
    set y [dict get $island_y $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}]
    hwire m3 $y $x1 [expr {max([tcl::mathfunc::max {*}$xs] + 0.19, $x1 + 0.7)}] 0.19
}

# TRACKS
# Every net runs on its track from its first to its last stub. Nets that
# share a track must not overlap.
dict for {net xs} $pins {
    set index [dict get $track_index $net]
    track_run $net $xs $index [track_y $net] {*}[track_extent $xs]
}

# SUPPLY RAILS AND SUBSTRATE TIES
set left -1.0
set right [expr {$width + 1.0}]
# The vdd rail is cut over the island, so that the shield plane runs
# unbroken from the island's transistors to C2, and its two halves are
# joined through the routing channel.
set break_left [expr {$link_x(left) + 0.4}]
set break_right [expr {$link_x(right) - 0.4}]
foreach {y diff contact x1 x2} [list $vss_y psd psc $left $right \
        $vdd_y nsd nsc $left $break_left $vdd_y nsd nsc $break_right $right] {
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect li $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.115}] [expr {$x2 - 0.2}] [expr {$y + 0.115}]
    rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}
set link_y [track_y vdd_link]
foreach side {left right} {
    vwire m2 $link_x($side) $link_y $vdd_y
    via1 $link_x($side) $vdd_y
    via2 $link_x($side) $link_y
}
hwire m3 $link_y [expr {$link_x(left) - 0.19}] [expr {$link_x(right) + 0.19}] 0.15
rect nwell [expr {$left - 0.4}] [expr {$prow_y - 2.6}] [expr {$right + 0.4}] [expr {$vdd_y + 0.45}]
# The island's NMOS get a substrate tie below them in their notch, because
# the vss rail is more than 15 um away.
foreach notch $notches {
    lassign $notch x1 x2 top
    box values $x1 [expr {$prow_y - 2.7}] $x2 $top
    erase nwell
    set xc [expr {($x1 + $x2) / 2.0}]
    set yt [expr {$prow_y - 1.3}]
    rect psd [expr {$xc - 0.3}] [expr {$yt - 0.25}] [expr {$xc + 0.3}] [expr {$yt + 0.25}]
    rect li [expr {$xc - 0.3}] [expr {$yt - 0.15}] [expr {$xc + 0.3}] [expr {$yt + 0.15}]
    square psc $xc $yt 0.085
}

# SHIELD
# A metal1 plane under the whole capacitor row's drops and the island
# tracks, under C2's bottom plate and both dummies, and a second plane
# between the island's transistors and the vdd rail, joined by a link
# column. The dummies' plates are shorted together and tied to it.
set plane_low [expr {$vdd_y + 0.55}]
set row_left [expr {[dict get $stack Dl] - 3.355}]
set row_right [expr {[dict get $stack Dr] + 3.355}]
rect m1 [expr {min($row_left, $break_left + 0.3)}] $plane_low [expr {max($row_right, $break_right - 0.3)}] $cap_y
foreach name {Dl C2 Dr} {
    set side [lindex $capacitor([string map {Dl dummy Dr dummy} $name]) 2]
    set x [dict get $stack $name]
    set half [expr {$side / 2.0 + 0.93}]
    rect m1 [expr {$x - $half}] $cap_y [expr {$x + $half}] [expr {$cap_y + $side + 0.4}]
}
set lower_low [expr {$prow_y + 0.95}]
rect m1 [expr {$break_left + 0.3}] $lower_low [expr {$break_right - 0.3}] $plane_low

# C-shaped shield ring around C2, on metal3 and metal4, open at the bottom
# where the drops leave. It takes the sideways field of C2's plate, strap
# and top plate, which would otherwise land on C1 and the dummies.
set side [lindex $capacitor(C2) 2]
set x2 [dict get $stack C2]
set ring_left [expr {$x2 - 0.73 - $side / 2.0 - 1.34 - 0.4}]
set ring_right [expr {$x2 + $side / 2.0 + 0.93 + 0.45 + 0.4}]
set ring_top [expr {$cap_y + $side + 0.4 + 1.34 - 0.2}]
set ring_bottom [expr {$cap_y + 0.3}]
foreach layer {m3 m4} {
    rect $layer $ring_left $ring_bottom [expr {$ring_left + 0.4}] [expr {$ring_top + 0.4}]
    rect $layer [expr {$ring_right - 0.4}] $ring_bottom $ring_right [expr {$ring_top + 0.4}]
    rect $layer $ring_left $ring_top $ring_right [expr {$ring_top + 0.4}]
}
rect m1 $ring_left $cap_y $ring_right [expr {$ring_top + 0.4}]
foreach x [list [expr {$ring_left + 0.2}] [expr {$ring_right - 0.2}]] {
    foreach y [list [expr {$ring_bottom + 0.3}] [expr {$ring_top + 0.2}]] {
        square via3 $x $y 0.16
        via2 $x $y
        via1 $x $y
    }
}

foreach name {Dl Dr} {
    set side [lindex $capacitor(dummy) 2]
    set x [dict get $stack $name]
    set y [expr {$cap_y + $side / 2.0 + 0.2}]
    rect m4 [expr {$x - 0.73 + $side / 2.0 - 0.5}] [expr {$y - 0.5}] [expr {$x + $side / 2.0 + 0.6}] [expr {$y + 0.5}]
    set xs [expr {$x + $side / 2.0}]
    set ys [expr {$cap_y + 0.6}]
    via2 $xs $ys
    square m3 $xs $ys 0.25
    via1 $xs $ys
}

# PORTS
# Each port is labelled on its own track, rail or plate in the top cell.
set order {pd1 pd2 pd3 pd4 vref vtest cds shield vbp1 vbp2 vbn2 rst sel1 sel2 sel3 sel4
    ref1 trk1 trk2 clr xfer test vdd vss}
foreach port $order {
    if {$port eq "vdd" || $port eq "vss"} {
        set y [set ${port}_y]
        pin_label $port m1 $left [expr {$y - 0.25}] [expr {$left + 1.0}] [expr {$y + 0.25}]
    } elseif {$port eq "shield"} {
        pin_label $port m1 $row_left $plane_low [expr {$row_left + 1.0}] [expr {$plane_low + 0.5}]
    } elseif {$port eq "cds"} {
        set x [tcl::mathfunc::min {*}[dict get $island_pins cds]]
        set y [dict get $island_y cds]
        pin_label $port m3 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.5}] [expr {$y + 0.15}]
    } else {
        set x [tcl::mathfunc::min {*}[dict get $pins $port]]
        set y [track_y $port]
        pin_label $port m3 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.5}] [expr {$y + 0.15}]
    }
}

# Inner nets that the benches probe are labelled too, so that their names
# survive a layout that no longer matches the schematic.
foreach net {x vo drive r1} {
    set x [tcl::mathfunc::min {*}[dict get $pins $net]]
    set y [track_y $net]
    box values [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.5}] [expr {$y + 0.15}]
    label $net c m3
}
foreach net {p1 p2} {
    set x [tcl::mathfunc::min {*}[dict get $island_pins $net]]
    set y [dict get $island_y $net]
    box values [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.5}] [expr {$y + 0.15}]
    label $net c m3
}

# OUTPUT
write_cell lumen_core
quit -noprompt
