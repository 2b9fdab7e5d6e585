# SFD leaf

# The leaf draws in pixel coordinates, in the top-left corner above the range latch, and its MIM reaches
# down over the latch. The column lines pass between its two device groups on met2. The follower, the
# reset switch and the select inverter sit on the left, the select pair on the right.
namespace eval sfd {
    # Column lines that the leaf joins
    variable col_x 3.72
    variable vrs_x 4.35

    # Lanes that cross the column lines on met1
    variable select_y 19.9
    variable col_y 22.0
    variable follower_y 25.0
    variable select_bar_y 29.095

    # Centre of the select pair and its COL column
    variable x_pair 8.55
    variable x_col 8.33

    # Riser that brings SELS up from the pixel's track above the latch
    variable sels_x 7.3
    variable sels_y 17.01
}

# Connect met1 to met2 with pads that are wider than tall
proc sfd::via1_flat {x y} {
    draw::rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    draw::rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    draw::square via1 $x $y 0.26
}

proc sfd::draw {x y} {
    variable col_x
    variable vrs_x
    variable select_y
    variable col_y
    variable follower_y
    variable select_bar_y
    variable sels_x
    variable sels_y
    variable x_pair
    variable x_col
    draw::origin $x $y

    # Place the integration MIM with its bottom-plate strip on the right
    # Its capm spans 3.4 to 21.4 and 10.69 to 28.69. No unrelated met3 may come within 1.34 um of it,
    # so the node's island sits on the left, 1.4 um clear, where the plate leaves no met3.
    draw::mim c1 13.13 19.69 18 18

    # Place the follower as two fingers with the gates at the bottom
    # The outer columns are its source, which its well tap above joins in li.
    set m1 [draw::mos m1 pfet_01v8 1.9 25.6 4 0.5 topc 0 nf 2]
    set y_gate [dict get $m1 gate_bottom]
    draw::rect m1 [expr {[dict get $m1 left] - 0.23}] [expr {$y_gate - 0.115}] \
        [expr {[dict get $m1 right] + 0.23}] [expr {$y_gate + 0.115}]
    draw::rect nwell 0.785 23.42 3.015 28.36
    draw::tap n 0.965 27.88 2.835 28.17
    foreach x_source {1.11 2.69} {
        draw::rect li [expr {$x_source - 0.085}] 27.55 [expr {$x_source + 0.085}] 28.1
    }

    # Place the reset switch with its gate pad down on the CDS line
    set m2 [draw::mos m2 nfet_01v8 2.9 19.085 0.42 0.5 topc 0]

    # Place the select inverter, its PMOS under the gate lines in the latch's well
    # The PMOS has li contacts only, so the gate lines pass over it on met1. Its source drops in li onto
    # the latch's VDD tap and its drain climbs in li to the NMOS's right column.
    set m4 [draw::mos m4 pfet_01v8 1.0 17.4 0.84 0.15 topc 0 botc 0 viasrc 0 viadrn 0]
    set m3 [draw::mos m3 nfet_01v8 1.0 18.95 0.42 0.15 botc 0]
    draw::rect nwell 0.4 16.8 1.6 18.0
    draw::rect poly 0.925 17.8 1.075 18.8
    draw::rect li 0.695 16.4 0.865 17.0
    draw::rect li 1.135 17.8 1.305 18.8

    # Place the select NMOS under the select PMOS on the same columns
    # The left column is COL, with the PMOS well's tap beside it, and the right column is the follower.
    # A substrate tap right of the NMOS keeps it within latch-up reach, since the latch's well cuts it
    # off from the taps below.
    set m5 [draw::mos m5 nfet_01v8 $x_pair 19.625 1 0.15 topc 0]
    set m6 [draw::mos m6 pfet_01v8 $x_pair 24.775 8 0.15 botc 0]
    set x_follower [dict get $m6 right]
    foreach x_column [list $x_col $x_follower] {
        draw::rect m1 [expr {$x_column - 0.115}] 20.0 [expr {$x_column + 0.115}] 20.9
    }
    draw::rect nwell [expr {$x_pair - 1.105}] 20.595 [expr {$x_pair + 0.545}] 28.955
    draw::tap n [expr {$x_pair - 0.925}] 20.775 [expr {$x_pair - 0.635}] 28.775
    draw::rect li [expr {$x_pair - 0.78}] [expr {$col_y - 0.085}] $x_col [expr {$col_y + 0.085}]
    draw::tap p [expr {$x_pair + 0.635}] 19.125 [expr {$x_pair + 0.925}] 20.125

    # Gather VSS on a riser at the left edge
    # The riser ties the top rail, the follower's drain and the inverter's source, and drops on met3
    # beside the MIM to the latch's VSS rail.
    set x_vss 0.35
    draw::path m1 0.23 0.78 18.95 $x_vss 18.95
    draw::via1 $x_vss 18.95
    draw::path m1 0.23 1.9 27.5 1.9 28.4 $x_vss 28.4
    draw::via1 $x_vss 28.4
    draw::path m2 0.26 $x_vss 18.95 $x_vss 29.84
    draw::via1 $x_vss 29.84
    draw::via2 $x_vss 19.5
    draw::path m3 0.37 $x_vss 19.5 $x_vss 10.655
    draw::via2 $x_vss 10.655

    # Bring SELS up and take it to both NMOS gates
    draw::path m2 0.14 $sels_x $sels_y $sels_x $select_y
    sfd::via1_flat $sels_x 18.85
    draw::path m1 0.23 $sels_x 18.85 $x_pair 18.85
    draw::via1 $sels_x $select_y
    draw::path m1 0.14 $sels_x $select_y 1.0 $select_y 1.0 [dict get $m3 gate_top]

    # Drive the select PMOS from the inverter up the left side and across the top
    draw::via1 1.22 18.95
    draw::path m2 0.26 1.22 18.95 1.22 $select_bar_y
    draw::via1 1.22 $select_bar_y
    draw::path m1 0.23 1.22 $select_bar_y $x_pair $select_bar_y

    # Join COL from the select pair
    draw::path m1 0.23 $x_col $col_y $col_x $col_y
    draw::via1 $col_x $col_y

    # Join the follower's source to the select pair over the COL column
    draw::path m1 0.23 2.69 $follower_y $sels_x $follower_y
    draw::via1 $sels_x $follower_y
    draw::path m2 0.26 $sels_x $follower_y $x_follower $follower_y
    draw::via1 $x_follower $follower_y

    # Take VRS to the reset switch
    draw::path m1 0.23 [dict get $m2 right] 19.085 $vrs_x 19.085
    draw::via1 $vrs_x 19.085

    # Join the node from the reset drain to the follower gates and up to the MIM's top plate
    set x_node [dict get $m2 left]
    set x_island 1.8
    set y_island 21.2
    draw::via1 $x_node 19.085
    draw::via1 $x_node $y_gate
    draw::path m2 0.14 $x_node 19.085 $x_node $y_gate
    draw::path m2 0.14 $x_node $y_island $x_island $y_island
    draw::via2 $x_island $y_island
    draw::rect m3 [expr {$x_island - 0.19}] [expr {$y_island - 0.32}] [expr {$x_island + 0.19}] \
        [expr {$y_island + 0.32}]
    draw::via3 $x_island $y_island
    draw::path m4 0.4 $x_island $y_island 3.8 $y_island

    # Label the ports
    draw::pin VDD li 0.695 16.4 0.865 16.6
    draw::pin VSS m2 0.22 29.5 0.48 29.8
    draw::pin NODE m2 [expr {$x_node - 0.07}] 20.0 [expr {$x_node + 0.07}] 20.3
    draw::pin VRS m2 [expr {$vrs_x - 0.07}] 19.0 [expr {$vrs_x + 0.07}] 19.2
    draw::pin RST m1 2.7 18.5 3.1 18.7
    draw::pin SELS m2 [expr {$sels_x - 0.07}] $sels_y [expr {$sels_x + 0.07}] 17.3
    draw::pin COL m2 [expr {$col_x - 0.07}] [expr {$col_y - 0.1}] [expr {$col_x + 0.07}] [expr {$col_y + 0.1}]

    draw::origin 0 0
}
