# homram critical column

source [file join [file dirname [info script]] blocks.tcl]

# port label on a met2 track centred at x
proc track_label {name x y} {
    port_label $name m2 [expr {$x - 150}] $y [expr {$x + 150}] [expr {$y + 300}]
}

# select tracks of one leg, across the pitch
proc select_tracks {select left right} {
    frame_at 0
    foreach y [list [select_y $select] [select_bar_y $select]] {
        rect m1 $left [expr {$y - 115}] $right [expr {$y + 115}]
    }
}

# ------------------------------------------------------------------
# Column

# Column 0 with its bit's write driver and sense amplifier under it.
proc core {} {
    global half_pitch rows track
    set edge $half_pitch
    set column [column 0]
    set leg [dict get $column leg]
    set periphery [periphery_layout]
    set driver_y [dict get $periphery driver]
    set sense_y [dict get $periphery sense]
    set driver [write_driver]
    set sense [sense_amplifier]

    # place the blocks
    begin_cell core
    place column0 0 0
    place write_driver 0 $driver_y
    place sense_amplifier 0 $sense_y
    select_tracks 0 -$edge $edge

    # run the data lines from the leg down to the write driver and sense amplifier
    set tap_y [dict get $leg data_y]
    data_lines -$track(dl) $track(dl) $tap_y \
        [dict get $periphery data_line] [dict get $periphery data_line_bar]
    set sense_data [expr {$sense_y + [dict get $sense data_y]}]
    set sense_supply [expr {$sense_y + [dict get $sense supply_y]}]
    set sense_ground [expr {$sense_y + [dict get $sense ground_y]}]
    frame_at 0
    both_sides {
        vertical_track -$track(dl) [expr {$sense_data - 160}] $tap_y
        vertical_track -$track(vss) $sense_ground [dict get $leg ground_y]
        vertical_track -$track(vdd) $sense_supply [dict get $leg supply_y]
    }
    foreach ground_y [dict get $periphery grounds] {
        rect m1 -$edge [expr {$ground_y - 115}] $edge [expr {$ground_y + 115}]
        both_sides { via -$track(vss) $ground_y }
    }

    # label the ports
    set row 0
    foreach y [dict get $column wordlines] {
        port_label WL$row m1 -$edge [expr {$y - 115}] [expr {-$edge + 310}] [expr {$y + 115}]
        incr row
    }
    set preb_y [expr {[dict get $column precharge_base] + [dict get $column precharge preb_y]}]
    port_label PREB m1 -$edge [expr {$preb_y - 115}] [expr {-$edge + 310}] [expr {$preb_y + 115}]
    set y [select_y 0]
    port_label SEL m1 -$edge [expr {$y - 115}] [expr {-$edge + 310}] [expr {$y + 115}]
    set y [select_bar_y 0]
    port_label SELB m1 -$edge [expr {$y - 115}] [expr {-$edge + 310}] [expr {$y + 115}]
    set middle [expr {([dict get $column array_base] + [dict get $column array_top]) / 2 + 400}]
    track_label BL -$track(bl) $middle
    track_label BLB $track(bl) $middle
    set y [expr {$driver_y + 500}]
    track_label DL -$track(dl) $y
    track_label DLB $track(dl) $y
    set y [expr {$driver_y + [dict get $driver data_in_y]}]
    port_label D m1 -$edge [expr {$y - 115}] [expr {-$edge + 310}] [expr {$y + 115}]
    set y [expr {$driver_y + [dict get $driver enable_y]}]
    port_label WDEN m1 -$edge [expr {$y - 115}] [expr {-$edge + 310}] [expr {$y + 115}]
    set y [expr {$sense_y + [dict get $sense enable_y]}]
    port_label SAE m2 -150 [expr {$y - 160}] 150 [expr {$y + 160}]
    set x [dict get $sense output_x]
    set y [expr {$sense_y + [dict get $sense output_y]}]
    port_label DOUT m1 [expr {$x - 115}] [expr {$y - 300}] [expr {$x + 115}] [expr {$y + 300}]
    set y [expr {$driver_y + 500}]
    track_label VDD -$track(vdd) $y
    track_label VDDA 0 $middle
    track_label VSS -$track(vss) $y
}

# ------------------------------------------------------------------
# Leaf cells for the column's loads

# The mux leg and precharge on their own, for the sibling columns that load
# the data lines in the core's testbench.
proc colmux_cell {} {
    global half_pitch track
    set edge $half_pitch
    set leg [mux_leg 0]
    begin_cell colmux
    place mux_leg0 0 0
    select_tracks 0 -$edge $edge
    set y [expr {[dict get $leg bitline_y] - 160}]
    track_label BL -$track(bl) $y
    track_label BLB $track(bl) $y
    set y [expr {[dict get $leg data_y] - 160}]
    track_label DL -$track(dl) $y
    track_label DLB $track(dl) $y
    set y [dict get $leg select]
    port_label SEL m1 -$edge [expr {$y - 115}] $edge [expr {$y + 115}]
    set y [dict get $leg select_bar]
    port_label SELB m1 -$edge [expr {$y - 115}] $edge [expr {$y + 115}]
    set y [dict get $leg supply_y]
    port_label VDD m1 -200 [expr {$y - 130}] 200 [expr {$y + 130}]
    set y [dict get $leg ground_y]
    port_label VSS m1 -200 [expr {$y - 130}] 200 [expr {$y + 130}]
}

proc precharge_cell {} {
    global half_pitch track
    set edge $half_pitch
    set precharge [precharge_block]
    begin_cell precharge
    place precharge_block 0 0
    set y [expr {[dict get $precharge bitline_y] - 160}]
    track_label BL -$track(bl) $y
    track_label BLB $track(bl) $y
    set y [dict get $precharge preb_y]
    port_label PREB m1 -$edge [expr {$y - 115}] $edge [expr {$y + 115}]
    set y [dict get $precharge supply_y]
    port_label VDD m1 -$edge [expr {$y - 130}] $edge [expr {$y + 130}]
}

# ------------------------------------------------------------------
# Build

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
core
select top cell
gds write $out_dir/core.gds
puts "wrote $out_dir/core.gds"

# Extract capacitance only: Magic extracts no inductance, and the simulations
# use the "c" parasitics. Extract a flattened copy, because the blocks' shapes
# overlap across cells and the hierarchical netlist loses nodes where they do.
cd $out_dir
cellname rename core core_cells
load core_cells
flatten core
load core
extract no resistance
extract all
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o core.spice
puts "wrote $out_dir/core.spice"

# write the leaf cells
foreach cell {colmux precharge} {
    ${cell}_cell
    select top cell
    gds write $cell.gds
    puts "wrote $out_dir/$cell.gds"
}
quit -noprompt
