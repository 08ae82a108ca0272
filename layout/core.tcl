# homram critical column

# Coordinates are in nm. Each block is drawn in its own frame: x runs from the
# column axis, y from the block's origin, and the frame can be mirrored.
set frame(x) 0
set frame(y) 0
set frame(mx) 1
set frame(my) 1

# cell pitch and column rows
set cell_height 1350
set rows 16

proc um {value} {
    return [format "%.3fum" [expr {$value / 1000.0}]]
}

# paint one rectangle in the current frame
proc rect {layer x1 y1 x2 y2} {
    global frame
    set ax [expr {$frame(x) + $frame(mx) * $x1}]
    set bx [expr {$frame(x) + $frame(mx) * $x2}]
    set ay [expr {$frame(y) + $frame(my) * $y1}]
    set by [expr {$frame(y) + $frame(my) * $y2}]
    box values [um [expr {min($ax, $bx)}]] [um [expr {min($ay, $by)}]] \
        [um [expr {max($ax, $bx)}]] [um [expr {max($ay, $by)}]]
    paint $layer
}

# paint a rectangle and its mirror image about the column axis
proc pair_rect {layer x1 y1 x2 y2} {
    global frame
    rect $layer $x1 $y1 $x2 $y2
    set frame(mx) [expr {-$frame(mx)}]
    rect $layer $x1 $y1 $x2 $y2
    set frame(mx) [expr {-$frame(mx)}]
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

# run a drawing step in a frame, and once more mirrored about the column axis
proc both_sides {body} {
    global frame
    set frame(mx) 1
    uplevel 1 $body
    set frame(mx) -1
    uplevel 1 $body
    set frame(mx) 1
}

proc frame_at {y {my 1}} {
    global frame
    set frame(x) 0
    set frame(y) $y
    set frame(mx) 1
    set frame(my) $my
}

# port label on a metal rectangle, in the top frame
proc port_label {name layer x1 y1 x2 y2} {
    frame_at 0
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Column tracks on met2 (centres): bitlines and data lines at -3260 and 3260,
# ground at -2150 and 2150, periphery supply at -1075 and 1075, array supply at
# 0. The data lines move to -2690 and 2690 below the mux.

# ------------------------------------------------------------------
# Bitcell

# One cell in a frame whose y = 0 is the edge that the cell shares with its
# mirror image (bitline and ground contacts) and y = cell_height the edge that
# it shares with the next pair (array supply and taps). Pull-down and access
# strips stand outside the array well, the loads inside it, and the wordline
# reaches both access gates through met1.
proc bitcell {} {
    global cell_height
    set top $cell_height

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

        # substrate tap under the ground track
        rect psd -2355 [expr {$top - 145}] -1945 [expr {$top + 145}]
        cut psc -2150 $top
        rect li -2315 [expr {$top - 85}] -1985 [expr {$top + 85}]
        cut mcon -2150 $top
        rect m1 -2310 [expr {$top - 145}] -1990 [expr {$top + 145}]
        via -2150 $top
    }

    # wordline
    rect m1 -3910 270 3910 500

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

# Two cells mirrored about their shared bitline and ground contacts at y.
proc cell_pair {y lower upper} {
    frame_at $y -1
    bitcell
    frame_at $y 1
    bitcell
    set wordline_lower [expr {$y - 385}]
    set wordline_upper [expr {$y + 385}]
    port_label WL$lower m1 -3910 [expr {$y - 500}] -3600 [expr {$y - 270}]
    port_label WL$upper m1 -3910 [expr {$y + 270}] -3600 [expr {$y + 500}]
}

# Sixteen cells from y (the array's lower edge) up.
proc array {y} {
    global cell_height rows
    for {set pair 0} {$pair < $rows / 2} {incr pair} {
        set edge [expr {$y + (2 * $pair + 1) * $cell_height}]
        cell_pair $edge [expr {2 * $pair}] [expr {2 * $pair + 1}]
    }

    # well ends beyond the last taps
    set top [expr {$y + $rows * $cell_height}]
    frame_at 0
    rect nwell -1180 [expr {$y - 325}] 1180 $y
    rect nwell -1180 $top 1180 [expr {$top + 325}]
    rect m2 -150 [expr {$y - 160}] 150 [expr {$top + 160}]
}

# ------------------------------------------------------------------
# Precharge and equalizer

# One p-diffusion band across the bitlines: supply, precharge gate, BL,
# equalizer gate, BLB, precharge gate, supply. The three gates join above the
# band. Origin: the band's lower edge.
proc precharge {y} {
    frame_at $y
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
            cut pdc -1075 $yc
            cut pdc -325 $yc
        }
        rect li -1160 35 -990 2580
        rect nsd -1280 2270 -870 2560
        cut nsc -1075 2415
        cut mcon -1075 1000
        rect m1 -1235 870 -915 1130
        via -1075 1000

        # bitline contacts out to the bitline track
        rect li -410 35 -240 1965
        cut mcon -325 200
        rect m1 -3420 70 -180 330
        via -3260 200
    }
    rect nwell -1505 -180 1505 2740
    port_label PREB m1 -4020 [expr {$y + 2205}] 4020 [expr {$y + 2435}]
}

# ------------------------------------------------------------------
# Column mux leg

# Transmission gates as horizontal bands: the n-fets above, the p-fets below in
# their own well, each with BL contacts outside and DL contacts inside. SEL is
# contacted above the n-fets and SELB below the p-fets. Origin: the n-fets'
# lower edge.
proc mux {y} {
    frame_at $y
    both_sides {
        # n-fet, BL to DL, gate SEL
        rect ndiff -3405 0 -2545 1000
        rect poly -3050 -130 -2900 1410
        rect poly -3140 1140 -2810 1410
        cut pc -2975 1275
        rect li -3140 1190 -2810 1360
        cut mcon -2975 1275

        # p-fet, BL to DL, gate SELB
        rect pdiff -3405 -1520 -2545 -520
        rect poly -3050 -1975 -2900 -390
        rect poly -3140 -1975 -2810 -1705
        cut pc -2975 -1840
        rect li -3140 -1925 -2810 -1755
        cut mcon -2975 -1840

        foreach yc {250 750} {
            cut ndc -3260 $yc
            cut ndc -2690 $yc
        }
        foreach yc {-1270 -770} {
            cut pdc -3260 $yc
            cut pdc -2690 $yc
        }
        rect li -3345 -1435 -3175 915
        rect li -2775 -1435 -2605 915

        # bitline down to the n-fet, data line away from the p-fet
        cut mcon -3260 750
        rect m1 -3420 620 -3100 880
        via -3260 750
        cut mcon -2690 -1270
        rect m1 -2850 -1400 -2530 -1140
        via -2690 -1270
    }

    # well and its tap, on the periphery supply
    rect nwell -3585 -1700 3585 -340
    rect nsd -290 -1165 290 -875
    cut nsc 0 -1020
    rect li -165 -1105 165 -935
    cut mcon 0 -1020

    port_label SEL m1 -4020 [expr {$y + 1160}] 4020 [expr {$y + 1390}]
    port_label SELB m1 -4020 [expr {$y - 1955}] 4020 [expr {$y - 1725}]
}

# ------------------------------------------------------------------
# Write driver

# Both pull-down stacks in one band: DL, WDEN, DN, ground, D, WDEN, DLB. The
# WDEN gates join below the band. The D inverter sits above the band, its
# p-fet in the mux well. Origin: the band's upper edge.
proc wdriver {y} {
    frame_at $y
    rect ndiff -975 -4000 975 0
    foreach x {-615 615} { rect poly [expr {$x - 75}] -4490 [expr {$x + 75}] 130 }
    rect poly -690 -4490 690 -4340
    rect poly -165 -4625 165 -4355
    cut pc 0 -4490
    rect li -165 -4575 165 -4405
    cut mcon 0 -4490

    # data gates, contacted above the band at two heights
    rect poly 140 -4130 290 670
    rect poly 80 340 350 670
    cut pc 215 505
    rect li 50 420 380 590
    cut mcon 215 505
    rect m1 100 360 330 1195
    rect poly -290 -4130 -140 1210
    rect poly -350 880 -80 1210
    cut pc -215 1045
    rect li -380 960 -50 1130

    for {set yc -3800} {$yc <= -200} {incr yc 400} {
        cut ndc -830 $yc
        cut ndc 0 $yc
        cut ndc 830 $yc
    }
    rect li -85 -3965 85 -35
    cut mcon 0 -2000

    both_sides {
        # data line contacts and their via to the data line track
        rect li -915 -3965 -745 -35
        cut mcon -830 -3600
        rect m1 -2850 -3730 -685 -3470
        via -2690 -3600

        # substrate tap under the ground track
        rect psd -2355 -2290 -1945 -1710
        cut psc -2150 -2000
        rect li -2235 -2165 -2065 -1835
        cut mcon -2150 -2000
        via -2150 -2000
    }
    rect m1 -2310 -2130 2310 -1870

    # D inverter: n-fet below the SELB line, p-fet in the mux well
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
    via 2150 1565
    rect li 1855 2335 2025 3095
    cut mcon 1940 2795
    rect m1 -1235 2665 2085 2925
    via -1075 2795
    via 1075 2795

    port_label D m1 -4020 [expr {$y + 965}] 4020 [expr {$y + 1195}]
    port_label WDEN m1 -4020 [expr {$y - 4605}] 4020 [expr {$y - 4375}]
}

# ------------------------------------------------------------------
# Sense amplifier

# From the bottom up: the output row (buffers, NAND set-reset latch, DOUT
# driver), the StrongARM p-fets with the latch p-fets, the n-fet band with the
# latch n-fets and the input pair, and the tail. The StrongARM is mirrored about
# the column axis, DL on the left and DLB on the right. Origin: the output
# row's lower edge.
proc senseamp {y} {
    set p2 [expr {$y + 4705}]
    set p1 [expr {$p2 + 3200}]
    set p0 [expr {$p1 + 3550}]
    output_row $y
    strongarm_p $p2
    strongarm_n $p1 $p2
    tail $p0 $p2
}

# Output row: n-fets on the ground rail, p-fets under the supply rail, gates
# between. Inward from each side: the two buffers, then the NAND half, and the
# DOUT driver at the right end.
proc output_row {y} {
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
    rect m1 -4020 -130 4020 260
    rect m1 -4020 3260 4020 3650
    both_sides {
        via -2150 65
        via -1075 3455
    }
    port_label DOUT m1 3570 [expr {$y + 900}] 3800 [expr {$y + 1500}]
}

# StrongARM p-fets: reset (SAE), latch (gate from the other side), supply,
# reset of the internal node. The latch gates run on up through the n-fet band.
proc strongarm_p {y} {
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
        via -1075 250

        # internal node contact for the link to the n-fet band
        cut mcon -270 250
        rect m1 -385 105 -155 1230
    }

    # SAE gates join under the band
    rect poly -1690 -490 1925 -340
    rect poly 1595 -550 1925 -280
    cut pc 1760 -415
    rect li 1595 -500 1925 -330
    cut mcon 1760 -415
    rect m1 1490 -545 1905 -285
    via 1650 -415
}

# StrongARM n-fets: the input pair (3 um) with the latch n-fets (2 um) on its
# outer ends, in one band. The cross-couple contacts sit in the gap between
# this band and the p-fets, the OR one lower and the OL one higher.
proc strongarm_n {y p2} {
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
        via -2690 3275
    }
    foreach yc {250 650 1050 1450 1850 2250 2650} { cut ndc 0 $yc }
    rect li -85 85 85 3630

    # cross-couple: OR to the left latch gate, OL to the right one
    set low [expr {$gap + 320 - $y}]
    set high [expr {$gap + 925 - $y}]
    rect poly -1200 [expr {$low - 135}] -850 [expr {$low + 135}]
    cut pc -985 $low
    rect li -1070 [expr {$low - 165}] -900 [expr {$low + 165}]
    rect li -1070 [expr {$low - 85}] 1425 [expr {$low + 85}]
    rect poly 850 [expr {$high - 135}] 1200 [expr {$high + 135}]
    cut pc 985 $high
    rect li 900 [expr {$high - 165}] 1070 [expr {$high + 165}]
    rect li -1425 [expr {$high - 85}] 1070 [expr {$high + 85}]
}

# Tail: one 3 um n-fet across the axis, TAIL contacts below the SAE gate and
# ground contacts above it.
proc tail {y p2} {
    frame_at $y
    rect ndiff -1500 0 1500 720
    rect poly -1630 285 1735 435
    rect poly 1585 285 1735 1165
    rect poly 1515 915 1785 1245
    cut pc 1650 1080
    rect li 1485 995 1815 1165
    cut mcon 1650 1080
    via 1650 1080
    foreach x {-1200 -800 -400 0 400 800 1200} {
        cut ndc $x 145
        cut ndc $x 575
    }
    rect li -1365 60 1365 230
    rect li -1365 490 1365 660
    foreach x {-800 800} { cut mcon $x 575 }
    rect m1 -2310 445 2310 705
    both_sides { via -2150 575 }

    # SAE track down to the reset gates
    frame_at 0
    rect m2 1500 [expr {$p2 - 545}] 1800 [expr {$y + 1210}]
    port_label SAE m2 1500 [expr {$y + 900}] 1800 [expr {$y + 1210}]
}

# ------------------------------------------------------------------
# Column

proc core {} {
    global cell_height rows
    set sense 0
    set driver [expr {$sense + 11455 + 6100}]
    set mux_base [expr {$driver + 3815}]
    set array_base [expr {$mux_base + 1700}]
    set array_top [expr {$array_base + $rows * $cell_height}]
    set precharge_base [expr {$array_top + 1775}]

    senseamp $sense
    wdriver $driver
    mux $mux_base
    array $array_base
    precharge $precharge_base

    # met2 tracks
    frame_at 0
    both_sides {
        rect m2 -3410 [expr {$mux_base + 620}] -3110 [expr {$precharge_base + 330}]
        rect m2 -2840 [expr {$driver - 3730}] -2540 [expr {$mux_base - 1140}]
        rect m2 -2840 [expr {$sense + 7905 + 3145}] -2540 [expr {$driver - 3470}]
        rect m2 -2300 -195 -2000 [expr {$array_top + 160}]
        rect m2 -1225 3295 -925 [expr {$precharge_base + 1130}]
    }

    # ports on the tracks
    set middle [expr {$array_base + 8 * $cell_height}]
    port_label BL m2 -3410 $middle -3110 [expr {$middle + 300}]
    port_label BLB m2 3110 $middle 3410 [expr {$middle + 300}]
    port_label DL m2 -2840 [expr {$driver + 500}] -2540 [expr {$driver + 800}]
    port_label DLB m2 2540 [expr {$driver + 500}] 2840 [expr {$driver + 800}]
    port_label VDD m2 -1225 [expr {$driver + 500}] -925 [expr {$driver + 800}]
    port_label VDDA m2 -150 $middle 150 [expr {$middle + 300}]
    port_label VSS m2 -2300 [expr {$driver + 500}] -2000 [expr {$driver + 800}]
}

# ------------------------------------------------------------------
# Leaf cells for the column's loads

# The mux leg and precharge on their own, for the sibling columns that load
# the data lines in the core's testbench. Each gets the tap and supply pad that
# the column otherwise takes from its neighbours.
proc colmux_cell {} {
    mux 0
    frame_at 0
    rect psd -205 355 205 645
    cut psc 0 500
    rect li -165 415 165 585
    cut mcon 0 500
    port_label VSS m1 -200 385 200 615
    port_label VDD m1 -200 -1150 200 -890
    port_label BL m2 -3410 590 -3110 910
    port_label BLB m2 3110 590 3410 910
    port_label DL m2 -2840 -1430 -2540 -1110
    port_label DLB m2 2540 -1430 2840 -1110
}

proc precharge_cell {} {
    precharge 0
    port_label BL m2 -3410 40 -3110 360
    port_label BLB m2 3110 40 3410 360
    port_label VDD m1 -1235 870 1235 1130
}

# ------------------------------------------------------------------
# Build

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cellname rename (UNNAMED) core
load core
core
select top cell
gds write $out_dir/core.gds
puts "wrote $out_dir/core.gds"

# Extract capacitance only: Magic extracts no inductance, and the simulations
# use the "c" parasitics.
cd $out_dir
extract no resistance
extract all
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o core.spice
puts "wrote $out_dir/core.spice"

# write the leaf cells
foreach cell {colmux precharge} {
    load $cell
    ${cell}_cell
    select top cell
    gds write $cell.gds
    puts "wrote $out_dir/$cell.gds"
}
quit -noprompt
