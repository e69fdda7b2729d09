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

# Parallel units per device. The comparator input pairs are split in two so that
# each pair can sit in ABBA order.
set split {}
foreach comparator {XCMPL XCMPM XCMPH} {
    dict set split $comparator.XM2 2
    dict set split $comparator.XM3 2
}

# ROWS
# Bottom to top. A name takes the device's next unit; {dummy TYPE W L RAIL} is a unit
# with every terminal on RAIL. Each row holds one device polarity, so one well covers
# a PMOS row.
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
    [list n [concat XCP.XM5 XCP.XM6 XCP.XM4 XCP.XM4 XCP.XM1 XCP.XM10 $mirror_n XCP.XR1 XCP.XR2]] \
    [list p [concat XCP.XM16 XCP.XM17 XCP.XM15 XCP.XM15 XCP.XM15 XCP.XM15 XCP.XM11 $mirror_p]] \
    [list n PFD_N1] \
    [list p PFD_P1] \
    [list n PFD_N2] \
    [list p PFD_P2] \
    [list n COMPARATOR_N] \
    [list p COMPARATOR_P]]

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

# UNITS
# Each device becomes nf x split single-finger units, each in its own guard ring.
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
    set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
    set parts [expr {[dict exists $split $name] ? [dict get $split $name] : 1}]
    set count [expr {$nf * $parts}]
    set width [format %.3f [expr {[dict get $params w] / double($count)}]]
    if {[string match res_* $model]} {set width [dict get $params w]}
    dict set units $name [list $model $width [dict get $params l] $nets $count]
}
if {$mim_units < 1} {error "no C1 unit found"}

# Rows named by block take that block's devices of one polarity in netlist order.
proc block_row {units prefixes polarity} {
    set names {}
    foreach prefix $prefixes {
        dict for {name unit} $units {
            if {[string match $prefix.* $name] && [string index [lindex $unit 0] 0] eq $polarity} {
                for {set i 0} {$i < [lindex $unit 4]} {incr i} {lappend names $name}
            }
        }
    }
    return $names
}
# The detector's A and B halves mirror each other about the reset gates in the first
# row pair, and the UP and DN drivers mirror each other about the swap gates in the
# second, so both paths get tracks of equal length and the pair's offset stays small.
proc pfd_row {units polarity instances} {
    set names {}
    foreach instance $instances {
        lassign $instance prefix order
        set part [block_row $units XPFD.$prefix $polarity]
        if {$order eq "reverse"} {set part [lreverse $part]}
        lappend names {*}$part
    }
    return $names
}
set pfd_first {{XFLOPA reverse} XRESET XRESETB XRESETD XFLOPB}
set pfd_second {{XUPB reverse} {XU3 reverse} {XUP reverse} {XU2 reverse} {XU1 reverse}
    {XSWAP1 reverse} {XSWAP2 reverse} XSWAP XSWAP3 XSWAP4 XD1 XD2 XDN XD3 XDNB}
# Comparator input pairs in ABBA order between dummies, then the rest of the comparator.
proc comparator_row {units polarity} {
    set names {}
    foreach comparator {XCMPL XCMPM XCMPH} {
        if {$polarity eq "n"} {
            lappend names {dummy nfet_01v8_lvt 1 0.5 VSS} $comparator.XM2 $comparator.XM3 \
                $comparator.XM3 $comparator.XM2 {dummy nfet_01v8_lvt 1 0.5 VSS}
            foreach name [block_row $units $comparator n] {
                if {$name ni [list $comparator.XM2 $comparator.XM3]} {lappend names $name}
            }
        } else {
            lappend names {*}[block_row $units $comparator p]
        }
    }
    return $names
}
set expanded {}
foreach row $rows {
    lassign $row polarity names
    switch -- $names {
        PFD_N1 {set names [pfd_row $units n $pfd_first]}
        PFD_P1 {set names [pfd_row $units p $pfd_first]}
        PFD_N2 {set names [pfd_row $units n $pfd_second]}
        PFD_P2 {set names [pfd_row $units p $pfd_second]}
        COMPARATOR_N {set names [comparator_row $units n]}
        COMPARATOR_P {set names [comparator_row $units p]}
    }
    lappend expanded [list $polarity $names]
}
set rows $expanded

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
proc device_cell {model width length} {
    global cell_cache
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
lassign $mim_nets top_net bottom_net
if {$top_net ne "V1" || $bottom_net ne "VSS"} {error "C1 is not between V1 and VSS"}
set columns [expr {$mim_units + 2}]
set pitch_x 10.61
set pitch_y 9.75
set array_right [expr {$device_x0 - 4.0}]
set array_x [grid [expr {$array_right - 4.805 - ($columns - 1) * $pitch_x}]]
set array_y [grid [expr {[dict get $track_y 0 up V1] - 1.5 * $pitch_y}]]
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

# The strap sits level with V1's track above the pump row, which is extended to meet it.
set strap_y [expr {$array_y + 1.5 * $pitch_y}]
set exit_x [expr {$sheet_right + 1.2}]
rect m4 [expr {$array_x + $pitch_x - 1.0}] [expr {$strap_y - 0.4}] [expr {$exit_x + 0.4}] [expr {$strap_y + 0.4}]
rect via3 [expr {$exit_x - 0.16}] [expr {$strap_y - 0.16}] [expr {$exit_x + 0.16}] [expr {$strap_y + 0.16}]
dict lappend track_span [list 0 up V1] [expr {$exit_x - 0.2}]

# The sheet meets the VSS track of the same zone, which is extended to it.
set vss_key {0 up VSS}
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
