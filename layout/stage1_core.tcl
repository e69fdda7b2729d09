# SETTINGS
# Devices and nets come from the schematic's netlist, so the drawing follows every size
# change there. Placement order, rows and tracks are fixed here.
if {[info exists ::env(STAGE1_NETLIST)]} {
    set netlist_file $::env(STAGE1_NETLIST)
} else {
    set netlist_file build/xschem/stage1_core.spice
}
set gds_file build/layout/stage1_core.gds
set ports {A B RST1 SWAP CMP1 IBP VREF VREFL VREFH V1 V1F L LB M MB H HB VDD VSS}

set device_gap 0.5     ;# between cell outlines in a row
set track_pitch 0.7    ;# metal 3 tracks, 0.4 wide
set zone_margin 0.5
set riser_pitch 0.8    ;# metal 4 risers, 0.4 wide

# ROWS
# Bottom to top. A name takes the device's next unit; {dummy TYPE W L RAIL} is a unit
# with every terminal on RAIL. Each row holds one device polarity, so one well covers
# a PMOS row; x rows hold the detector and the three comparators, each drawn as one cell
# below. The pump's output switches have rows of their own next to the detector, so UP,
# UPB, DN and DNB stay short.
set mirror_n [lrepeat 1 {dummy nfet_01v8 4 2.5 VSS}]
# NMOS mirror: 16 units of W 4, L 2.5 in one row. XM3 (6 units) sits exactly on the
# centre; XM7, XM8 and XM9 have three units each and lie within 0.2 unit pitch of it.
foreach device {7 3 8 9 3 9 3 2 8 3 7 3 8 7 3 9} {
    lappend mirror_n XCP.XM$device
}
lappend mirror_n {dummy nfet_01v8 4 2.5 VSS}

# PMOS mirror: XM12 and XM13 (the reference stack) and the six units of XM14 are
# mirror-symmetric, so all three share one centroid.
set mirror_p [list {dummy pfet_01v8_lvt 15.7 3 VDD}]
foreach device {14 12 14 13 14 14 13 14 12 14} {
    lappend mirror_p XCP.XM$device
}
lappend mirror_p {dummy pfet_01v8_lvt 15.7 3 VDD}

set rows [list \
    [list n [concat XCP.XM4 XCP.XM4 XCP.XM1 XCP.XM10 $mirror_n XCP.XR1 XCP.XR2]] \
    [list p [concat XCP.XM15 XCP.XM15 XCP.XM15 XCP.XM15 XCP.XM11 $mirror_p]] \
    [list n {XCP.XM6 XCP.XM5}] \
    [list p {XCP.XM16 XCP.XM17}] \
    [list x XPFD] \
    [list x {XCMPL XCMPM XCMPH}]]

# NETLIST
proc read_netlist {path} {
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    set cells {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            set current [lindex $words 1]
            dict set cells $current ports [lrange $words 2 end]
            dict set cells $current body {}
        } elseif {$key eq ".ends"} {
            unset current
        } elseif {[info exists current]} {
            dict with cells $current {lappend body $words}
        }
    }
    return $cells
}

proc flatten {cells cell prefix map} {
    set devices {}
    foreach words [dict get $cells $cell body] {
        set name [lindex $words 0]
        set kind [string toupper [string index $name 0]]
        if {$kind eq "C" && [string match -nocase CW* $name]} continue
        if {$kind ne "X"} {error "unexpected element $name in $cell"}
        set nodes {}
        set params {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                lassign [split $word =] key value
                dict set params [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nets {}
        foreach node [lrange $nodes 0 end-1] {
            if {[dict exists $map $node]} {
                lappend nets [dict get $map $node]
            } else {
                lappend nets $prefix$node
            }
        }
        if {[dict exists $cells $model]} {
            set inner {}
            foreach port [dict get $cells $model ports] net $nets {dict set inner $port $net}
            lappend devices {*}[flatten $cells $model $prefix$name. $inner]
        } else {
            lappend devices [list $prefix$name [string map {sky130_fd_pr__ ""} $model] $nets $params]
        }
    }
    return $devices
}

set cells [read_netlist $netlist_file]
set top_map {}
foreach port [dict get $cells stage1_core ports] {dict set top_map $port $port}
if {[dict get $cells stage1_core ports] ne $ports} {error "stage1_core ports differ from $ports"}
set devices [flatten $cells stage1_core "" $top_map]

# The detector's and comparators' devices are drawn by hand in their own sections.
set hand_devices {}
set other_devices {}
foreach device $devices {
    if {[string match XPFD.* [lindex $device 0]] || [string match XCMP?.* [lindex $device 0]]} {
        dict set hand_devices [lindex $device 0] $device
    } else {
        lappend other_devices $device
    }
}
set devices $other_devices

# UNITS
# Each device outside the detector and comparators becomes nf single-finger units, each
# in its own guard ring.
set units {}
set mim_units 0
foreach device $devices {
    lassign $device name model nets params
    if {$model eq "cap_mim_m3_1"} {
        # Only m multiplies in the kit's model, so MF is not counted.
        set count [expr {[dict exists $params m] ? [dict get $params m] : 1}]
        if {[dict get $params w] != 7.75 || [dict get $params l] != 7.75} {error "C1 unit is not 7.75 um square"}
        incr mim_units $count
        set mim_nets $nets
        continue
    }
    set count [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
    set width [format %.3f [expr {[dict get $params w] / double($count)}]]
    if {[string match res_* $model]} {set width [dict get $params w]}
    dict set units $name [list $model $width [dict get $params l] $nets $count]
}
if {$mim_units < 1} {error "no C1 unit found"}

# DEVICE CELLS
# The generator's contact calls are recorded while it draws, which gives each
# terminal's position in the cell.
rename sky130::draw_contact sky130::draw_contact_kit
proc sky130::draw_contact {args} {
    lappend ::contacts [list [lindex $args 6] [box values]]
    return [sky130::draw_contact_kit {*}$args]
}
rename sky130::guard_ring sky130::guard_ring_kit
proc sky130::guard_ring {width height parameters} {
    set ::contacts [list [list ring $width $height]]
    return [sky130::guard_ring_kit $width $height $parameters]
}

proc um {value} {format %.3fum $value}
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc grid {value} {expr {round($value * 200) / 200.0}}

set cell_cache {}
set hand_cells {}
proc device_cell {model width length} {
    global cell_cache hand_cells
    if {[dict exists $hand_cells $model]} {return [dict get $hand_cells $model]}
    set key [list $model $width $length]
    if {[dict exists $cell_cache $key]} {return [dict get $cell_cache $key]}
    set ::contacts {}
    if {[string match res_* $model]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w $width l $length guard 1 viagl 100]
    } else {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $width l $length nf 1 m 1 \
            topc 0 botc 1 guard 1 viagl 100]
    }
    set ring [lindex $::contacts 0]
    set ends {}
    set diffusions {}
    set gates {}
    foreach contact [lrange $::contacts 1 end] {
        lassign $contact type position
        set x [expr {[lindex $position 0] * 0.005}]
        set y [expr {[lindex $position 1] * 0.005}]
        switch -- $type {
            ndc - pdc {lappend diffusions [list $x $y]}
            pc {lappend gates [list $x $y]}
            xpc {lappend ends [list $x $y]}
        }
    }
    load $cell
    select top cell
    set outline {}
    foreach value [box values] {lappend outline [expr {$value * 0.005}]}
    # Vias sit at the top end of a tall source or drain strip, so the strip's own
    # metal carries the current and the stub starts clear of the gate contact.
    set rise [expr {max(0.0, ($width - 0.12) / 2.0 - 0.2)}]
    set terminals {}
    if {[llength $ends] == 2} {
        set ends [lsort -real -decreasing -index 1 $ends]
        lappend terminals [list 0 [lindex $ends 0] up] [list 1 [lindex $ends 1] down]
        lappend terminals [list 2 [list [expr {-[lindex $ring 1] / 2.0}] 0.0] up]
    } else {
        set diffusions [lsort -real -index 0 $diffusions]
        if {[llength $diffusions] != 2 || [llength $gates] != 1} {error "unexpected contacts in $cell"}
        foreach index {0 2} diffusion $diffusions {
            lassign $diffusion x y
            lappend terminals [list $index [list $x [expr {$y + $rise}]] up]
        }
        lappend terminals [list 1 [lindex $gates 0] down]
        lappend terminals [list 3 [list [expr {-[lindex $ring 1] / 2.0}] 0.0] up]
    }
    set result [list $cell $outline $terminals]
    dict set cell_cache $key $result
    return $result
}

# DETECTOR
# The detector is drawn in blocks of columns, a PMOS row over an NMOS row with the gate
# contacts facing the channel between them. Inside a block metal 1 runs vertically and
# metal 2 horizontally on tracks; metal 3 only joins blocks and leads to the pins.
# A column entry takes one parallel unit of a device, so a device named twice is drawn
# as two units of half the width. The drain is on the left, or on the right for /r.
set detector_gap 0.62      ;# metal 1 clearance between columns, one riser fits
set detector_pitch 0.5     ;# metal 2 tracks, 0.32 wide
set detector_margin 0.3
set rail_height 0.48

# X stays within three adjacent columns and Y within the flop's middle, since both are
# dynamic nodes.
set flop_columns {
    {- XM3/r} {XM1/r XM4/r} {XM2/r XM6} {XM5 XM7} {XM5 -} {XM8 XM9} {XM8 -} {XM10 XM11}
}
set reset_columns {
    {XRESET.XM1 XRESET.XM3} {XRESET.XM1 -} {XRESETB.XM1 XRESETB.XM2} {XRESETB.XM1 -}
    {XRESETD.XM1 XRESETD.XM2} {XRESETD.XM1 -} {XRESET.XM2 -} {XRESET.XM2 XRESET.XM4}
}
# Output drivers first, next to the pump switches, then the UP and DN chains side by
# side and the swap gates under the flops. The swap gates pair the PMOS of one gate
# with the NMOS of another on the same control, so each column has one gate net.
set driver_columns {
    {XUPB.XM1 XUPB.XM2} {XUP.XM1 XUP.XM2} {XDNB.XM1 XDNB.XM2} {XDNB.XM1 -} {XDN.XM1 XDN.XM2} {XDN.XM1 -}
    {XU3.XM1 XU3.XM2} {XD3.XM1 XD3.XM2} {XU2.XM2 -} {- XU2.XM1} {- XD2.XM1} {XD2.XM2 -}
    {XU1.XM1 XU1.XM2} {XD1.XM1 XD1.XM2}
    {XSWAP2.XM2 XSWAP1.XM1} {XSWAP1.XM2 XSWAP2.XM1} {XSWAP.XM1 XSWAP.XM2}
    {XSWAP3.XM2 XSWAP4.XM1} {XSWAP4.XM2 XSWAP3.XM1}
}

# Exits: {NET ZONE edge SIDE TRACK} continues a track to the block's side on a fixed
# track, so abutting blocks join; {NET ZONE via GAP} puts a metal 3 landing on the
# net's track in that gap; {NET ZONE track TRACK} fixes the net's track in the zone,
# {NET - riser GAP} its riser, and {VSS ZONE shield {TRACK ...} {GAP GAP}} lays shields of
# the rail's net on those tracks between two gaps, tied to the rail by a riser in each.
set flop_exits {
    {XPFD.Y1 channel edge right 0} {XPFD.R channel edge right 1} {RST1 channel edge right 2}
    {A channel via 1} {XPFD.Q1 top via 6}
}
set reset_exits {
    {XPFD.Y1 channel edge left 0} {XPFD.Y2 channel edge right 0}
    {XPFD.R channel edge left 1} {XPFD.R channel edge right 1}
    {RST1 channel edge left 2} {RST1 channel edge right 2} {RST1 channel via 3}
}
set driver_exits {
    {UPB bottom via 0} {UP bottom via 1} {DNB bottom via 2} {DN bottom via 4}
    {XPFD.Q1 top via 14} {SWAP channel via 15} {XPFD.Q2 top via 17}
}

# COMPARATOR COLUMNS
# Each comparator is one block, mirror-symmetric about its centre: the input pair side by
# side in the middle between its gate-charge dummies, then on either side the cross-coupled
# pair, its precharge devices and the output inverters, and the SR latch at each end, so
# LP and LN, XP and XN, SP and SN see the same wiring. The pair is not in ABBA order, whose
# outer units would put a column more of wire on XP than on XN. The channel's fixed tracks
# run from the input pair up: V1 and the reference on one track, a VSS shield, LP and LN, a
# second VSS shield, the outputs M and MB, and CMP1. The outputs hold a decision all cycle,
# so the lower shield keeps their charge off V1, and the upper one keeps their edges off
# the latch nodes while these still resolve. CMP1's riser sits on the centre line, clear of
# the V1 gates.
set comparator_columns {
    {XNORB.XM2 XNORB.XM4} {XNORB.XM1 XNORB.XM3} {XIP.XM1 XIP.XM2} {XM8 -} {XM6 XM4} {XM10/r XM1/r}
    {- XM24} {- XM2} {- XM2/r} {- XM3} {- XM3/r} {- XM25}
    {XM11 XM1} {XM7/r XM5/r} {XM9/r -} {XIN.XM1/r XIN.XM2/r} {XNORO.XM1/r XNORO.XM3/r} {XNORO.XM2/r XNORO.XM4/r}
}
set comparator_exits {
    {V1 channel via 7} {VREF channel via 9} {CMP1 channel via 6} {MB top via 1} {M top via 15}
    {V1 channel track 0} {VREF channel track 0} {VSS channel shield {1 4} {2 14}} {XCMPM.LP channel track 2}
    {XCMPM.LN channel track 3} {M channel track 5} {MB channel track 6}
    {CMP1 channel track 7}
    {MB - riser 0} {XCMPM.SP - riser 1} {XCMPM.LP - riser 3} {XCMPM.XP - riser 5}
    {CMP1 - riser 8} {XCMPM.XN - riser 11} {XCMPM.LN - riser 13} {XCMPM.SN - riser 15} {M - riser 16}
}

# Flop B is drawn as the mirror image of flop A, so both must have the same devices.
dict for {name device} $hand_devices {
    if {![string match XPFD.XFLOPA.* $name]} continue
    set twin [string map {XFLOPA XFLOPB} $name]
    if {![dict exists $hand_devices $twin]
            || [lrange [dict get $hand_devices $twin] 3 3] ne [lrange $device 3 3]} {
        error "flop B differs from flop A at $twin"
    }
}

set unit_cache {}
proc mos_unit {model width length polarity} {
    global unit_cache
    set key [list $model $width $length $polarity]
    if {[dict exists $unit_cache $key]} {return [dict get $unit_cache $key]}
    set ::contacts {}
    if {$polarity eq "p"} {set top 0; set bottom 1} else {set top 1; set bottom 0}
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $width l $length nf 1 m 1 \
        topc $top botc $bottom guard 0]
    # The generator records each contact twice, the placed position last.
    set diffusions {}
    set gates {}
    foreach contact $::contacts {
        lassign $contact type position
        set point [list [expr {[lindex $position 0] * 0.005}] [expr {[lindex $position 1] * 0.005}]]
        switch -- $type {
            ndc - pdc {dict set diffusions [expr {[lindex $point 0] < 0}] $point}
            pc {set gates [list $point]}
        }
    }
    if {[dict size $diffusions] != 2 || [llength $gates] != 1} {error "unexpected contacts in $cell"}
    load $cell
    select top cell
    set outline {}
    foreach value [box values] {lappend outline [expr {$value * 0.005}]}
    set result [list $cell $outline [dict get $diffusions 1] [dict get $diffusions 0] [lindex $gates 0]]
    dict set unit_cache $key $result
    return $result
}

# PLAN
# Columns, units and terminals, risers in the gaps, and tracks in each zone.
# A span on a track keeps 0.8 um from every other span on it.
proc clear_of {low high spans} {
    foreach span $spans {
        if {$low < [lindex $span 1] + 0.8 && $high > [lindex $span 0] - 0.8} {return 0}
    }
    return 1
}
proc plan_block {prefix columns exits} {
    global hand_devices detector_gap
    set count {}
    foreach column $columns {
        foreach entry $column {if {$entry ne "-"} {dict incr count [string map {/r ""} $entry]}}
    }
    set units {}
    set half {}
    set names {}
    foreach column $columns {
        set column_units {}
        set width 0.0
        foreach entry $column polarity {p n} {
            if {$entry eq "-"} continue
            set turned [string match */r $entry]
            set entry [string map {/r ""} $entry]
            lassign [dict get $hand_devices $prefix$entry] name model nets params
            lappend names $name
            if {$turned} {set nets [list [lindex $nets 2] [lindex $nets 1] [lindex $nets 0] [lindex $nets 3]]}
            if {[string index $model 0] ne $polarity} {error "$name is not a ${polarity}fet"}
            set unit_width [format %.3f [expr {[dict get $params w] / double([dict get $count $entry])}]]
            set unit [mos_unit $model $unit_width [dict get $params l] $polarity]
            lassign $unit cell outline left right gate
            set width [expr {max($width, -[lindex $left 0], [lindex $right 0]) + 0.13}]
            lappend column_units [list $polarity $unit $nets]
        }
        lappend units $column_units
        lappend half $width
    }
    set x [expr {$detector_gap / 2.0}]
    set column_x {}
    set gaps {}
    foreach width $half {
        if {[llength $column_x] > 0} {
            lappend gaps [expr {$x + $detector_gap / 2.0}]
            set x [expr {$x + $detector_gap}]
        }
        lappend column_x [expr {$x + $width}]
        set x [expr {$x + 2 * $width}]
    }
    set block_width [grid [expr {$x + $detector_gap / 2.0}]]

    # Terminals: {net zone x kind column}
    set terminals {}
    set row_heights {p 0.0 n 0.0}
    set index 0
    foreach column_units $units cx $column_x {
        set gate_nets {}
        foreach item $column_units {
            lassign $item polarity unit nets
            lassign $unit cell outline left right gate
            lassign $nets drain gate_net source
            set zone [expr {$polarity eq "p" ? "top" : "bottom"}]
            lappend terminals [list $drain $zone [expr {$cx + [lindex $left 0]}] $polarity $index]
            lappend terminals [list $source $zone [expr {$cx + [lindex $right 0]}] $polarity $index]
            lappend terminals [list $gate_net channel $cx $polarity $index]
            lappend gate_nets $gate_net
            dict set row_heights $polarity [expr {max([dict get $row_heights $polarity], [lindex $outline 3] - [lindex $outline 1])}]
        }
        if {[llength $gate_nets] == 2 && [lindex $gate_nets 0] ne [lindex $gate_nets 1]} {
            error "column $index of $prefix has two gate nets"
        }
        incr index
    }

    # Zones and exits of each net
    set net_zones {}
    set net_xs {}
    foreach terminal $terminals {
        lassign $terminal net zone x
        if {($net eq "VDD" && $zone eq "top") || ($net eq "VSS" && $zone eq "bottom")} continue
        dict lappend net_zones $net $zone
        dict lappend net_xs $net $x
    }
    set via_gaps {}
    set riser_gaps {}
    set shields {}
    set used {}
    foreach exit $exits {
        lassign $exit net zone kind value
        if {$kind eq "riser"} {
            dict set riser_gaps $net $value
            continue
        }
        if {$kind eq "shield"} {
            if {$net ni {VDD VSS}} {error "shield of $net in $prefix is not a rail's net"}
            set shield_gaps [lindex $exit 4]
            foreach gap $shield_gaps {
                if {$gap in $used} {error "shield gap $gap in $prefix is taken"}
                lappend used $gap
            }
            foreach track $value {
                lappend shields [list $net $zone $track [lindex $gaps [lindex $shield_gaps 0]] [lindex $gaps [lindex $shield_gaps 1]]]
            }
            continue
        }
        dict lappend net_zones $net $zone
        if {$kind eq "via"} {
            dict lappend via_gaps $net $value
            dict lappend net_xs $net [lindex $gaps $value]
        }
    }

    # Risers: one per net that uses more than one zone or reaches a rail from the channel,
    # in the free gap nearest the middle of its terminals.
    set risers {}
    dict for {net zones} $net_zones {
        set zones [lsort -unique $zones]
        if {$net eq "VDD" || $net eq "VSS"} {lappend zones rail}
        if {[llength $zones] < 2} continue
        if {[dict exists $riser_gaps $net]} {
            set best [dict get $riser_gaps $net]
            if {$best in $used} {error "riser gap $best of $net in $prefix is taken"}
            lappend used $best
            dict set risers $net [list $best $zones]
            continue
        }
        set xs [lsort -real [dict get $net_xs $net]]
        set middle [lindex $xs [expr {[llength $xs] / 2}]]
        set best ""
        for {set gap 0} {$gap < [llength $gaps]} {incr gap} {
            if {$gap in $used} continue
            if {[dict exists $via_gaps $net] && $gap in [dict get $via_gaps $net]} continue
            set distance [expr {abs([lindex $gaps $gap] - $middle)}]
            if {$best eq "" || $distance < $best_distance} {set best $gap; set best_distance $distance}
        }
        if {$best eq ""} {error "no free gap for the riser of $net in $prefix"}
        lappend used $best
        dict set risers $net [list $best $zones]
    }

    # Tracks: a zone gets a track for a net with more than one terminal there, a riser
    # or an exit. Fixed tracks come first, the rest are packed by their left ends.
    set spans {}
    foreach terminal $terminals {
        lassign $terminal net zone x
        if {($net eq "VDD" && $zone eq "top") || ($net eq "VSS" && $zone eq "bottom")} continue
        dict lappend spans [list $net $zone] $x
    }
    dict for {net riser} $risers {
        lassign $riser gap zones
        foreach zone $zones {
            if {$zone ne "rail"} {dict lappend spans [list $net $zone] [lindex $gaps $gap]}
        }
    }
    set fixed {}
    foreach exit $exits {
        lassign $exit net zone kind value track
        switch -- $kind {
            via {dict lappend spans [list $net $zone] [lindex $gaps $value]}
            edge {
                dict lappend spans [list $net $zone] [expr {$value eq "left" ? 0.0 : $block_width}]
                dict set fixed [list $net $zone] $track
            }
            track {dict set fixed [list $net $zone] $value}
        }
    }
    set tracks {}
    set occupied {}
    set pending {}
    foreach shield $shields {
        lassign $shield net zone track low high
        dict lappend occupied [list $zone $track] [list $low $high]
    }
    dict for {key xs} $spans {
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        if {[llength $xs] < 2} continue
        set risen [expr {[dict exists $risers [lindex $key 0]] || [dict exists $fixed $key]}]
        if {$high - $low < 0.01 && !$risen} continue
        if {[dict exists $fixed $key]} {
            set track [dict get $fixed $key]
            foreach shield $shields {
                lassign $shield - zone shield_track shield_low shield_high
                if {$zone eq [lindex $key 1] && $track == $shield_track
                        && ![clear_of $low $high [list [list $shield_low $shield_high]]]} {
                    error "track of [lindex $key 0] in $prefix crosses the shield"
                }
            }
            dict lappend occupied [list [lindex $key 1] $track] [list $low $high]
            dict set tracks $key [list $track $low $high]
        } else {
            lappend pending [list $key $low $high]
        }
    }
    foreach item [lsort -real -index 1 $pending] {
        lassign $item key low high
        set zone [lindex $key 1]
        for {set track 0} {$track < 100} {incr track} {
            if {![dict exists $occupied [list $zone $track]]
                    || [clear_of $low $high [dict get $occupied [list $zone $track]]]} break
        }
        dict lappend occupied [list $zone $track] [list $low $high]
        dict set tracks $key [list $track $low $high]
    }
    set track_count {bottom 0 channel 0 top 0}
    dict for {key track} $tracks {
        set zone [lindex $key 1]
        dict set track_count $zone [expr {max([dict get $track_count $zone], [lindex $track 0] + 1)}]
    }
    foreach shield $shields {
        lassign $shield net zone track
        dict set track_count $zone [expr {max([dict get $track_count $zone], $track + 1)}]
    }
    return [dict create names $names units $units column_x $column_x gaps $gaps width $block_width \
        terminals $terminals risers $risers tracks $tracks exits $exits shields $shields \
        rows $row_heights counts $track_count]
}

# Shared geometry of blocks that abut: the larger of each row and zone.
proc block_geometry {plans} {
    global detector_pitch detector_margin rail_height
    set p 0.0; set n 0.0
    set counts {bottom 0 channel 0 top 0}
    foreach plan $plans {
        set p [expr {max($p, [dict get $plan rows p])}]
        set n [expr {max($n, [dict get $plan rows n])}]
        foreach zone {bottom channel top} {
            dict set counts $zone [expr {max([dict get $counts $zone], [dict get $plan counts $zone])}]
        }
    }
    set zone_height {}
    foreach zone {bottom channel top} {
        dict set zone_height $zone [expr {[dict get $counts $zone] * $detector_pitch + 2 * $detector_margin}]
    }
    set y $rail_height
    dict set geometry bottom $y
    set y [expr {$y + [dict get $zone_height bottom]}]
    dict set geometry n_bottom $y
    set y [expr {$y + $n}]
    dict set geometry channel $y
    set y [expr {$y + [dict get $zone_height channel]}]
    dict set geometry p_bottom $y
    set y [expr {$y + $p}]
    dict set geometry top $y
    set y [expr {$y + [dict get $zone_height top]}]
    dict set geometry height [grid [expr {$y + $rail_height}]]
    return $geometry
}

proc track_y {geometry zone track} {
    global detector_pitch detector_margin
    grid [expr {[dict get $geometry $zone] + $detector_margin + ($track + 0.5) * $detector_pitch}]
}

proc via1_pad {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2_pad {x y} {
    rect m2 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Taps run to the block's sides and the n tap to its edge, so those of abutting blocks merge.
proc rail {width y0 y1 tap} {
    set middle [expr {($y0 + $y1) / 2.0}]
    if {$tap eq "n"} {
        rect nsubdiff 0 [expr {$middle - 0.17}] $width $y1
    } else {
        rect psubdiff 0 [expr {$middle - 0.17}] $width [expr {$middle + 0.17}]
    }
    rect li 0.15 [expr {$middle - 0.085}] [expr {$width - 0.15}] [expr {$middle + 0.085}]
    rect ${tap}subdiffcont 0.25 [expr {$middle - 0.085}] [expr {$width - 0.25}] [expr {$middle + 0.085}]
    rect viali 0.25 [expr {$middle - 0.085}] [expr {$width - 0.25}] [expr {$middle + 0.085}]
    rect m1 0 $y0 $width $y1
}

# DRAW
# Returns the via landings {net x y} in the block's coordinates.
proc draw_block {name plan geometry} {
    global rail_height
    set width [dict get $plan width]
    set height [dict get $geometry height]
    set gaps [dict get $plan gaps]
    set tracks [dict get $plan tracks]
    cellname create $name
    load $name
    box values 0 0 0 0

    # Units hang from the channel: PMOS bottoms and NMOS tops meet its edges.
    foreach column_units [dict get $plan units] cx [dict get $plan column_x] {
        foreach item $column_units {
            lassign $item polarity unit nets
            lassign $unit cell outline
            set origin_x [grid $cx]
            if {$polarity eq "p"} {
                set origin_y [grid [expr {[dict get $geometry p_bottom] - [lindex $outline 1]}]]
            } else {
                set origin_y [grid [expr {[dict get $geometry channel] - [lindex $outline 3]}]]
            }
            box position [um $origin_x] [um $origin_y]
            getcell $cell child 0 0
        }
    }

    # Stubs from every terminal to its track or rail; the PMOS and NMOS gates of a
    # column join straight across the channel.
    set column_index 0
    foreach column_units [dict get $plan units] cx [dict get $plan column_x] {
        set gate_ends {}
        foreach item $column_units {
            lassign $item polarity unit nets
            lassign $unit cell outline left right gate
            if {$polarity eq "p"} {
                set origin_y [grid [expr {[dict get $geometry p_bottom] - [lindex $outline 1]}]]
            } else {
                set origin_y [grid [expr {[dict get $geometry channel] - [lindex $outline 3]}]]
            }
            lassign $nets drain gate_net source
            foreach net [list $drain $source] point [list $left $right] {
                set x [grid [expr {$cx + [lindex $point 0]}]]
                set y [grid [expr {$origin_y + [lindex $point 1]}]]
                if {$polarity eq "p"} {
                    if {$net eq "VDD"} {
                        set end [expr {$height - $rail_height / 2.0}]
                    } else {
                        set end [track_y $geometry top [lindex [dict get $tracks [list $net top]] 0]]
                        via1_pad $x $end
                    }
                    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $end
                } else {
                    if {$net eq "VSS"} {
                        set end [expr {$rail_height / 2.0}]
                    } else {
                        set end [track_y $geometry bottom [lindex [dict get $tracks [list $net bottom]] 0]]
                        via1_pad $x $end
                    }
                    rect m1 [expr {$x - 0.115}] $end [expr {$x + 0.115}] $y
                }
            }
            set x [grid [expr {$cx + [lindex $gate 0]}]]
            set y [grid [expr {$origin_y + [lindex $gate 1]}]]
            lappend gate_ends $y
            if {[dict exists $tracks [list $gate_net channel]]} {
                set ty [track_y $geometry channel [lindex [dict get $tracks [list $gate_net channel]] 0]]
                via1_pad $x $ty
                lappend gate_ends $ty
            }
        }
        if {[llength $gate_ends] > 0} {
            set x [grid $cx]
            set low [tcl::mathfunc::min {*}$gate_ends]
            set high [tcl::mathfunc::max {*}$gate_ends]
            rect m1 [expr {$x - 0.13}] [expr {$low - 0.13}] [expr {$x + 0.13}] [expr {$high + 0.13}]
        }
        incr column_index
    }

    # Risers in the gaps
    dict for {net riser} [dict get $plan risers] {
        lassign $riser gap zones
        set x [grid [lindex $gaps $gap]]
        set ys {}
        foreach zone $zones {
            if {$zone eq "rail"} {
                lappend ys [expr {$net eq "VDD" ? $height - $rail_height / 2.0 : $rail_height / 2.0}]
            } else {
                set ty [track_y $geometry $zone [lindex [dict get $tracks [list $net $zone]] 0]]
                via1_pad $x $ty
                lappend ys $ty
            }
        }
        rect m1 [expr {$x - 0.13}] [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] \
            [expr {$x + 0.13}] [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]
    }

    # Tracks; those that exit run to the block's edge.
    dict for {key track} $tracks {
        lassign $track index low high
        set ty [track_y $geometry [lindex $key 1] $index]
        if {$low > 0.0} {set low [expr {$low - 0.16}]}
        if {$high < $width} {set high [expr {$high + 0.16}]}
        rect m2 $low [expr {$ty - 0.16}] $high [expr {$ty + 0.16}]
    }
    # Shields, tied to their rail at both ends
    foreach shield [dict get $plan shields] {
        lassign $shield net zone track low high
        set ty [track_y $geometry $zone $track]
        set rail_y [expr {$net eq "VDD" ? $height - $rail_height / 2.0 : $rail_height / 2.0}]
        rect m2 [expr {$low - 0.16}] [expr {$ty - 0.16}] [expr {$high + 0.16}] [expr {$ty + 0.16}]
        foreach x [list $low $high] {
            set x [grid $x]
            via1_pad $x $ty
            rect m1 [expr {$x - 0.13}] [expr {min($ty, $rail_y) - 0.16}] [expr {$x + 0.13}] [expr {max($ty, $rail_y) + 0.16}]
        }
    }
    set landings {}
    foreach exit [dict get $plan exits] {
        lassign $exit net zone kind value
        if {$kind ne "via"} continue
        set x [grid [lindex $gaps $value]]
        set ty [track_y $geometry $zone [lindex [dict get $tracks [list $net $zone]] 0]]
        via2_pad $x $ty
        lappend landings [list $net $x $ty]
    }

    # Rails, taps and the well
    rail $width 0 $rail_height p
    rail $width [expr {$height - $rail_height}] $height n
    rect nwell -0.2 [expr {[dict get $geometry p_bottom] - 0.2}] [expr {$width + 0.2}] [expr {$height + 0.3}]
    return $landings
}

# Plans before any block cell is opened, since planning makes the device cells.
set flop_plan [plan_block XPFD.XFLOPA. $flop_columns $flop_exits]
set reset_plan [plan_block XPFD. $reset_columns $reset_exits]
set driver_plan [plan_block XPFD. $driver_columns $driver_exits]
set drawn [lsort -unique [concat [dict get $flop_plan names] [dict get $reset_plan names] [dict get $driver_plan names]]]
set wanted [lsort [lsearch -all -inline -not [dict keys $hand_devices XPFD.*] XPFD.XFLOPB.*]]
if {$drawn ne $wanted} {error "detector columns miss or add devices"}
set upper_geometry [block_geometry [list $flop_plan $reset_plan]]
set driver_geometry [block_geometry [list $driver_plan]]
set comparator_plan [plan_block XCMPM. $comparator_columns $comparator_exits]
set drawn [lsort -unique [dict get $comparator_plan names]]
if {$drawn ne [lsort [dict keys $hand_devices XCMPM.*]]} {error "comparator columns miss or add devices"}
set comparator_geometry [block_geometry [list $comparator_plan]]

snap internal
set flop_landings [draw_block detector_flop $flop_plan $upper_geometry]
set reset_landings [draw_block detector_reset $reset_plan $upper_geometry]
set driver_landings [draw_block detector_drivers $driver_plan $driver_geometry]

# Flop A sits left of the reset gates as drawn, flop B right of them mirrored, so the
# two flops see the same wiring. The upper half is then turned over onto the drivers,
# so the two halves share the VDD rail and one well.
set flop_width [dict get $flop_plan width]
set reset_width [dict get $reset_plan width]
set upper_width [expr {2 * $flop_width + $reset_width}]
set upper_height [dict get $upper_geometry height]
set driver_height [dict get $driver_geometry height]
cellname create detector_upper
load detector_upper
box values 0 0 0 0
box position 0 0
getcell detector_flop child 0 0
box position [um $flop_width] 0
getcell detector_reset child 0 0
box position [um $upper_width] 0
getcell detector_flop h child 0 0

set upper_landings {}
foreach landing $flop_landings {
    lassign $landing net x y
    lappend upper_landings [list $net $x $y]
    set twin [string map {XPFD.Q1 XPFD.Q2 A B} $net]
    lappend upper_landings [list $twin [expr {$upper_width - $x}] $y]
}
foreach landing $reset_landings {
    lassign $landing net x y
    lappend upper_landings [list $net [expr {$x + $flop_width}] $y]
}

# The swap column sits under the centre of the reset gates.
set swap_x [lindex [dict get $driver_plan column_x] 16]
set upper_x [grid [expr {$swap_x - $upper_width / 2.0}]]
set left [expr {min(0.0, $upper_x)}]
set right [expr {max([dict get $driver_plan width], $upper_x + $upper_width)}]
set top [expr {$driver_height + $upper_height}]

cellname create detector
load detector
box values 0 0 0 0
box position 0 0
getcell detector_drivers child 0 0
box position [um $upper_x] [um $top]
getcell detector_upper v child 0 0

set landing_at {}
foreach landing $driver_landings {
    lassign $landing net x y
    dict set landing_at $net [list $x $y]
}
foreach landing $upper_landings {
    lassign $landing net x y
    dict lappend upper_at $net [list [expr {$upper_x + $x}] [expr {$top - $y}]]
}

# PINS
# Pins sit just outside the rails, where the core's stubs take them to its tracks.
set pin_margin 0.35
set outline_left [expr {$left - 3.0}]
set outline_bottom -0.7
set outline_top [expr {$top + 0.7}]
set pins {}
proc pin {net x y direction} {
    global pins
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.21}] [expr {$x + 0.16}] [expr {$y + 0.21}]
    lappend pins [list $net [list $x $y] $direction]
}
# A hand-drawn cell's terminals are its pins in drawing order; returns their nets.
proc hand_cell {name outline} {
    global pins hand_cells
    set nets {}
    set terminals {}
    foreach item $pins {
        lassign $item net position direction
        lappend terminals [list [llength $nets] $position $direction]
        lappend nets $net
    }
    dict set hand_cells $name [list $name $outline $terminals]
    return $nets
}
proc lead {x y0 y1} {
    rect m3 [expr {$x - 0.2}] [expr {min($y0, $y1) - 0.2}] [expr {$x + 0.2}] [expr {max($y0, $y1) + 0.2}]
}
foreach net {A B RST1} {
    lassign [lindex [dict get $upper_at $net] 0] x y
    set pin_y [expr {$outline_top - $pin_margin}]
    lead $x $y $pin_y
    rect via2 [expr {$x - 0.16}] [expr {$pin_y - 0.16}] [expr {$x + 0.16}] [expr {$pin_y + 0.16}]
    pin $net $x $pin_y up
}
foreach net {UPB UP SWAP DN DNB} {
    lassign [dict get $landing_at $net] x y
    set pin_y [expr {$outline_bottom + $pin_margin}]
    lead $x $y $pin_y
    rect via2 [expr {$x - 0.16}] [expr {$pin_y - 0.16}] [expr {$x + 0.16}] [expr {$pin_y + 0.16}]
    pin $net $x $pin_y down
}

# Q1 and Q2 drop from the flops to the swap gates and turn over the shared rail.
foreach net {XPFD.Q1 XPFD.Q2} {
    lassign [lindex [dict get $upper_at $net] 0] x0 y0
    lassign [dict get $landing_at $net] x1 y1
    lead $x0 $y0 $driver_height
    lead $x1 $driver_height $y1
    rect m3 [expr {min($x0, $x1) - 0.2}] [expr {$driver_height - 0.2}] [expr {max($x0, $x1) + 0.2}] [expr {$driver_height + 0.2}]
}

# The rails run out to the left, where the supply pins are.
rect m1 [expr {$outline_left + 0.5}] 0 0.5 $rail_height
rect m1 [expr {$outline_left + 1.5}] [expr {$driver_height - $rail_height}] 0.5 [expr {$driver_height + $rail_height}]
rect m1 [expr {$outline_left + 0.5}] [expr {$top - $rail_height}] [expr {$upper_x + 0.5}] $top
foreach {net y direction x} [list VSS [expr {$rail_height / 2.0}] down [expr {$outline_left + 0.8}] \
        VDD $driver_height down [expr {$outline_left + 1.8}] \
        VSS [expr {$top - $rail_height / 2.0}] up [expr {$outline_left + 0.8}]] {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    pin $net $x $y $direction
}

set detector_nets [hand_cell detector [list $outline_left $outline_bottom [expr {$right + 0.5}] $outline_top]]
dict set units XPFD [list detector 0 0 $detector_nets 1]

# COMPARATOR CELL
# Drawn once from M's devices. The inputs leave at the lower edge and the clock and
# outputs at the upper one, so CMP1 and the outputs run nowhere near V1.
set comparator_landings [draw_block comparator_block $comparator_plan $comparator_geometry]
set comparator_width [dict get $comparator_plan width]
set comparator_height [dict get $comparator_geometry height]
cellname create comparator
load comparator
box values 0 0 0 0
box position 0 0
getcell comparator_block child 0 0

set pins {}
set outline_left -3.0
set outline_bottom -0.7
set outline_top [expr {$comparator_height + 0.7}]
foreach landing $comparator_landings {
    lassign $landing net x y
    if {$net in {V1 VREF}} {
        set pin_y [expr {$outline_bottom + $pin_margin}]
        set direction down
    } else {
        set pin_y [expr {$outline_top - $pin_margin}]
        set direction up
    }
    if {$net in {V1 VREF}} {
        # The inputs cross the NMOS row over the pair's tail, drain and CMP1 straps, so they
        # drop on metal 4, which carries about half the coupling of metal 3 there.
        rect m4 [expr {$x - 0.2}] [expr {$pin_y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        foreach end [list $y $pin_y] {
            rect m3 [expr {$x - 0.25}] [expr {$end - 0.25}] [expr {$x + 0.25}] [expr {$end + 0.25}]
            rect via3 [expr {$x - 0.16}] [expr {$end - 0.16}] [expr {$x + 0.16}] [expr {$end + 0.16}]
        }
    } else {
        lead $x $y $pin_y
    }
    rect via2 [expr {$x - 0.16}] [expr {$pin_y - 0.16}] [expr {$x + 0.16}] [expr {$pin_y + 0.16}]
    pin $net $x $pin_y $direction
}
rect m1 [expr {$outline_left + 0.5}] 0 0.5 $rail_height
rect m1 [expr {$outline_left + 0.5}] [expr {$comparator_height - $rail_height}] 0.5 $comparator_height
foreach {net y direction} [list VSS [expr {$rail_height / 2.0}] down VDD [expr {$comparator_height - $rail_height / 2.0}] up] {
    set x [expr {$outline_left + 0.8}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    pin $net $x $y $direction
}

set comparator_nets [hand_cell comparator [list $outline_left $outline_bottom [expr {$comparator_width + 0.5}] $outline_top]]

# L and H are placed copies of M's drawing, so their devices must equal M's.
proc instance_nets {cells cell name} {
    foreach words [dict get $cells $cell body] {
        if {[lindex $words 0] eq $name} {return [lrange $words 1 end-1]}
    }
    error "no instance $name in $cell"
}
foreach comparator {XCMPL XCMPM XCMPH} {
    set map {}
    foreach outer [instance_nets $cells stage1_core XCMPM] net [instance_nets $cells stage1_core $comparator] {
        dict set map $outer $net
    }
    dict for {name device} $hand_devices {
        if {![string match XCMPM.* $name]} continue
        set twin [string map [list XCMPM $comparator] $name]
        if {![dict exists $hand_devices $twin]
                || [lrange [dict get $hand_devices $twin] 1 1] ne [lrange $device 1 1]
                || [lrange [dict get $hand_devices $twin] 3 3] ne [lrange $device 3 3]} {
            error "$comparator differs from XCMPM at $twin"
        }
    }
    dict set units $comparator [list comparator 0 0 [lmap net $comparator_nets {dict get $map $net}] 1]
}

# PLACEMENT
snap internal
set placed {}
set row_cells {}
foreach row $rows {
    lassign $row polarity names
    set row_list {}
    foreach name $names {
        if {[lindex $name 0] eq "dummy"} {
            lassign $name - model width length rail
            lappend row_list [list dummy $model $width $length [lrepeat 4 $rail]]
        } else {
            dict incr placed $name
            lassign [dict get $units $name] model width length nets count
            if {[dict get $placed $name] > $count} {error "$name placed more than $count times"}
            lappend row_list [list $name $model $width $length $nets]
        }
    }
    lappend row_cells [list $polarity $row_list]
}
dict for {name unit} $units {
    if {![dict exists $placed $name] || [dict get $placed $name] != [lindex $unit 4]} {
        error "$name is not placed in full"
    }
}

# Every device cell is made before the top cell is opened, because a cell drawn
# later takes the box with it and the next instance would be lost.
foreach row $row_cells {
    foreach entry [lindex $row 1] {device_cell {*}[lrange $entry 1 3]}
}
set mim_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 7.75 l 7.75]
cellname create stage1_core
load stage1_core
box values 0 0 0 0

# Rows are stacked with a zone of tracks below each (gate nets) and above each
# (source, drain and well nets), so stubs of neighbouring rows never share a zone.
set terminals {}
set zones {}
set row_index 0
foreach row $row_cells {
    lassign $row polarity row_list
    set height 0
    foreach entry $row_list {
        lassign [device_cell {*}[lrange $entry 1 3]] cell outline
        set height [expr {max($height, [lindex $outline 3] - [lindex $outline 1])}]
    }
    foreach entry $row_list {
        foreach terminal [lindex [device_cell {*}[lrange $entry 1 3]] 2] {
            lassign $terminal index - direction
            dict set zones $row_index $direction [lindex [lindex $entry 4] $index] 1
        }
    }
    lappend row_heights $height
    incr row_index
}

proc zone_height {zones row direction} {
    global track_pitch zone_margin
    set count 0
    if {[dict exists $zones $row $direction]} {set count [dict size [dict get $zones $row $direction]]}
    return [expr {$count * $track_pitch + 2 * $zone_margin}]
}

# V1 has its own riser at the left edge, one empty slot on each side, away from the
# detector's risers whose edges would couple into C1.
set device_x0 [expr {3 * $riser_pitch}]

set track_y {}
set y 0.0
for {set row 0} {$row < [llength $row_cells]} {incr row} {
    foreach {direction place} {down below up above} {
        if {$direction eq "up"} {
            set row_y($row) $y
            set y [expr {$y + [lindex $row_heights $row]}]
        }
        set nets {}
        if {[dict exists $zones $row $direction]} {set nets [lsort [dict keys [dict get $zones $row $direction]]]}
        set track [expr {$y + $zone_margin + $track_pitch / 2.0}]
        foreach net $nets {
            dict set track_y $row $direction $net [grid $track]
            set track [expr {$track + $track_pitch}]
        }
        set y [expr {$y + [zone_height $zones $row $direction]}]
    }
}
set top_y $y

set stubs {}
for {set row 0} {$row < [llength $row_cells]} {incr row} {
    lassign [lindex $row_cells $row] polarity row_list
    set x $device_x0
    set row_left $x
    foreach entry $row_list {
        lassign $entry name model width length nets
        lassign [device_cell $model $width $length] cell outline terminal_list
        lassign $outline left bottom right top
        set origin_x [grid [expr {$x - $left}]]
        # Cells hang from the top of the row: three of a device's four stubs leave upwards.
        set origin_y [grid [expr {$row_y($row) + [lindex $row_heights $row] - $top}]]
        box position [um $origin_x] [um $origin_y]
        getcell $cell child 0 0
        foreach terminal $terminal_list {
            lassign $terminal index position direction
            set net [lindex $nets $index]
            set via_x [grid [expr {$origin_x + [lindex $position 0]}]]
            set via_y [grid [expr {$origin_y + [lindex $position 1]}]]
            lappend stubs [list $net $row $direction $via_x $via_y]
        }
        set x [expr {$x + $right - $left + $device_gap}]
    }
    if {$polarity eq "p"} {
        rect nwell $row_left $row_y($row) [expr {$x - $device_gap}] [expr {$row_y($row) + [lindex $row_heights $row]}]
    }
}

# WIRING
# Every terminal gets a straight metal 2 stub to its net's metal 3 track in the zone
# next to its row. A net used in more than one zone gets one metal 4 riser near the
# middle of its terminals, so tracks stay short and couple little.
set track_span {}
set net_x {}
foreach stub $stubs {
    lassign $stub net row direction via_x via_y
    set ty [dict get $track_y $row $direction $net]
    # Gate pads lie across the contact, so they keep clear of the diffusion strips above.
    if {$direction eq "up"} {
        rect m1 [expr {$via_x - 0.13}] [expr {$via_y - 0.16}] [expr {$via_x + 0.13}] [expr {$via_y + 0.16}]
        rect m2 [expr {$via_x - 0.13}] [expr {$via_y - 0.16}] [expr {$via_x + 0.13}] [expr {$ty + 0.21}]
    } else {
        rect m1 [expr {$via_x - 0.16}] [expr {$via_y - 0.13}] [expr {$via_x + 0.16}] [expr {$via_y + 0.13}]
        rect m2 [expr {$via_x - 0.13}] [expr {$ty - 0.21}] [expr {$via_x + 0.13}] [expr {$via_y + 0.16}]
    }
    rect via1 [expr {$via_x - 0.13}] [expr {$via_y - 0.13}] [expr {$via_x + 0.13}] [expr {$via_y + 0.13}]
    rect m2 [expr {$via_x - 0.16}] [expr {$ty - 0.21}] [expr {$via_x + 0.16}] [expr {$ty + 0.21}]
    rect via2 [expr {$via_x - 0.16}] [expr {$ty - 0.16}] [expr {$via_x + 0.16}] [expr {$ty + 0.16}]
    dict lappend track_span [list $row $direction $net] $via_x
    dict lappend net_x $net $via_x
}

set risers {}
set riser_x {}
dict for {net xs} $net_x {
    set tracks {}
    dict for {key span} $track_span {
        if {[lindex $key 2] eq $net} {lappend tracks [dict get $track_y {*}$key]}
    }
    if {[llength $tracks] < 2} continue
    set bottom [expr {[tcl::mathfunc::min {*}$tracks] - 0.6}]
    set top [expr {[tcl::mathfunc::max {*}$tracks] + 0.6}]
    set xs [lsort -real $xs]
    set wanted [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $riser_pitch)}]
    if {$net eq "V1"} {set wanted 1}
    for {set step 0} {$step < 2000} {incr step} {
        set slot [expr {$wanted + ($step % 2 ? -($step + 1) / 2 : $step / 2)}]
        if {$slot < 3 && $net ne "V1"} continue
        set free 1
        foreach riser $risers {
            lassign $riser used low high
            if {$used == $slot && $low < $top && $high > $bottom} {set free 0; break}
        }
        if {$free} break
    }
    if {!$free} {error "no riser slot for $net"}
    lappend risers [list $slot $bottom $top]
    set x [grid [expr {$slot * $riser_pitch}]]
    dict set riser_x $net $x
    rect m4 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $top
    foreach ty $tracks {
        rect via3 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
    }
}

# C1
# The units sit in the middle row of a 3-row array, the units around them are dummies
# with the top plate tied to the bottom plate. Every bottom plate is on one metal 3
# sheet (VSS). V1 leaves on metal 4 in the gap above the middle row, clear of the dummies.
# C1 sits left of the pump's output switches (row 2), so they reach it over a few micrometres.
set c1_row 2
lassign $mim_nets top_net bottom_net
if {$top_net ne "V1" || $bottom_net ne "VSS"} {error "C1 is not between V1 and VSS"}
set columns [expr {$mim_units + 2}]
set pitch_x 10.61
set pitch_y 9.75
set array_right [expr {$device_x0 - 4.0}]
set array_x [grid [expr {$array_right - 4.805 - ($columns - 1) * $pitch_x}]]
set array_y [grid [expr {[dict get $track_y $c1_row up V1] - 1.5 * $pitch_y}]]
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < 3} {incr row} {
        set cx [grid [expr {$array_x + $column * $pitch_x}]]
        set cy [grid [expr {$array_y + $row * $pitch_y}]]
        box position [um $cx] [um $cy]
        getcell $mim_cell child 0 0
        if {$row == 1 && $column > 0 && $column <= $mim_units} {
            rect m4 [expr {$cx - 1.0}] [expr {$cy + 3.0}] $cx [expr {$cy + $pitch_y / 2.0 + 0.4}]
        } else {
            rect m4 [expr {$cx + 2.9}] [expr {$cy - 1.0}] [expr {$cx + 4.35}] [expr {$cy + 1.0}]
        }
    }
}
set sheet_right [expr {$array_x + ($columns - 1) * $pitch_x + 4.805}]
set sheet_bottom [expr {$array_y - 4.075}]
set sheet_top [expr {$array_y + 2 * $pitch_y + 4.075}]
rect m3 [expr {$array_x - 4.805}] $sheet_bottom $sheet_right $sheet_top

# The strap sits level with V1's track above the DN switches, which is extended to meet it.
set strap_y [expr {$array_y + 1.5 * $pitch_y}]
set exit_x [expr {$sheet_right + 1.2}]
rect m4 [expr {$array_x + $pitch_x - 1.0}] [expr {$strap_y - 0.4}] [expr {$exit_x + 0.4}] [expr {$strap_y + 0.4}]
rect via3 [expr {$exit_x - 0.16}] [expr {$strap_y - 0.16}] [expr {$exit_x + 0.16}] [expr {$strap_y + 0.16}]
dict lappend track_span [list $c1_row up V1] [expr {$exit_x - 0.2}]

# The sheet meets the VSS track of the same zone, which is extended to it.
set vss_key [list $c1_row up VSS]
set vss_y [dict get $track_y {*}$vss_key]
if {$vss_y < $sheet_bottom + 0.5 || $vss_y > $sheet_top - 0.5} {error "the VSS track misses the C1 sheet"}
dict lappend track_span $vss_key $sheet_right

# TRACKS
set track_left {}
dict for {key xs} $track_span {
    set ty [dict get $track_y {*}$key]
    set net [lindex $key 2]
    if {[dict exists $riser_x $net]} {lappend xs [dict get $riser_x $net]}
    set low [tcl::mathfunc::min {*}$xs]
    set high [expr {max([tcl::mathfunc::max {*}$xs], $low + 0.6)}]
    rect m3 [expr {$low - 0.2}] [expr {$ty - 0.2}] [expr {$high + 0.2}] [expr {$ty + 0.2}]
    dict lappend track_left $net [list $low $ty]
}

# PORTS
set index 1
foreach port $ports {
    if {![dict exists $track_left $port]} {error "port $port has no terminal"}
    lassign [lindex [lsort -real -index 0 [dict get $track_left $port]] 0] low ty
    box values [um [expr {$low - 0.2}]] [um [expr {$ty - 0.2}]] [um [expr {$low + 0.2}]] [um [expr {$ty + 0.2}]]
    label $port FreeSans 0.3 0 0 0 c m3
    port make $index
    incr index
}

# OUTPUT
select top cell
file mkdir [file dirname $gds_file]
gds write $gds_file
puts "stage1_core: [llength $stubs] terminals, [dict size $riser_x] risers, [format %.1f $top_y] um of rows"
quit -noprompt
