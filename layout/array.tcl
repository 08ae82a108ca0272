# homram array

source [file join [file dirname [info script]] blocks.tcl]

# four columns a slice, four slices
set slices 4

# ------------------------------------------------------------------
# Slice

# Four columns mirrored about each shared edge, the eight select tracks across
# them, the data-line pair over the four legs, and the periphery of the bit:
# the write driver and sense amplifier under column 1 (mirrored with it) and
# the data-line precharge under column 2. Origin: column 0's axis at the mux
# legs' origin.
proc slice {} {
    global pitch half_pitch track select_count
    set edge $half_pitch
    set left -$edge
    set right [expr {$select_count * $pitch - $edge}]
    set periphery [periphery_layout]
    set driver_y [dict get $periphery driver]
    set sense_y [dict get $periphery sense]
    set line_precharge_y [dict get $periphery line_precharge]
    set dl_y [dict get $periphery data_line]
    set dlb_y [dict get $periphery data_line_bar]
    set grounds [dict get $periphery grounds]
    set driver [write_driver]
    set sense [sense_amplifier]
    set precharge [precharge_block]
    for {set select 0} {$select < $select_count} {incr select} {
        set columns($select) [column $select]
    }
    set leg [dict get $columns(0) leg]
    set tap_y [dict get $leg data_y]

    # place the columns, mirrored in turn
    begin_cell slice
    set dl_taps {}
    set dlb_taps {}
    for {set select 0} {$select < $select_count} {incr select} {
        set axis [expr {$select * $pitch}]
        set mx [expr {$select % 2 ? -1 : 1}]
        place column$select $axis 0 [expr {$mx < 0 ? "h" : ""}]
        lappend dl_taps [pin_x $axis $mx -$track(dl)]
        lappend dlb_taps [pin_x $axis $mx $track(dl)]
        set axes($select) [list $axis $mx]
    }

    # run the select tracks through to the next slice
    frame_at 0
    for {set select 0} {$select < $select_count} {incr select} {
        foreach y [list [select_y $select] [select_bar_y $select]] {
            rect m1 $left [expr {$y - 115}] $right [expr {$y + 115}]
        }
    }

    # place the write driver and sense amplifier under column 1
    lassign $axes(1) axis mx
    place write_driver $axis $driver_y h
    place sense_amplifier $axis $sense_y h
    frame_at 0
    set sense_data [expr {$sense_y + [dict get $sense data_y]}]
    foreach side {-1 1} {
        vertical_track [expr {$axis + $side * $track(dl)}] [expr {$sense_data - 160}] $tap_y
        vertical_track [expr {$axis + $side * $track(vdd)}] \
            [expr {$sense_y + [dict get $sense supply_y]}] [dict get $leg supply_y]
        vertical_track [expr {$axis + $side * $track(vss)}] \
            [expr {$sense_y + [dict get $sense ground_y]}] [dict get $leg ground_y]
    }

    # place the data-line precharge under column 2, upside down so that its
    # bitline contacts face the data lines
    lassign $axes(2) axis mx
    place precharge_block $axis $line_precharge_y v
    set precharge_tap [expr {$line_precharge_y - [dict get $precharge bitline_y]}]
    set precharge_supply [expr {$line_precharge_y - [dict get $precharge supply_y]}]
    set precharge_gate [expr {$line_precharge_y - [dict get $precharge preb_y]}]
    foreach side {-1 1} {
        vertical_track [expr {$axis + $side * $track(vdd)}] [expr {$precharge_supply - 160}] \
            [dict get $leg supply_y]
    }

    # join the legs and the data-line precharge to the data lines
    data_lines $dl_taps $dlb_taps $tap_y $dl_y $dlb_y
    data_lines [expr {$axis - $track(bl)}] [expr {$axis + $track(bl)}] $precharge_tap $dl_y $dlb_y

    # draw the ground tracks beside the data lines, tied to column 1's ground tracks
    frame_at 0
    lassign $axes(1) axis mx
    foreach ground_y $grounds {
        rect m1 $left [expr {$ground_y - 115}] $right [expr {$ground_y + 115}]
        foreach side {-1 1} { via [expr {$axis + $side * $track(vss)}] $ground_y }
    }

    # take the data-line precharge's PREB up to the column precharge rail on met3
    set preb_y [expr {[dict get $columns(0) precharge_base] + [dict get $precharge preb_y]}]
    lassign $axes(2) axis mx
    set x [expr {$axis - 1600}]
    via_stack $x $precharge_gate
    via_stack $x $preb_y
    rect m3 [expr {$x - 200}] [expr {$precharge_gate - 200}] [expr {$x + 200}] [expr {$preb_y + 200}]

    # run the WDEN and SAE rails through to the next slice
    set wden_y [expr {$driver_y + [dict get $driver enable_y]}]
    set sae_y [expr {$sense_y + [dict get $sense enable_y]}]
    foreach y [list $wden_y $sae_y] {
        rect m1 $left [expr {$y - 115}] $right [expr {$y + 115}]
    }

    # bring D and DOUT down to the slice's lower edge beside column 1
    lassign $axes(1) axis mx
    set bottom [expr {$sense_y + [dict get $sense bottom] - 105}]
    set d_x 2000
    set dout_x 3000
    set d_y [expr {$driver_y + [dict get $driver data_in_y]}]
    rect m1 [expr {$d_x - 150}] [expr {$d_y - 115}] [expr {$axis - $edge}] [expr {$d_y + 115}]
    via $d_x $d_y
    vertical_track $d_x $bottom $d_y
    set dout_y [expr {$sense_y + [dict get $sense output_y]}]
    set output_x [pin_x $axis $mx [dict get $sense output_x]]
    rect m1 [expr {$dout_x - 150}] [expr {$dout_y - 115}] [expr {$output_x + 115}] [expr {$dout_y + 115}]
    via $dout_x $dout_y
    vertical_track $dout_x $bottom $dout_y

    return [dict create left $left right $right bottom $bottom \
        top [dict get $columns(0) top] wordlines [dict get $columns(0) wordlines] \
        preb_y $preb_y wden_y $wden_y sae_y $sae_y d_x $d_x dout_x $dout_x \
        supply_y [expr {[dict get $columns(0) precharge_base] + [dict get $precharge supply_y]}] \
        rail_y [dict get $columns(0) rail_y] ground_y [lindex $grounds end] \
        width [expr {$select_count * $pitch}]]
}

# ports along the left edge of a slice at x0
proc edge_ports {layout x0} {
    global select_count
    set left [expr {$x0 + [dict get $layout left]}]
    set row 0
    foreach y [dict get $layout wordlines] {
        port_label WL$row m1 $left [expr {$y - 115}] [expr {$left + 310}] [expr {$y + 115}]
        incr row
    }
    foreach {name key} {PREB preb_y WDEN wden_y SAE sae_y} {
        set y [dict get $layout $key]
        port_label $name m1 $left [expr {$y - 115}] [expr {$left + 310}] [expr {$y + 115}]
    }
    for {set select 0} {$select < $select_count} {incr select} {
        set y [select_y $select]
        port_label SEL$select m1 $left [expr {$y - 115}] [expr {$left + 310}] [expr {$y + 115}]
        set y [select_bar_y $select]
        port_label SELB$select m1 $left [expr {$y - 115}] [expr {$left + 310}] [expr {$y + 115}]
    }
}

# D and DOUT of a slice at x0, at its lower edge
proc bit_ports {layout x0 suffix} {
    set bottom [dict get $layout bottom]
    foreach {name key} {D d_x DOUT dout_x} {
        set x [expr {$x0 + [dict get $layout $key]}]
        port_label $name$suffix m2 [expr {$x - 150}] $bottom [expr {$x + 150}] [expr {$bottom + 300}]
    }
}

# supply ports on their rails at the left edge
proc supply_ports {layout x0 supply} {
    set left [expr {$x0 + [dict get $layout left]}]
    set y [dict get $layout supply_y]
    port_label $supply m1 $left [expr {$y - 130}] [expr {$left + 310}] [expr {$y + 130}]
    set y [dict get $layout rail_y]
    port_label VDDAR m1 $left [expr {$y - 150}] [expr {$left + 310}] [expr {$y + 150}]
    set y [dict get $layout ground_y]
    port_label VSS m1 $left [expr {$y - 115}] [expr {$left + 310}] [expr {$y + 115}]
}

# ------------------------------------------------------------------
# Array

# Four slices side by side and the array switch beyond the right edge, upside
# down so that its VDDAR bar meets the array supply rail.
proc array {layout} {
    global slices
    set width [dict get $layout width]
    set switch [array_switch]
    begin_cell array
    for {set bit 0} {$bit < $slices} {incr bit} {
        place slice [expr {$bit * $width}] 0
    }
    set edge_x [expr {$slices * $width + [dict get $layout left]}]
    set switch_x [expr {$edge_x + 1800}]
    set rail_y [dict get $layout rail_y]
    set switch_y [expr {$rail_y + [dict get $switch switched_y]}]
    place array_switch $switch_x $switch_y v
    frame_at 0
    rect m1 $edge_x [expr {$rail_y - 150}] [expr {$switch_x + 715}] [expr {$rail_y + 150}]

    # label the ports
    edge_ports $layout 0
    for {set bit 0} {$bit < $slices} {incr bit} {
        bit_ports $layout [expr {$bit * $width}] $bit
    }
    supply_ports $layout 0 VDDP
    set y [expr {$switch_y - [dict get $switch supply_y]}]
    port_label VDDA m1 [expr {$switch_x - 265}] [expr {$y - 200}] [expr {$switch_x + 300}] [expr {$y + 200}]
    set x [expr {$switch_x + [dict get $switch gate_x]}]
    set y [expr {$switch_y - [dict get $switch gate_y]}]
    port_label RETON m1 [expr {$x - 160}] [expr {$y - 130}] [expr {$x + 160}] [expr {$y + 130}]
}

proc array_slice {layout} {
    begin_cell array_slice
    place slice 0 0
    edge_ports $layout 0
    bit_ports $layout 0 ""
    supply_ports $layout 0 VDDP
}

# The sense amplifier alone, with its ports in the subcircuit's order.
proc senseamp {} {
    global half_pitch track
    set edge $half_pitch
    set sense [sense_amplifier]
    begin_cell senseamp
    place sense_amplifier 0 0
    set y [dict get $sense data_y]
    port_label DL m2 [expr {-$track(dl) - 150}] [expr {$y - 160}] [expr {-$track(dl) + 150}] [expr {$y + 160}]
    port_label DLB m2 [expr {$track(dl) - 150}] [expr {$y - 160}] [expr {$track(dl) + 150}] [expr {$y + 160}]
    set y [dict get $sense enable_y]
    port_label SAE m2 -150 [expr {$y - 160}] 150 [expr {$y + 160}]
    set x [dict get $sense output_x]
    set y [dict get $sense output_y]
    port_label DOUT m1 [expr {$x - 115}] [expr {$y - 300}] [expr {$x + 115}] [expr {$y + 300}]
    set y [dict get $sense supply_y]
    port_label VDD m1 -$edge [expr {$y - 195}] [expr {-$edge + 310}] [expr {$y + 195}]
    set y [dict get $sense ground_y]
    port_label VSS m1 -$edge [expr {$y - 195}] [expr {-$edge + 310}] [expr {$y + 195}]
}

# ------------------------------------------------------------------
# Build

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir

puts "drawing the slice"
set layout [slice]
puts "drawing the array"
array $layout
select top cell
set bounds [box values]
set area [expr {([lindex $bounds 2] - [lindex $bounds 0]) * ([lindex $bounds 3] - [lindex $bounds 1]) * 25e-6}]
puts [format "array area %.1f um2, %.2f um2 per bit" $area [expr {$area / 256.0}]]
gds write $out_dir/array.gds
puts "wrote $out_dir/array.gds"

array_slice $layout
select top cell
gds write $out_dir/array_slice.gds
puts "wrote $out_dir/array_slice.gds"

senseamp
select top cell
gds write $out_dir/senseamp.gds
puts "wrote $out_dir/senseamp.gds"
quit -noprompt
