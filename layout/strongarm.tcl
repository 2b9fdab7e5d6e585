# StrongARM comparator leaf

namespace eval strongarm {
    # Mirror the two halves about the sample channel between the MIMs
    # The leaf keeps met2 out of x 5.6 to 7.6 and 16.0 to 18.0, where the column lines run down.
    variable axis 11.8
}

# Mirror an x into the right half
proc strongarm::mirror {x} {
    variable axis
    return [expr {2 * $axis - $x}]
}

# Draw one half of the comparator and its latch
# The left half carries the P side (INP, DP, XP, SETP, BRIGHT) and the right half the M side.
proc strongarm::half {side} {
    if {$side eq "left"} {
        set x_at {apply {{x} {return $x}}}
        set suffix p
    } else {
        set x_at {apply {{x} {return [strongarm::mirror $x]}}}
        set suffix m
    }

    # Place the input device
    # Only its top gate contact is drawn, so the tail reaches its source from below, and a pad of half
    # the gate length lets the drain rise beside it.
    set input [draw::mos xin$suffix nfet_01v8 [{*}$x_at 10.2] 4.6 4 2 botc 0 polycov 50 viagate 50]

    # Draw a dummy gate outside the input device
    # It gives the outer edge of the gate the same poly neighbour at the same distance as the inner edge.
    set dummy_left [expr {$side eq "left" ? 6.0 : [strongarm::mirror 8.0]}]
    draw::rect poly $dummy_left 2.47 [expr {$dummy_left + 2.0}] 6.73

    # Place the latch pair one above the other on one gate
    set latch_n [draw::mos xln$suffix nfet_01v8 [{*}$x_at 4.9] 6.0 1 0.5 topc 0 botc 0]
    set latch_p [draw::mos xlp$suffix pfet_01v8 [{*}$x_at 4.9] 7.7 1 0.5 topc 0 botc 0]
    set x_latch [{*}$x_at 4.9]
    draw::rect poly [expr {$x_latch - 0.25}] 6.5 [expr {$x_latch + 0.25}] 7.2
    draw::row::gate_contact $x_latch 6.85

    # Place the precharge devices
    set reset_x [draw::mos xrx$suffix pfet_01v8 [{*}$x_at 3.7] 7.7 0.42 0.15 botc 0]
    set reset_d [draw::mos xrd$suffix pfet_01v8 [{*}$x_at 9.5] 7.7 0.42 0.15 botc 0]

    # Place the sampling switch with its NMOS under its PMOS
    set sample_n [draw::mos xs${suffix}n nfet_01v8 [{*}$x_at 8.45] 1.2 0.42 0.15 topc 0]
    set sample_p [draw::mos xs${suffix}p pfet_01v8 [{*}$x_at 8.45] 7.7 0.42 0.15 botc 0]

    # Find the outer and inner pins of each device
    foreach {device values} [list input $input latch_n $latch_n latch_p $latch_p reset_x $reset_x \
            reset_d $reset_d sample_n $sample_n sample_p $sample_p] {
        if {$side eq "left"} {
            set outer($device) [dict get $values left]
            set inner($device) [dict get $values right]
        } else {
            set outer($device) [dict get $values right]
            set inner($device) [dict get $values left]
        }
        set gate_top($device) [dict get $values gate_top]
    }

    # Join the latch nodes and the precharge drain
    draw::path m1 0.23 $outer(latch_n) 6.0 $outer(latch_p) 7.7 $inner(reset_x) 7.7

    # Tie the PMOS sources to the VDD tap in li
    # The precharge sources step aside first, because their gate pads above carry li.
    draw::path li 0.17 $inner(latch_p) 7.7 $inner(latch_p) 9.595
    foreach x_source [list $outer(reset_x) $inner(reset_d)] x_up [list [{*}$x_at 3.0] [{*}$x_at 10.2]] {
        draw::path li 0.17 $x_source 7.7 $x_up 7.7 $x_up 9.595
    }

    # Carry the drain of the input device to the latch NMOS and its precharge
    # The line crosses the column window on met1 and the centre on met2.
    set x_centre [{*}$x_at 7.76]
    draw::path m1 0.14 $inner(latch_n) 6.0 $x_centre 6.0
    draw::via1 $x_centre 6.0 0.26
    draw::path m2 0.26 $x_centre 6.0 $outer(input) 6.0
    draw::via1 $outer(input) 6.0 0.26
    draw::path m1 0.14 $outer(input) 6.5 $outer(input) 7.25 $outer(reset_d) 7.25 $outer(reset_d) 7.6

    # Join the sampling switch in li
    foreach x_pin [list $outer(sample_n) $inner(sample_n)] {
        draw::path li 0.17 $x_pin 1.2 $x_pin 7.7
    }

    # Route the sampled input to the gate of the input device
    set x_riser [{*}$x_at 11.3]
    draw::via1 $inner(sample_p) 7.7 0.26
    draw::via1 [{*}$x_at 10.2] $gate_top(input) 0.26
    draw::path m2 0.2 $inner(sample_p) 7.7 $inner(sample_p) $gate_top(input) [{*}$x_at 10.2] $gate_top(input)

    # Reach the MIM's top plate through an island in the sample channel
    # The islands of INP and INM sit one above the other, both 1.34 um from each capm (capm.11).
    if {$side eq "left"} {
        set y_island 7.45
        set x_plate 9.9
    } else {
        set y_island 6.3
        set x_plate [strongarm::mirror 9.9]
    }
    draw::path m2 0.2 [{*}$x_at 10.2] $gate_top(input) $x_riser $gate_top(input) $x_riser $y_island \
        11.8 $y_island
    draw::rect m3 11.5 [expr {$y_island - 0.3}] 12.1 [expr {$y_island + 0.3}]
    draw::via2 11.8 $y_island
    draw::via3 11.8 $y_island
    draw::path m4 0.4 $x_plate $y_island 11.8 $y_island

    # Take the sampled signal out on met2 above the switch
    draw::via1 $outer(sample_p) 7.7 0.26
    draw::path m2 0.26 $outer(sample_p) 7.7 $outer(sample_p) 9.87

    # Hop the PMOS switch gate over the CMP track to SMPB
    set x_hop [{*}$x_at 8.9]
    draw::path m1 0.23 [{*}$x_at 8.45] $gate_top(sample_p) $x_hop $gate_top(sample_p)
    draw::via1 $x_hop $gate_top(sample_p) 0.26
    draw::path m2 0.26 $x_hop $gate_top(sample_p) $x_hop 9.0
    draw::via1 $x_hop 9.0 0.26

    # Lift the precharge gates to the CMP track
    foreach device {reset_x reset_d} x_gate [list [{*}$x_at 3.7] [{*}$x_at 9.5]] {
        draw::path m1 0.23 $x_gate $gate_top($device) $x_gate 8.6
    }

    # Draw the buffer and the half of the SR latch as one row
    if {$side eq "left"} {
        set spec {VSS/BRIGHT BRIGHTB BRIGHT/- SETP VSS/VDD XP SETP/SETP}
        set first 0.695
        set tracks {
            2.6 SETP    {s3n s3p c1}
            3.3 BRIGHTB {c0 2.75}
            3.9 BRIGHT  {s0p s1n 2.75}
            4.5 XP      {c2 2.75}
        }
    } else {
        set spec {SETM/SETM XM VSS/VDD SETM BRIGHTB/- BRIGHT VSS/BRIGHTB}
        set first [strongarm::mirror 1.895]
        set tracks [list \
            2.6 SETM    {s0n s0p c1} \
            3.3 BRIGHTB [list s3p s2n [strongarm::mirror 2.75]] \
            3.9 BRIGHT  [list c2 [strongarm::mirror 2.75]] \
            4.5 XM      [list c0 [strongarm::mirror 2.75]]]
    }
    set places [draw::row::draw $spec [dict create x $first n 1.2 p 7.7 vss 0.15 vdd 9.595]]
    draw::row::wire $places $tracks
    foreach y_track {3.3 3.9 4.5} {
        draw::via1 [{*}$x_at 2.75] $y_track 0.26
    }

    # Bring CMP down beside the row to the track under the input pair
    set x_cmp [{*}$x_at 3.2]
    draw::via1 $x_cmp 2.1 0.26
    draw::via1 $x_cmp 8.6 0.26
    draw::path m2 0.26 $x_cmp 2.1 $x_cmp 8.6

    # Tie the MIM's bottom plate to VSS through its contact strip
    set x_plate [{*}$x_at 0.9]
    draw::rect m3 [expr {$x_plate - 0.185}] 0.265 [expr {$x_plate + 0.185}] 0.635
    draw::via2 $x_plate 0.45
    draw::path m2 0.26 $x_plate 0.45 $x_plate 0.16
    draw::via1 $x_plate 0.16 0.26

    return $outer(latch_n)
}

proc strongarm::draw {x y} {
    variable axis
    draw::origin $x $y
    set width [expr {2 * $axis}]

    # Place the two sampling MIMs
    # COUT is mirrored so that each bottom-plate strip lies at the outer edge.
    draw::mim xcout 5.18 4.69 8.5 8.5 h
    draw::mim xcth 18.42 4.69 8.5 8.5

    # Draw both halves and keep the x of the latch's outer node
    set x_node [half left]
    half right

    # Place the tail on its side under the input pair
    # Turned by 90 degrees, its single gate runs across the axis with a contact at each end.
    set generator sky130::sky130_fd_pr__nfet_01v8
    set parameters [${generator}_defaults]
    foreach {key value} {w 2 l 0.5 guard 0 viasrc 0 viadrn 0} {
        dict set parameters $key $value
    }
    draw::place xtail $generator $parameters $axis 1.2 90

    # Join the tail to the sources of the input pair in li
    foreach x_source [list [expr {$axis - 0.455}] [expr {$axis + 0.455}]] {
        draw::path li 0.17 $x_source 1.595 $x_source 2.7
    }
    draw::path li 0.17 [expr {$axis - 0.6}] 0.805 [expr {$axis - 0.6}] 0.15
    draw::path li 0.17 [expr {$axis + 0.6}] 0.805 [expr {$axis + 0.6}] 0.15

    # Drive the tail from the CMP track under the input pair
    foreach x_gate [list [expr {$axis - 1.275}] [expr {$axis + 1.275}]] {
        draw::path m1 0.23 $x_gate 1.2 $x_gate 2.1
    }
    draw::path m1 0.14 3.2 2.1 [mirror 3.2] 2.1

    # Cross the latch and the SR latch between the halves
    # Each line crosses the windows on met1 and the centre on met2.
    set x_inner 7.76
    foreach {y_line from to} [list \
            3.3 [mirror 2.75] 2.75 3.9 2.75 [mirror 2.75] 4.5 2.75 18.7 5.1 [mirror $x_node] 4.9] {
        set x_low [expr {min($from, $to)}]
        set x_high [expr {max($from, $to)}]
        draw::path m1 0.14 $x_low $y_line $x_inner $y_line
        draw::via1 $x_inner $y_line 0.26
        draw::path m2 0.26 $x_inner $y_line [mirror $x_inner] $y_line
        draw::via1 [mirror $x_inner] $y_line 0.26
        draw::path m1 0.14 [mirror $x_inner] $y_line $x_high $y_line
    }

    # Reach the gates of the latch pair
    # XM rises on met1 on the left, and XP on met2 on the right, where it crosses the XM line.
    draw::path m1 0.14 $x_node 5.5 $x_node 4.5
    draw::path m1 0.14 4.9 5.1 4.9 6.85
    draw::path m1 0.14 [mirror $x_node] 5.5 [mirror $x_node] 4.5 [mirror 2.75] 4.5
    draw::via1 18.7 4.5 0.26
    draw::via1 18.7 6.85 0.26
    draw::path m2 0.26 18.7 4.5 18.7 6.85

    # Draw the CMP, SMPB and SMP lines, the rails, the taps and the well
    draw::path m1 0.14 3.2 8.6 [mirror 3.2] 8.6
    draw::rect m1 0 8.93 $width 9.07
    draw::rect m1 0 0.53 $width 0.67
    draw::rect m1 0 0 $width 0.3
    draw::rect m1 0 9.35 $width 9.85
    draw::tap p 0.2 0.125 [expr {$width - 0.2}] 0.295
    draw::rect li 0.24 0.065 [expr {$width - 0.24}] 0.295
    draw::tap n 0.2 9.45 [expr {$width - 0.2}] 9.74
    draw::rect nwell 0 6.95 $width 9.92
    foreach x_tap {1.2 4.2 10.5 13.1 19.4 22.4} {
        draw::mcon $x_tap 0.15
        draw::mcon $x_tap 9.595
    }

    # Take CMP and BRIGHT up to the range latch
    # Each leaves at the x where the range latch takes it in. CMP leaves beside the precharge gate's
    # lift, and a patch fills the notch between them.
    draw::via1 19.74 8.6 0.26
    draw::rect m1 19.61 8.23 20.015 8.6
    draw::path m2 0.26 19.74 8.6 19.74 9.87
    draw::via1 3.6 3.9 0.26
    draw::path m2 0.26 3.6 3.9 3.6 9.87

    # Label the ports
    draw::pin VSS m1 0 0 0.6 0.3
    draw::pin VDD m1 0 9.35 0.6 9.85
    draw::pin SMP m1 0 0.53 0.6 0.67
    draw::pin SMPB m1 0 8.93 0.6 9.07
    draw::pin CMP m2 19.61 9.6 19.87 10.0
    draw::pin OUTC m2 8.1 9.6 8.36 10.0
    draw::pin VTH m2 [expr {[mirror 8.23] - 0.13}] 9.6 [expr {[mirror 8.23] + 0.13}] 10.0
    draw::pin BRIGHT m2 3.47 9.6 3.73 10.0
    draw::pin BRIGHTB m1 [mirror 4.0] 3.23 [mirror 3.5] 3.37

    draw::origin 0 0
}
