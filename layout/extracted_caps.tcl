# Sums the extracted wiring capacitance on the core's held nodes, from the
# netlist that the run simulated: tclsh layout/extracted_caps.tcl [NETLIST]

set netlist [expr {$argc > 0 ? [lindex $argv 0] : [file join $env(SIGNOFF_DIR) cells.spice]}]
if {[catch {open $netlist} channel]} {
    puts stderr "no extracted netlist: $netlist"
    exit 1
}

# CAPACITORS OF THE CORE
# Coupling that is in parallel with a capacitor of the design (p2 to cds
# across C2, p1 to r1 across C1) or that the transfer shorts (p1 to p2)
# costs no gain, so it is printed apart.
set inside 0
set total [dict create]
set found 0
set nets [dict create]
while {[gets $channel line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+lumen_core\s} $line]} { set inside 1; continue }
    if {[regexp -nocase {^\.ends} $line]} { set inside 0; continue }
    if {$inside} {
        foreach word [lrange $line 1 end] { dict set nets [string tolower $word] 1 }
    }
    if {!$inside || ![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f?\s*$} $line -> a b value]} continue
    if {[string match *f $line]} { set value [expr {$value * 1e-15}] }
    incr found
    foreach {net other} [list $a $b $b $a] {
        dict incr total "$net $other" 0
        dict set total "$net $other" [expr {[dict get $total "$net $other"] + $value}]
    }
}
close $channel
if {$found == 0} {
    puts stderr "no wiring capacitors of lumen_core in $netlist"
    exit 1
}

proc sum {net {except {}}} {
    global total
    set value 0.0
    dict for {pair farads} $total {
        lassign $pair from to
        if {$from eq $net && $to ni $except} { set value [expr {$value + $farads}] }
    }
    return [expr {$value * 1e15}]
}

# Every pair printed couples in the drawn core, so a missing one means a
# renamed net and fails rather than reading as zero.
proc pair {a b} {
    global total netlist
    if {![dict exists $total "$a $b"]} {
        puts stderr "no coupling between $a and $b in $netlist"
        exit 1
    }
    return [expr {[dict get $total "$a $b"] * 1e15}]
}

# A photodiode line and the drive need not couple at all, so a missing pair
# reads as zero, but both nets must be in the core.
proc coupling {a b} {
    global total nets netlist
    foreach net [list $a $b] {
        if {![dict exists $nets $net]} {
            puts stderr "no net $net in lumen_core in $netlist"
            exit 1
        }
    }
    if {![dict exists $total "$a $b"]} { return 0.0 }
    return [expr {[dict get $total "$a $b"] * 1e15}]
}

# FIGURES
foreach {name value} [list \
    cap_p2_ff      [sum p2 {shield cds p1}] \
    cap_p2_shield_ff [pair p2 shield] \
    cap_p2_cds_ff  [pair p2 cds] \
    cap_cds_ff     [sum cds {shield p2 p1}] \
    cap_x_ff       [sum x] \
    cap_x_vo_ff    [pair x vo] \
    cap_x_drive_ff [pair x drive] \
    cap_x_rst_ff   [pair x rst] \
    cap_x_rstb_ff  [pair x xrst_rstb] \
    cap_vo_ff      [sum vo] \
    cap_p1_ff      [sum p1 {p2 r1}] \
    cap_pd1_drive_ff [coupling pd1 drive] \
    cap_pd2_drive_ff [coupling pd2 drive] \
    cap_pd3_drive_ff [coupling pd3 drive] \
    cap_pd4_drive_ff [coupling pd4 drive]] {
    puts [format "%s = %.4g" $name $value]
}
