# homram drawn blocks

# Coordinates are in nm. Each block is a Magic cell drawn at its own origin:
# x runs from the column axis, y from the block's origin. Inside a cell the
# frame can be moved in y and mirrored, never moved in x.
set frame(y) 0
set frame(mx) 1
set frame(my) 1

# column pitch, cell pitch and rows
set pitch 8040
set half_pitch [expr {$pitch / 2}]
set cell_height 1350
set rows 16

# select tracks: one SEL and one SELB for each column of a slice
set select_count 4
set track_pitch 400

proc um {value} {
    return [format "%.3fum" [expr {$value / 1000.0}]]
}

# paint one rectangle in the current frame
proc rect {layer x1 y1 x2 y2} {
    global frame
    set ax [expr {$frame(mx) * $x1}]
    set bx [expr {$frame(mx) * $x2}]
    set ay [expr {$frame(y) + $frame(my) * $y1}]
    set by [expr {$frame(y) + $frame(my) * $y2}]
    box values [um [expr {min($ax, $bx)}]] [um [expr {min($ay, $by)}]] \
        [um [expr {max($ax, $bx)}]] [um [expr {max($ay, $by)}]]
    paint $layer
}

# contact cuts: licon and mcon 0.17 um, via1 0.26 um with its enclosure
proc cut {layer x y} {
    rect $layer [expr {$x - 85}] [expr {$y - 85}] [expr {$x + 85}] [expr {$y + 85}]
}

proc via {x y} {
    rect via1 [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]
    rect m1 [expr {$x - 160}] [expr {$y - 130}] [expr {$x + 160}] [expr {$y + 130}]
    rect m2 [expr {$x - 150}] [expr {$y - 160}] [expr {$x + 150}] [expr {$y + 160}]
}

# via1 and via2 stacked, from met1 up to met3
proc via_stack {x y} {
    via $x $y
    rect m2 [expr {$x - 200}] [expr {$y - 200}] [expr {$x + 200}] [expr {$y + 200}]
    rect via2 [expr {$x - 140}] [expr {$y - 140}] [expr {$x + 140}] [expr {$y + 140}]
    rect m3 [expr {$x - 200}] [expr {$y - 200}] [expr {$x + 200}] [expr {$y + 200}]
}

# run a drawing step, and once more mirrored about the cell's axis
proc both_sides {body} {
    global frame
    set saved $frame(mx)
    set frame(mx) 1
    uplevel 1 $body
    set frame(mx) -1
    uplevel 1 $body
    set frame(mx) $saved
}

proc frame_at {y {my 1}} {
    global frame
    set frame(y) $y
    set frame(mx) 1
    set frame(my) $my
}

# Keep Magic's cell search to the work folder, so that a kit cell of the same
# name (the kit's SRAM macros have a write_driver) is never read in place of
# one of ours.
path search .

# start drawing into a new cell

proc begin_cell {name} {
    if {[cellname list exists $name] eq 0} { cellname create $name }
    load $name
    frame_at 0
}

# place a cell with its origin at x y; orient h mirrors x, v mirrors y
proc place {cell x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
    select clear
}

# x of a block's pin, the block placed at x0 and mirrored when mx is -1
proc pin_x {x0 mx x} { return [expr {$x0 + $mx * $x}] }

# port label on a metal rectangle, in the cell being drawn
proc port_label {name layer x1 y1 x2 y2} {
    frame_at 0
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# a met2 track, 0.3 um wide, centred at x
proc vertical_track {x y1 y2} {
    rect m2 [expr {$x - 150}] $y1 [expr {$x + 150}] $y2
}

# Column tracks on met2 (centres): bitlines at -3260 and 3260, data lines at
# -2690 and 2690 below the mux, ground at -2150 and 2150, periphery supply at
# -1075 and 1075, array supply at 0, and a grounded shield on each pitch edge.
set track(bl) 3260
set track(dl) 2690
set track(vss) 2150
set track(vdd) 1075

# ------------------------------------------------------------------
# Bitcell pair

# One cell in a frame whose y = 0 is the edge that the cell shares with its
# mirror image (bitline and ground contacts) and y = cell_height the edge that
# it shares with the next pair (array supply and taps). Pull-down and access
# strips stand outside the array well, the loads inside it, and the wordline
# reaches both access gates through met1 out to the pitch edges.
proc bitcell {} {
    global cell_height half_pitch
    set top $cell_height
    set edge $half_pitch

    both_sides {
        # access strip and bitline contact
        rect ndiff -3470 -145 -3050 935
        cut ndc -3260 0
        rect li -3425 -100 -3095 100
        cut mcon -3260 0
        rect m1 -3420 -130 -3100 130
        via -3260 0

        # access gate and its wordline contact
        rect poly -3580 140 -2920 290
        rect poly -3910 140 -3580 520
        cut pc -3745 385
        rect li -3910 300 -3580 470
        cut mcon -3745 385

        # pull-down strip, joined to the access drain at the top
        rect ndiff -2780 -145 -1520 935
        rect ndiff -3050 725 -2780 935
        foreach x {-2555 -2150 -1745} { cut ndc $x 0 }
        rect li -2720 -85 -1580 85
        cut mcon -2150 0
        rect m1 -2310 -130 -1990 130
        via -2150 0
        cut ndc -1745 790

        # load strip in the array well
        rect pdiff -1000 215 -580 [expr {$top + 145}]
        cut pdc -790 360
        cut pdc -790 $top

        # inverter gate, ending in the cross-couple contact near the axis
        rect poly -2910 500 -125 650
        rect poly -395 410 -125 740
        cut pc -260 575
        rect li -425 490 -95 660

        # substrate tap under the ground track, strapped out to the edge shield
        rect psd -2355 [expr {$top - 145}] -1945 [expr {$top + 145}]
        cut psc -2150 $top
        rect li -2315 [expr {$top - 85}] -1985 [expr {$top + 85}]
        cut mcon -2150 $top
        rect m1 -$edge [expr {$top - 145}] -1990 [expr {$top + 145}]
        via -2150 $top
        via -$edge $top
    }

    # wordline, drawn to both pitch edges so that it runs on into the next column
    rect m1 -$edge 270 $edge 500

    # array well, well tap and array supply
    rect nwell -1180 0 1180 $top
    rect nsd -290 [expr {$top - 145}] 290 [expr {$top + 145}]
    cut nsc 0 $top
    rect li -955 [expr {$top - 85}] 955 [expr {$top + 85}]
    foreach x {-790 0 790} { cut mcon $x $top }
    rect m1 -1020 [expr {$top - 145}] 1020 [expr {$top + 145}]
    via 0 $top

    # Q: drains, then under the gates to the right cross-couple contact
    rect li -1910 705 -705 875
    rect li -875 150 -705 875
    rect li -875 150 345 320
    rect li 175 150 345 490
    rect li 95 490 425 660

    # QB: drains, then over the gates to the left cross-couple contact
    rect li 1580 705 1910 1000
    rect li -345 830 1910 1000
    rect li 705 195 875 1000
    rect li -345 490 -175 1000
}

# Two cells mirrored about their shared bitline and ground contacts at y = 0.
proc cell_pair {} {
    global cell_height
    if {[cellname list exists cell_pair] eq 0} {
        begin_cell cell_pair
        frame_at 0 -1
        bitcell
        frame_at 0 1
        bitcell
    }
    return [dict create height [expr {2 * $cell_height}] wordlines {-385 385}]
}

# ------------------------------------------------------------------
# Precharge and equalizer

# One p-diffusion band across the bitlines: supply, precharge gate, BL,
# equalizer gate, BLB, precharge gate, supply. The three gates join above the
# band. The supply and PREB rails run to both pitch edges. Origin: the band's
# lower edge.
proc precharge_block {} {
    global half_pitch track
    set edge $half_pitch
    if {[cellname list exists precharge_block] eq 0} {
        begin_cell precharge_block
        rect pdiff -1325 0 1325 2000
        foreach x {-650 0 650} { rect poly [expr {$x - 75}] -130 [expr {$x + 75}] 2280 }
        rect poly -725 2130 725 2280
        rect poly -165 2185 165 2455
        cut pc 0 2320
        rect li -165 2235 165 2405
        cut mcon 0 2320

        both_sides {
            # supply contacts under the supply track, with a well tap above them
            foreach yc {200 600 1000 1400 1800} {
                cut pdc -$track(vdd) $yc
                cut pdc -325 $yc
            }
            rect li -1160 35 -990 2580
            rect nsd -1280 2270 -870 2560
            cut nsc -$track(vdd) 2415
            cut mcon -$track(vdd) 1000
            via -$track(vdd) 1000

            # bitline contacts out to the bitline track
            rect li -410 35 -240 1965
            cut mcon -325 200
            rect m1 -3420 70 -180 330
            via -$track(bl) 200
        }
        rect nwell -1505 -180 1505 2740
        rect m1 -$edge 870 $edge 1130
        rect m1 -$edge 2205 $edge 2435
    }
    return [dict create height 2740 bitline_y 200 supply_y 1000 preb_y 2320]
}

# ------------------------------------------------------------------
# Column mux leg

# Transmission gates as horizontal bands: the n-fets above, the p-fets below in
# their own well, each with BL contacts outside and DL contacts inside. The
# n-fet gates reach up to select track SEL<select> and the p-fet gates down to
# SELB<select>, so the four legs of a slice take four different selects. The
# well runs to both pitch edges to merge with the next leg's. Origin: the
# n-fets' lower edge.
set mux_n_width 2000  ;# 2 um n-fets write within the shortest wordline pulse at fs and ss, where 1 um failed

proc select_y {select} {
    global track_pitch mux_n_width
    return [expr {$mux_n_width + 275 + $track_pitch * $select}]
}

proc select_bar_y {select} {
    global track_pitch
    return [expr {-1840 - $track_pitch * $select}]
}

proc mux_leg {select} {
    global half_pitch track select_count mux_n_width
    set edge $half_pitch
    set name mux_leg$select
    set sel [select_y $select]
    set selb [select_bar_y $select]
    if {[cellname list exists $name] eq 0} {
        begin_cell $name
        both_sides {
            # n-fet, BL to DL, gate SEL
            rect ndiff -3405 0 -2545 $mux_n_width
            rect poly -3050 -130 -2900 [expr {$sel + 135}]
            rect poly -3140 [expr {$sel - 135}] -2810 [expr {$sel + 135}]
            cut pc -2975 $sel
            rect li -3140 [expr {$sel - 85}] -2810 [expr {$sel + 85}]
            cut mcon -2975 $sel

            # p-fet, BL to DL, gate SELB
            rect pdiff -3405 -1520 -2545 -520
            rect poly -3050 [expr {$selb - 135}] -2900 -390
            rect poly -3140 [expr {$selb - 135}] -2810 [expr {$selb + 135}]
            cut pc -2975 $selb
            rect li -3140 [expr {$selb - 85}] -2810 [expr {$selb + 85}]
            cut mcon -2975 $selb

            for {set yc 250} {$yc < $mux_n_width} {incr yc 500} {
                cut ndc -$track(bl) $yc
                cut ndc -$track(dl) $yc
            }
            foreach yc {-1270 -770} {
                cut pdc -$track(bl) $yc
                cut pdc -$track(dl) $yc
            }
            rect li -3345 -1435 -3175 [expr {$mux_n_width - 85}]
            rect li -2775 -1435 -2605 [expr {$mux_n_width - 85}]

            # bitline down to the n-fet, data line away from the p-fet
            cut mcon -$track(bl) 750
            rect m1 -3420 620 -3100 880
            via -$track(bl) 750
            cut mcon -$track(dl) -1270
            rect m1 -2850 -1400 -2530 -1140
            via -$track(dl) -1270

            # straps to the supply and ground tracks
            via -$track(vdd) -1020
            via -$track(vss) 500
        }

        # well and its tap on the periphery supply
        rect nwell -$edge -1700 $edge -340
        rect nsd -290 -1165 290 -875
        cut nsc 0 -1020
        rect li -165 -1105 165 -935
        cut mcon 0 -1020
        rect m1 -1235 -1150 1235 -890

        # substrate tap on the ground strap
        rect psd -205 355 205 645
        cut psc 0 500
        rect li -165 415 165 585
        cut mcon 0 500
        rect m1 -2310 370 2310 630
    }
    return [dict create bitline_y 750 data_y -1270 supply_y -1020 ground_y 500 \
        select $sel select_bar $selb top [expr {[select_y [expr {$select_count - 1}]] + 135}]]
}

# ------------------------------------------------------------------
# Column

# heights in a column, from the mux leg's origin
proc column_layout {} {
    global cell_height rows select_count

    # array base: the lowest taps clear of the last select track
    set array_base [expr {[select_y [expr {$select_count - 1}]] + 525}]
    set array_top [expr {$array_base + $rows * $cell_height}]
    set wordlines {}
    for {set row 0} {$row < $rows} {incr row} {
        set pair_y [expr {$array_base + (2 * ($row / 2) + 1) * $cell_height}]
        lappend wordlines [expr {$pair_y + ($row % 2 ? 385 : -385)}]
    }
    return [dict create array_base $array_base array_top $array_top \
        precharge_base [expr {$array_top + 1775}] rail_y [expr {$array_top + 850}] \
        wordlines $wordlines]
}

# Sixteen cells in eight mirrored pairs, the precharge above them and the mux
# leg of select <select> below, with the column's met2 tracks, the edge
# shields and the array supply rail. Origin: the mux leg's origin.
proc column {select} {
    global cell_height rows half_pitch track
    set edge $half_pitch
    set name column$select
    set layout [column_layout]
    set leg [mux_leg $select]
    set precharge [precharge_block]
    set array_base [dict get $layout array_base]
    set array_top [dict get $layout array_top]
    set precharge_base [dict get $layout precharge_base]
    set rail_y [dict get $layout rail_y]
    if {[cellname list exists $name] eq 0} {
        cell_pair
        begin_cell $name
        place mux_leg$select 0 0
        for {set pair 0} {$pair < $rows / 2} {incr pair} {
            place cell_pair 0 [expr {$array_base + (2 * $pair + 1) * $cell_height}]
        }
        place precharge_block 0 $precharge_base

        # well ends beyond the last taps
        rect nwell -1180 [expr {$array_base - 325}] 1180 $array_base
        rect nwell -1180 $array_top 1180 [expr {$array_top + 325}]

        # array supply track and its rail above the array
        vertical_track 0 [expr {$array_base - 160}] [expr {$rail_y + 150}]
        rect m1 -$edge [expr {$rail_y - 150}] $edge [expr {$rail_y + 150}]
        via 0 $rail_y

        # met2 tracks
        set bitline_top [expr {$precharge_base + [dict get $precharge bitline_y] + 130}]
        set supply_top [expr {$precharge_base + [dict get $precharge supply_y] + 130}]
        both_sides {
            vertical_track -$track(bl) [expr {[dict get $leg bitline_y] - 130}] $bitline_top
            vertical_track -$track(vss) [expr {[dict get $leg ground_y] - 130}] [expr {$array_top + 160}]
            vertical_track -$track(vdd) [expr {[dict get $leg supply_y] - 130}] $supply_top
            rect m2 [expr {-$edge - 100}] [expr {[dict get $leg bitline_y] - 130}] \
                [expr {-$edge + 100}] $bitline_top
        }
    }
    return [dict merge $layout [dict create leg $leg precharge $precharge \
        top [expr {$precharge_base + [dict get $precharge height]}]]]
}

# ------------------------------------------------------------------
# Periphery under the columns

# Heights below the mux legs, from the mux origin: a ground track under the
# last select track, then DL, a ground track, DLB and a last ground track, all
# at one spacing, then the data-line precharge (drawn upside down), the write
# driver and the sense amplifier. Each data line runs between two grounds, so
# that both see the same neighbours. DL once ran next to SELB3 and took 1.8 fF
# from it, which cost a read from column 3 up to 125 mV of split. The 0.57 um
# spacing keeps each line's coupling to its neighbours near 1 fF over a slice,
# where the minimum spacing gave 3.3 fF a side.
set bus_pitch 800

proc periphery_layout {} {
    global bus_pitch select_count
    set shield [expr {[select_bar_y [expr {$select_count - 1}]] - $bus_pitch}]
    set dl [expr {$shield - $bus_pitch}]
    set ground [expr {$dl - 3 * $bus_pitch}]
    set driver [expr {$ground - 3260}]

    # sense amplifier under the write driver, their poly pads 0.23 um apart
    set driver_bottom [expr {$driver + [dict get [write_driver] bottom]}]
    set sense [expr {$driver_bottom - 230 - [dict get [sense_amplifier] top]}]
    return [dict create data_line $dl data_line_bar [expr {$dl - 2 * $bus_pitch}] \
        grounds [list $shield [expr {$dl - $bus_pitch}] $ground] \
        line_precharge [expr {$ground - 260}] driver $driver sense $sense]
}

# Run DL and DLB side by side on met1 over the same span, from the leftmost to
# the rightmost tap, and drop every tap on met2 past both lines, so that both
# carry the same wire. Taps are x positions at height tap_y.
proc data_lines {dl_taps dlb_taps tap_y dl_y dlb_y} {
    frame_at 0
    set xs [concat $dl_taps $dlb_taps]
    set left [expr {[tcl::mathfunc::min {*}$xs] - 160}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 160}]
    set low [expr {min($tap_y, $dl_y, $dlb_y) - 160}]
    set high [expr {max($tap_y, $dl_y, $dlb_y) + 160}]
    foreach line_y [list $dl_y $dlb_y] {
        rect m1 $left [expr {$line_y - 115}] $right [expr {$line_y + 115}]
    }
    foreach x $xs { rect m2 [expr {$x - 150}] $low [expr {$x + 150}] $high }
    foreach x $dl_taps { via $x $dl_y }
    foreach x $dlb_taps { via $x $dlb_y }
}

# ------------------------------------------------------------------
# Write driver

# Both pull-down stacks in one band: DL, WDEN, DN, ground, D, WDEN, DLB. The
# WDEN gates join below the band. The D inverter sits above the band in a well
# of its own with its tap. D and WDEN rails run to both pitch edges. Origin:
# the band's upper edge.
proc write_driver {} {
    global half_pitch track
    set edge $half_pitch
    set width 6000  ;# 6 um stacks write at fs within the shortest wordline pulse
    set enable_y [expr {-$width - 490}]
    if {[cellname list exists write_driver] eq 0} {
        begin_cell write_driver
        rect ndiff -975 -$width 975 0
        foreach x {-615 615} { rect poly [expr {$x - 75}] $enable_y [expr {$x + 75}] 130 }
        rect poly -690 $enable_y 690 [expr {$enable_y + 150}]
        rect poly -165 [expr {$enable_y - 135}] 165 [expr {$enable_y + 135}]
        cut pc 0 $enable_y
        rect li -165 [expr {$enable_y - 85}] 165 [expr {$enable_y + 85}]
        cut mcon 0 $enable_y

        # data gates, contacted above the band at two heights
        rect poly 140 [expr {-$width - 130}] 290 670
        rect poly 80 340 350 670
        cut pc 215 505
        rect li 50 420 380 590
        cut mcon 215 505
        rect m1 100 360 330 1195
        rect poly -290 [expr {-$width - 130}] -140 1210
        rect poly -350 880 -80 1210
        cut pc -215 1045
        rect li -380 960 -50 1130

        for {set yc [expr {200 - $width}]} {$yc <= -200} {incr yc 400} {
            cut ndc -830 $yc
            cut ndc 0 $yc
            cut ndc 830 $yc
        }

        # Strap the ground strip in met1 along the band, since 6 um of 0.17 um li
        # is 0.45 kohm end to end.
        rect li -85 [expr {35 - $width}] 85 -35
        for {set yc [expr {400 - $width}]} {$yc <= -800} {incr yc 800} { cut mcon 0 $yc }
        rect m1 -115 [expr {255 - $width}] 115 -655

        both_sides {
            # data line contacts, strapped in met1 below the ground strap, and their via to the track
            rect li -915 [expr {35 - $width}] -745 -35
            for {set yc [expr {400 - $width}]} {$yc <= -3200} {incr yc 400} { cut mcon -830 $yc }
            rect m1 -945 [expr {255 - $width}] -715 -3055
            rect m1 -2850 -3730 -685 -3470
            via -$track(dl) -3600

            # substrate tap under the ground track
            rect psd -2355 -2290 -1945 -1710
            cut psc -$track(vss) -2000
            rect li -2235 -2165 -2065 -1835
            cut mcon -$track(vss) -2000
            via -$track(vss) -2000
        }
        rect m1 -2310 -2130 2310 -1870

        # D inverter: n-fet on the ground strap, p-fet in its own well
        rect ndiff 1355 1355 2085 1775
        rect pdiff 1355 2295 2085 3135
        rect poly 1645 1225 1795 3265
        rect poly 1585 915 1855 1245
        cut pc 1720 1080
        rect li 1555 995 1885 1165
        cut mcon 1720 1080
        cut ndc 1500 1565
        cut ndc 1940 1565
        cut pdc 1500 2500
        cut pdc 1500 2930
        cut pdc 1940 2500
        cut pdc 1940 2930

        # DN: drains, then down and across to the DN gate contact
        rect li 1415 1400 1585 3095
        rect li 1100 1400 1585 1650
        rect li 1100 960 1270 1650
        rect li -380 960 1270 1130

        # inverter sources
        rect li 1775 1480 2105 1650
        cut mcon 1940 1565
        rect m1 1795 1435 2310 1695
        via $track(vss) 1565
        rect li 1855 2335 2025 3095
        cut mcon 1940 2795
        rect m1 -1235 2665 2775 2925
        via -$track(vdd) 2795
        via $track(vdd) 2795

        # inverter well and its tap on the supply strap
        rect nwell 1175 2115 3015 3315
        rect nsd 2425 2605 2835 2985
        cut nsc 2630 2795
        rect li 2465 2710 2795 2880
        cut mcon 2630 2795

        # rails
        rect m1 -$edge 965 $edge 1195
        rect m1 -$edge [expr {$enable_y - 115}] $edge [expr {$enable_y + 115}]
    }
    return [dict create data_y -3600 data_in_y 1080 enable_y $enable_y \
        top 3315 bottom [expr {$enable_y - 135}] supply_y 2795 ground_y -2000]
}

# ------------------------------------------------------------------
# Sense amplifier

# From the bottom up: the output row (buffers, NAND set-reset latch, DOUT
# driver), the StrongARM p-fets with the latch p-fets, the n-fet band with the
# latch n-fets and the input pair, and the tail. The StrongARM is mirrored about
# the column axis, DL on the left and DLB on the right. SAE runs on the axis on
# met2, with its contacts on the axis too, so that it couples equally into both
# latch sides. The cell carries its own supply and ground tracks. Origin: the
# output row's lower edge.
proc sense_amplifier {} {
    global track
    set p2 4705
    set p1 [expr {$p2 + 3200}]
    set p0 [expr {$p1 + 3550}]
    if {[cellname list exists sense_amplifier] eq 0} {
        begin_cell sense_amplifier
        output_row 0
        strongarm_p $p2
        strongarm_n $p1 $p2
        tail $p0 $p2

        # SAE track on the axis, from the reset gates to the tail gate
        frame_at 0
        vertical_track 0 [expr {$p2 - 575}] [expr {$p0 + 1240}]

        # supply and ground tracks
        both_sides {
            vertical_track -$track(vss) -95 [expr {$p0 + 735}]
            vertical_track -$track(vdd) 3295 [expr {$p2 + 410}]
        }
    }
    return [dict create data_y [expr {$p1 + 3275}] enable_y [expr {$p0 + 1080}] \
        output_x 3685 output_y 1200 top [expr {$p0 + 1245}] bottom -495 \
        supply_y 3455 ground_y 65]
}

# Output row: n-fets on the ground rail, p-fets under the supply rail, gates
# between. Inward from each side: the two buffers, then the NAND half, and the
# DOUT driver at the right end.
proc output_row {y} {
    global half_pitch track
    set edge $half_pitch
    frame_at $y
    set top 3520

    both_sides {
        # first and second buffer, sharing the ground and supply regions
        rect ndiff -2840 0 -2315 420
        rect ndiff -2315 0 -1575 650
        rect pdiff -2840 [expr {$top - 840}] -2315 $top
        rect pdiff -2315 [expr {$top - 1000}] -1575 $top
        rect poly -2555 -130 -2405 4005
        rect poly -2615 3675 -2345 4005
        cut pc -2480 3840
        rect li -2565 3675 -2395 4005
        rect poly -2010 -130 -1860 3650
        rect poly -2195 1235 -1925 1565
        cut pc -2060 1400
        rect li -2145 1235 -1975 1565
        cut ndc -2695 210
        cut ndc -2150 145
        cut ndc -1720 210
        cut pdc -2695 3100
        cut pdc -2150 3375
        cut pdc -1720 3020

        # NAND half: ground, OLD gate, series node, cross gate, output
        rect ndiff -1305 0 -135 1000
        rect pdiff -1305 [expr {$top - 840}] -135 $top
        rect poly -1020 -130 -870 3650
        rect poly -1080 1235 -810 1565
        cut pc -945 1400
        rect li -1030 1235 -860 1565
        cut ndc -1160 145
        cut ndc -280 200
        cut ndc -280 600
        cut pdc -1160 3375
        cut pdc -720 3100
        cut pdc -280 3375

        # rails
        foreach x {-2150 -1160} {
            rect li [expr {$x - 165}] 60 [expr {$x + 165}] 230
            cut mcon $x 145
        }
        foreach x {-2150 -1160 -280} {
            rect li [expr {$x - 165}] 3290 [expr {$x + 165}] 3460
            cut mcon $x 3375
        }

        # OLB to the second buffer, OLD to the NAND
        rect li -2780 45 -2610 3265
        rect li -2780 1315 -1975 1485
        rect li -1805 45 -1635 3185
        rect li -1805 1315 -860 1485
    }

    # NAND cross gates: QR is contacted under the row, QL over it
    rect poly -570 -495 -420 3650
    rect poly -630 -495 -360 -165
    cut pc -495 -330
    rect poly 420 -130 570 4005
    rect poly 360 3675 630 4005
    cut pc 495 3840
    rect li 410 3675 580 4005

    # QL: output contacts, up beside the NAND to the right cross gate
    rect li -365 35 -195 2085
    rect li -805 1915 -195 2085
    rect li -805 1915 -635 3925
    rect li -805 3755 580 3925

    # QR: output contacts, down under the row to the left cross gate and the driver
    rect li 195 -415 365 2085
    rect li 195 1915 805 2085
    rect li 635 1915 805 3265
    rect li -660 -415 3635 -245

    # DOUT driver
    rect ndiff 3110 0 3830 1000
    rect pdiff 3110 1520 3830 $top
    rect poly 3395 -495 3545 3650
    rect poly 3335 -495 3605 -165
    cut pc 3470 -330
    foreach yc {145 545} {
        cut ndc 3255 $yc
        cut ndc 3685 $yc
    }
    foreach yc {1775 2175 2575 2975 3375} {
        cut pdc 3255 $yc
        cut pdc 3685 $yc
    }
    rect li 3170 -20 3340 710
    cut mcon 3255 145
    rect li 3170 1610 3340 3540
    cut mcon 3255 3375
    rect li 3600 -20 3770 3540
    cut mcon 3685 1260
    rect m1 3570 900 3800 1500

    # OL and OR into the first buffers
    both_sides {
        rect li -2565 3755 -1255 3925
        rect li -1425 3755 -1255 4790
    }

    # well and substrate taps at the left end
    rect nsd -3520 3230 -3110 $top
    cut nsc -3315 3375
    rect li -3480 3290 -3150 3460
    cut mcon -3315 3375
    rect psd -3520 0 -3110 290
    cut psc -3315 145
    rect li -3480 60 -3150 230
    cut mcon -3315 145
    rect nwell -3700 1340 4010 6885

    # rails
    rect m1 -$edge -130 $edge 260
    rect m1 -$edge 3260 $edge 3650
    both_sides {
        via -$track(vss) 65
        via -$track(vdd) 3455
    }
}

# StrongARM p-fets: reset (SAE), latch (gate from the other side), supply,
# reset of the internal node. The latch gates run on up through the n-fet band.
proc strongarm_p {y} {
    global track
    frame_at $y
    both_sides {
        rect pdiff -1960 0 -135 500
        rect pdiff -1465 0 -635 2000
        rect poly -1690 -490 -1540 630
        rect poly -560 -490 -410 630
        cut pdc -1830 250
        cut pdc -270 250
        foreach yc {250 650 1050 1450 1850} {
            cut pdc -1340 $yc
            cut pdc -760 $yc
        }
        rect li -1915 85 -1745 415
        rect li -845 85 -675 1935
        rect li -925 1765 -595 1935
        rect li -355 85 -185 415

        # supply to the periphery supply track
        foreach x {-1830 -760} { cut mcon $x 250 }
        rect m1 -1975 105 -625 395
        via -$track(vdd) 250

        # internal node contact for the link to the n-fet band
        cut mcon -270 250
        rect m1 -385 105 -155 1230
    }

    # SAE gates join under the band, contacted on the axis
    rect poly -1690 -490 1690 -340
    rect poly -165 -550 165 -280
    cut pc 0 -415
    rect li -165 -500 165 -330
    cut mcon 0 -415
    via 0 -415
}

# StrongARM n-fets: the input pair (3 um) with the latch n-fets (2 um) on its
# outer ends, in one band. The cross-couple runs in the gap between this band
# and the p-fets.
proc strongarm_n {y p2} {
    global track
    set gap [expr {$p2 + 2000}]
    frame_at $y
    both_sides {
        rect ndiff -1485 500 -690 2500
        rect ndiff -705 0 0 3000

        # latch gate down into the p-fets, input gate up to its contact
        rect poly -1200 [expr {$p2 - 130 - $y}] -900 2630
        rect poly -440 -130 -140 3440
        rect poly -490 3110 -220 3440
        cut pc -355 3275
        rect li -440 3110 -270 3440
        cut mcon -355 3275

        foreach yc {750 1150 1550 1950 2350} { cut ndc -1340 $yc }
        foreach yc {250 650 1050 1450 1850 2250 2650} { cut ndc -580 $yc }
        rect li -1425 [expr {$p2 + 85 - $y}] -1255 2515
        rect li -665 85 -495 2835

        # internal node link down to its reset p-fet
        cut mcon -580 250
        rect m1 -695 [expr {$gap + 500 - $y}] -465 395
        rect m1 -695 [expr {$gap + 500 - $y}] -155 [expr {$gap + 730 - $y}]
        rect m1 -385 [expr {$p2 + 1230 - $y}] -155 [expr {$gap + 730 - $y}]

        # data line into the input gate
        rect m1 -2850 3160 -210 3390
        via -$track(dl) 3275
    }
    foreach yc {250 650 1050 1450 1850 2250 2650} { cut ndc 0 $yc }
    rect li -85 85 85 3630

    # Cross-couple: OR to the left latch gate, OL to the right one. Both gates
    # are contacted at the same height and each wire runs low on its gate's
    # side and high on its drain's side, so that OL and OR meet the same
    # neighbours. Two wires stacked the whole way across gave the lower one
    # 0.05 fF more to ground and the upper one more to XL and XR, an offset of
    # -8.8 mV.
    set low [expr {$gap + 320 - $y}]
    set high [expr {$gap + 1000 - $y}]
    set middle [expr {($low + $high) / 2}]
    both_sides {
        rect poly -1200 [expr {$low - 135}] -850 [expr {$low + 135}]
        cut pc -985 $low
        rect li -1070 [expr {$low - 165}] -900 [expr {$low + 165}]
    }

    # OR across the axis in li
    rect li -1070 [expr {$low - 85}] 85 [expr {$low + 85}]
    rect li -85 [expr {$low - 85}] 85 [expr {$high + 85}]
    rect li -85 [expr {$high - 85}] 1425 [expr {$high + 85}]

    # OL under it on a poly jumper
    rect li 335 [expr {$low - 85}] 1070 [expr {$low + 85}]
    rect li 335 [expr {$low - 85}] 505 [expr {$middle + 85}]
    rect li -505 [expr {$middle - 85}] -335 [expr {$high + 85}]
    rect li -1425 [expr {$high - 85}] -335 [expr {$high + 85}]
    foreach x {-420 420} {
        rect poly [expr {$x - 175}] [expr {$middle - 135}] [expr {$x + 175}] [expr {$middle + 135}]
        cut pc $x $middle
        rect li [expr {$x - 165}] [expr {$middle - 85}] [expr {$x + 165}] [expr {$middle + 85}]
    }
    rect poly -420 [expr {$middle - 75}] 420 [expr {$middle + 75}]

    # Give OR a poly stub off its latch gate to match the jumper's capacitance,
    # which would otherwise load OL alone (+8 mV of offset without it).
    rect poly -2000 [expr {$middle - 75}] -1200 [expr {$middle + 75}]
}

# Tail: one 3 um n-fet across the axis, TAIL contacts below the gate and
# ground contacts above it. The gate closes into a loop above the ground row
# so that its SAE contact sits on the axis.
proc tail {y p2} {
    global track
    frame_at $y
    rect ndiff -1500 0 1500 720
    rect poly -1735 285 1735 435
    both_sides { rect poly -1735 285 -1585 1165 }
    rect poly -1735 995 1735 1165
    rect poly -165 915 165 1245
    cut pc 0 1080
    rect li -165 995 165 1165
    cut mcon 0 1080
    via 0 1080
    foreach x {-1200 -800 -400 0 400 800 1200} {
        cut ndc $x 145
        cut ndc $x 575
    }
    rect li -1365 60 1365 230
    rect li -1365 490 1365 660
    foreach x {-800 800} { cut mcon $x 575 }
    rect m1 -2310 445 2310 705
    both_sides { via -$track(vss) 575 }
}

# ------------------------------------------------------------------
# Array switch and clamp

# MSW: eight 5 um fingers of pfet_01v8_hvt between VDDA (sources, up to the
# top bar) and VDDAR (drains, down to the bottom bar), gates joined under the
# band to RETON. MCL: the diode clamp beside it, gate and drain on VDDAR. One
# well on VDDA with a tap row under the top bar. Origin: the first source.
proc array_switch {} {
    if {[cellname list exists array_switch] eq 0} {
        begin_cell array_switch

        # switch, 8 x 5 um of hvt: about 0.1 kohm on, little leakage off
        rect pdiff -265 0 5065 5000
        for {set finger 0} {$finger < 8} {incr finger} {
            set x [expr {600 * $finger + 300}]
            rect poly [expr {$x - 75}] -500 [expr {$x + 75}] 5130
            rect pfethvt [expr {$x - 75}] 0 [expr {$x + 75}] 5000
        }
        rect poly -765 -500 4575 -330
        rect poly -765 -550 -435 -280
        cut pc -600 -415
        rect li -765 -500 -435 -330
        cut mcon -600 -415
        rect m1 -760 -545 -440 -285

        # source and drain strips
        for {set column 0} {$column <= 8} {incr column} {
            set x [expr {600 * $column}]
            for {set yc 330} {$yc <= 4730} {incr yc 400} {
                cut pdc $x $yc
                cut mcon $x $yc
            }
            rect li [expr {$x - 85}] 165 [expr {$x + 85}] 4895
            if {$column % 2 == 0} {
                rect m1 [expr {$x - 115}] 185 [expr {$x + 115}] 5800
            } else {
                rect m1 [expr {$x - 115}] -1200 [expr {$x + 115}] 4875
            }
        }

        # clamp, 1/0.5: its drop against the array's leakage sets V_RET
        rect pdiff 5430 4000 6610 5000
        rect poly 5770 3450 6270 5130
        cut pc 6020 3585
        rect li 5855 3500 6525 3670
        foreach yc {4250 4650} {
            cut pdc 5600 $yc
            cut pdc 6440 $yc
            cut mcon 5600 $yc
            cut mcon 6440 $yc
        }
        rect li 5515 4085 5685 4815
        rect li 6355 3500 6525 4815
        rect m1 5485 4105 5715 5800
        rect m1 6325 -1200 6555 4795

        # bars: VDDA on top over the well tap row, VDDAR at the bottom
        rect m1 -265 5400 6610 5800
        rect m1 485 -1200 6555 -800
        rect nsd -265 5395 6610 5805
        rect li -265 5515 6610 5685
        for {set x -100} {$x <= 6300} {incr x 400} {
            cut nsc $x 5600
            cut mcon $x 5600
        }
        rect nwell -600 -700 6950 6100
    }
    return [dict create supply_y 5600 switched_y -1000 gate_x -600 gate_y -415 \
        left -765 right 6950 bottom -1200 top 6100]
}
