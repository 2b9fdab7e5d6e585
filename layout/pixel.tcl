# Pixel layout

set layout_dir [file dirname [file normalize [info script]]]
set leaves {sfd insel rangelatch strongarm ctia}
foreach part [concat draw $leaves] {
    source [file join $layout_dir $part.tcl]
}
set build_dir build/layout
file mkdir $build_dir

namespace eval pixel {
    variable size 30.0

    # Leaf origins
    variable insel_at {22.8 1.0}
    variable latch_at {0 10.5}

    # Region kept for the CTIA above the gate lines
    # INN and VREF end at its bottom edge on met4, OUTC at its top-left corner on met2 and COL at its left
    # edge on met2.
    variable ctia_region {9.5 18.7 29.5 29.5}

    # Column lines through the window, left to right, on slots 0.28 um apart from 4.07
    # The free slots beside VRS, VDD, VREF and RBL leave room for their vias. VTH keeps 6.45 in the
    # strongarm band, where it meets the strongarm's VTH, and returns to it at the top edge. OUTC takes
    # the last slot up to the CTIA.
    variable columns {COL 4.07 VRS 4.35 VDD 4.91 VREF 5.47 RBL 6.03 VTH 6.59}
    variable vth_edge 6.45
    variable outc_x 6.87

    # COL steps left over the SFD's left part, clear of VRS's via
    variable col_step {3.72 17.5 29.2}

    # Gate lines of the CTIA and the SFD across the band above the latch, bottom to top
    variable row_lines {RST 17.10 RSTB 17.38 XFER 17.66 XFERB 17.94 CDSB 18.22 CDS 18.50}
    variable line_pitch 0.34
    variable line_y [dict create]
    variable vss_rail {29.7 30.0}

    # Heights of the joins in the latch band
    variable rbl_y 11.58
    variable vref_y 15.3

    # Rows of the gap between the strongarm and the range latch
    variable gap_y 10.15
}

# Draw the strongarm and carry its rails, taps and well across the insel column
proc pixel::strongarm {} {
    variable size
    strongarm::draw 0 0

    # Extend SMP, SMPB and both rails to the right edge
    foreach {y1 y2} {0 0.3 0.53 0.67 8.93 9.07 9.35 9.85} {
        draw::rect m1 23.6 $y1 $size $y2
    }

    # Continue the tap strips and tie them to the rails
    draw::rect psd 23.4 0.125 29.57 0.295
    draw::rect nsd 23.4 9.45 29.57 9.74
    draw::rect li 23.3 0.065 29.76 0.295
    draw::rect li 23.3 9.51 29.76 9.68
    for {set x 23.9} {$x < 29.6} {set x [expr {$x + 0.68}]} {
        draw::square psc $x 0.21 0.17
        draw::square nsc $x 9.595 0.17
        draw::square mcon $x 0.15 0.17
        draw::square mcon $x 9.595 0.17
    }
    draw::rect nwell 23.6 6.95 $size 9.92
}

# Draw insel and tie its well and substrate tap to the strongarm's strips
proc pixel::insel {} {
    variable insel_at
    lassign $insel_at x y
    insel::draw $x $y

    # Merge the insel well with the strongarm's
    draw::rect nwell [expr {$x + 0.955}] [expr {$y + 5.7}] [expr {$x + 6.245}] 6.95

    # Run the substrate tap down to the VSS strip in li, under SMP
    draw::path li 0.17 [expr {$x + 2.3}] [expr {$y + 0.3}] [expr {$x + 2.3}] 0.15
}

# Draw the range latch
proc pixel::latch {} {
    variable latch_at
    rangelatch::draw {*}$latch_at
}

# Route the switch drives from the range latch down to their risers in insel
# Each drive drops on met2 from a via in the gap, crosses to its riser at its own height and meets the
# riser on met3. S2 runs under S2B, whose drop it passes, and S1 runs above S1B, whose pad sits beside
# its riser.
proc pixel::switch_drives {} {
    variable insel_at
    variable gap_y
    lassign $insel_at x_insel
    set pins {S1B 23.555 S1 25.455 S2B 26.015 S2 27.915 S0 28.475 S0B 29.675}
    set levels {S1B 7.4 S1 7.95 S2B 8.0 S2 7.4 S0 7.4 S0B 7.4}
    foreach {line x_pin} $pins {
        set x_riser [expr {$x_insel + [dict get $insel::risers $line]}]
        set y_level [dict get $levels $line]
        draw::path m1 0.14 $x_pin 10.57 $x_pin $gap_y
        draw::via1 $x_pin $gap_y 0.26
        draw::path m2 0.14 $x_pin $gap_y $x_pin $y_level $x_riser $y_level
        draw::path m3 0.3 $x_riser $y_level $x_riser [expr {[lindex $insel_at 1] + $insel::risers_top}]
        draw::rect m3 [expr {$x_riser - 0.17}] [expr {$y_level - 0.185}] [expr {$x_riser + 0.17}] [expr {$y_level + 0.185}]
        draw::square m2 $x_riser $y_level 0.37
        draw::square via2 $x_riser $y_level 0.28
    }
}

# Connect met2 to met3 with a pad of met3 large enough for its area rule
proc pixel::via2 {x y {along y}} {
    draw::via2 $x $y
    if {$along eq "y"} {
        draw::rect m3 [expr {$x - 0.19}] [expr {$y - 0.32}] [expr {$x + 0.19}] [expr {$y + 0.32}]
    } else {
        draw::rect m3 [expr {$x - 0.32}] [expr {$y - 0.19}] [expr {$x + 0.32}] [expr {$y + 0.19}]
    }
}

# Stack vias from met1 up to met4 on a point
proc pixel::stack {x y} {
    draw::via1 $x $y
    pixel::via2 $x $y
    draw::via3 $x $y
}

# Bring INN, NODE, VREF and DET up from insel
# INN rises on met4 between the S1B and S1 risers to the CTIA region, and NODE leaves on met3 between S2B
# and S0. VREF climbs on met2 above the guard's via to met4 and crosses the latch on met2 to its line.
# DET stacks to met5 beside it.
proc pixel::insel_nets {} {
    variable insel_at
    lassign $insel_at x_insel y_insel

    # Lift INN from its column to met4
    set y_stack [expr {$y_insel + 2.1}]
    set x_inn [expr {$x_insel + 1.3}]
    draw::via1 $x_inn $y_stack 0.26
    draw::rect m2 [expr {$x_inn - 0.13}] [expr {$y_stack - 0.16}] [expr {$x_insel + 1.575}] [expr {$y_stack + 0.185}]
    pixel::via2 [expr {$x_insel + 1.39}] $y_stack
    draw::via3 [expr {$x_insel + 1.39}] $y_stack
    draw::path m4 0.33 [expr {$x_insel + 1.39}] $y_stack [expr {$x_insel + 1.72}] $y_stack \
        [expr {$x_insel + 1.72}] $ctia::inn_y

    # Lift NODE from its column and take it to the SFD MIM's top plate
    # Met3 stays 1.34 um from every capm, so NODE crosses under the strongarm's MIM halo at the top of
    # the band and climbs onto met4 beyond it. Met4 reaches the plate below the plate's VSS strip.
    set x_node [expr {$x_insel + 4.725}]
    set y_node 9.75
    draw::via1 $x_node $y_stack 0.26
    pixel::via2 $x_node $y_stack
    draw::path m3 0.3 $x_node $y_stack [expr {$x_insel + 4.8}] $y_stack [expr {$x_insel + 4.8}] $y_node \
        23.6 $y_node
    draw::via3 23.6 $y_node
    draw::path m4 0.3 23.6 $y_node 23.6 10.0 21.0 10.0 21.0 11.0

    # Lift VREF from insel to met4 and join it to its column line across the latch
    set y_vref [expr {$y_insel + 4.2}]
    set x_vref [expr {$x_insel + 2.8}]
    draw::path m2 0.14 [expr {$x_insel + 2.9}] $y_vref [expr {$x_insel + 2.9}] [expr {$y_vref + 0.5}] \
        $x_vref [expr {$y_vref + 0.5}] $x_vref [expr {$y_vref + 1.1}]
    pixel::via2 $x_vref [expr {$y_vref + 1.1}]
    draw::via3 $x_vref [expr {$y_vref + 1.1}]
    # VREF leaves met4 below the CTIA's MIM column, whose load lane runs up on met4 at the right edge, and
    # carries on up as met3 past the latch to the CTIA.
    set x_riser $ctia::vref_x
    set y_turn 10.5
    draw::path m4 0.33 $x_vref [expr {$y_vref + 1.1}] $x_vref 7.0 $x_riser 7.0 $x_riser $y_turn
    draw::via3 $x_riser $y_turn
    draw::path m3 0.3 $x_riser $y_turn $x_riser $ctia::vref_drop_y
    pixel::via2 $x_riser $pixel::vref_y x
    draw::path m2 0.14 $x_riser $pixel::vref_y 7.24 $pixel::vref_y
    pixel::via2 $x_riser $ctia::vref_drop_y
    draw::via1 7.24 $pixel::vref_y
    draw::path m1 0.14 7.24 $pixel::vref_y [dict get $pixel::columns VREF] $pixel::vref_y
    draw::via1 [dict get $pixel::columns VREF] $pixel::vref_y

    # Stack DET up to its pad on met5
    set x_det [expr {$x_insel + 2.775}]
    set y_det [expr {$y_insel + 1.4}]
    pixel::via2 $x_det $y_det
    draw::via3 $x_det $y_det
    draw::rect m4 [expr {$x_det - 0.375}] [expr {$y_det - 0.6}] [expr {$x_det + 0.825}] [expr {$y_det + 0.6}]
    draw::square via4 [expr {$x_det + 0.225}] $y_det 1.18
    draw::rect m5 [expr {$x_det - 0.6}] 0.8 [expr {$x_det + 3.0}] 4.4
}

# Join BRIGHT, CMP, VTH and OUTC between the strongarm and the range latch
# VTH crosses to the window on met1 in the gap and takes the column line at 6.45, beside the free slot,
# before it steps onto its slot. OUTC crosses under the window lines on met1 below the strongarm's rails.
proc pixel::comparator_nets {} {
    variable gap_y
    variable outc_x

    # Take BRIGHT left to the latch's input
    draw::path m2 0.26 3.6 9.87 3.6 $gap_y 1.81 $gap_y
    draw::via1 1.81 $gap_y 0.26
    draw::path m1 0.14 1.81 $gap_y 1.81 10.57

    # Take CMP right to the latch's drop
    draw::path m2 0.26 19.74 9.87 19.74 $gap_y 21.795 $gap_y
    draw::via1 21.795 $gap_y 0.26
    draw::path m1 0.14 21.795 $gap_y 21.795 10.57

    # Join VTH to its column line
    draw::path m2 0.26 15.37 9.87 15.37 $gap_y
    draw::via1 15.37 $gap_y 0.26
    draw::path m1 0.14 15.37 $gap_y $pixel::vth_edge $gap_y
    draw::via1 $pixel::vth_edge $gap_y 0.26

    # Take OUTC to its slot
    draw::path m1 0.14 8.1 7.7 $outc_x 7.7
    draw::via1 $outc_x 7.7 0.26
}

# Run the column lines up through the strongarm, the latch window and the SFD
# VDD drops onto the strongarm's rail and the latch's rail bridge on the way, and RBL takes the latch's
# output from its track in the window. OUTC stops at the CTIA region's corner.
proc pixel::column_lines {} {
    variable size
    variable columns
    variable vth_edge
    variable outc_x
    variable col_step
    variable rbl_y
    variable ctia_region

    # Keep the squared-off path ends inside the pixel
    set bottom 0.07
    set top [expr {$size - 0.07}]
    foreach {line x} $columns {
        switch $line {
            COL {
                lassign $col_step x_step y_down y_up
                draw::path m2 0.14 $x $bottom $x $y_down $x_step $y_down $x_step $y_up $x $y_up $x $top
            }
            VTH {
                draw::path m2 0.14 $vth_edge $bottom $vth_edge 10.3 $x 10.3 $x 29.6 $vth_edge 29.6 $vth_edge $top
            }
            VDD {
                draw::rect m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $size
            }
            default {
                draw::rect m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $size
            }
        }
    }

    # Take OUTC up to the CTIA region
    draw::path m2 0.14 $outc_x 7.7 $outc_x 27.8 [lindex $ctia_region 0] 27.8

    # Drop VDD onto both rails
    set x_vdd [dict get $columns VDD]
    draw::via1 $x_vdd 9.6 0.26
    draw::via1 $x_vdd 16.445 0.26

    # Drop RBL from the latch's via onto its line
    set x_rbl [dict get $columns RBL]
    draw::path m1 0.14 7.4 $rbl_y $x_rbl $rbl_y
    draw::via1 $x_rbl $rbl_y
}

# Run the gate lines across the band above the latch, and the VSS rail along the top edge
# SELS leaves the latch on a met2 track under the gate lines to the SFD's riser.
# The lines spread to a pitch of 0.34 um over the CTIA, where a via can land on any of them, and close
# up again before the right edge. The top line steps out first and back last, so the steps keep their
# spacing.
proc pixel::row_lines {} {
    variable size
    variable row_lines
    variable vss_rail
    variable line_pitch
    set count [expr {[llength $row_lines] / 2}]
    set k 0
    foreach {line y} $row_lines {
        set y_spread [expr {[lindex $row_lines 1] + $k * $line_pitch}]
        set x_out [expr {9.75 + ($count - 1 - $k) * 0.28}]
        set x_back [expr {29.9 - ($count - 1 - $k) * 0.28}]
        draw::rect m1 0 [expr {$y - 0.07}] $x_out [expr {$y + 0.07}]
        draw::path m1 0.14 $x_out $y $x_out $y_spread $x_back $y_spread $x_back $y
        draw::rect m1 $x_back [expr {$y - 0.07}] $size [expr {$y + 0.07}]
        dict set pixel::line_y $line $y_spread
        incr k
    }
    draw::rect m1 0 [lindex $vss_rail 0] $size [lindex $vss_rail 1]

    # Take SELS to the SFD
    draw::path m2 0.14 17.585 $sfd::sels_y $sfd::sels_x $sfd::sels_y
}

# Draw the SFD and tie its MIM's bottom plate to the latch's VSS rail from the plate's strip
proc pixel::sfd {} {
    variable ctia_region
    sfd::draw 0 0
    pixel::via2 22.3 10.655 x

    # Offer COL to the CTIA along the top edge from the select PMOS's COL column
    set y_col 28.6
    draw::via1 $sfd::x_col $y_col
    draw::path m2 0.14 $sfd::x_col $y_col $sfd::x_col $ctia::col_y [lindex $ctia_region 0] $ctia::col_y
}

# Tie the strongarm's plates to the latch's VSS rail at the left edge
proc pixel::supplies {} {
    draw::via2 0.9 8.9
    draw::path m2 0.26 0.9 8.9 0.9 10.6
}

# Label the pixel's ports
# Column lines carry their labels at the bottom edge and row lines at the left edge.
proc pixel::ports {} {
    variable columns
    variable row_lines
    variable size
    variable vss_rail

    # Label the column, row, bias and VSS lines
    foreach {line x} $columns {
        if {$line eq "VTH"} {
            set x $pixel::vth_edge
        }
        draw::pin $line m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] 0.3
    }
    foreach {line y} $row_lines {
        draw::pin $line m1 0 [expr {$y - 0.07}] 0.3 [expr {$y + 0.07}]
    }
    foreach {line y} $ctia::bias_rows {
        draw::pin $line m5 0 [expr {$y - 0.8}] 1.6 [expr {$y + 0.8}]
    }
    draw::pin VSS m1 0 [lindex $vss_rail 0] 0.3 [lindex $vss_rail 1]

    # Label the strongarm's sample lines and the latch's tracks at the left edge
    foreach {line layer y1 y2} {SMP m1 0.53 0.67 SMPB m1 8.93 9.07 SEL m2 10.98 11.24 INT m2 13.76 14.02
        LRN m2 14.22 14.48 FSFD m2 14.68 14.94 CMP m2 15.66 15.92} {
        draw::pin $line $layer 0 $y1 0.3 $y2
    }

    # Label the detector's pad
    draw::pin DET m5 25.0 0.8 28.5 4.4
}

proc pixel::draw {} {
    set draw::labels 0

    # Place the leaves
    # The latch comes before any routing, because it clears met2 from its window.
    puts "layout: pixel leaves"
    pixel::strongarm
    pixel::insel
    pixel::latch
    pixel::sfd
    ctia::draw 0 0

    # Route between the leaves and across the pixel
    puts "layout: pixel routing"
    pixel::switch_drives
    pixel::insel_nets
    pixel::comparator_nets
    pixel::supplies
    pixel::row_lines
    pixel::column_lines
    ctia::bias $pixel::size

    puts "layout: pixel ports"
    set draw::labels 1
    pixel::ports
}

# Draw each finished leaf as its own top cell
# The SFD and the CTIA lean on the latch's well and rails, so they are written only as part of the pixel.
foreach leaf $leaves {
    if {$leaf in {sfd ctia}} {
        continue
    }
    puts "layout: drawing $leaf"
    cellname create $leaf
    load $leaf
    ${leaf}::draw 0 0

    # Write the leaf with its generated devices
    gds write [file join $build_dir $leaf.gds]
    puts "layout: wrote $build_dir/$leaf.gds"
}

# Draw the pixel
puts "layout: drawing pixel"
cellname create pixel
load pixel
pixel::draw
gds write [file join $build_dir pixel.gds]
puts "layout: wrote $build_dir/pixel.gds"

puts "layout: done"
quit -noprompt
