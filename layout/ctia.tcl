# CTIA leaf

# The leaf draws in pixel coordinates. Its transistors sit above the gate lines, under the SFD MIM and
# its own MIM column, and its MIMs stack in one column right of the SFD MIM's strip.
namespace eval ctia {
    # Left edge of every capm in the column
    # The MIMs are mirrored, so their bottom-plate strips lie on the left from x 23.49, 0.43 um clear of
    # the SFD MIM's strip, as the spacing of wide met3 asks.
    variable capm_left 25.15

    # Column of MIMs, bottom to top: name, net of the top plate, net of the bottom plate, w, l, y of capm
    # Cload sits lowest, over the latch, because its plates need no met2 below the gate lines. The two
    # dummies share the bottom plates of CX and Cint, so each pair keeps only the 0.84 um capm spacing,
    # and each dummy's top plate drops onto its own bottom plate right of its capm.
    variable column {
        cload load VSS 2.15 4.2 11.3
        dummy_x VREF VREF 2.0 2.0 17.04
        cx X VREF 2.0 2.0 19.88
        cint INN OUTC 2.15 2.15 23.42
        dummy_int OUTC OUTC 2.15 2.15 26.41
    }

    # Drops from met4 to met2 right of the column, x and y
    # A met3 pad there keeps 1.34 um from every capm.
    variable drops {X {28.85 20.4} INN {28.85 23.7} load {29.7 24.4}}

    # Bias lines as met5 rows, centred on y
    # They cross the pixel along its rows, because the MIMs leave no met3 free where a column line could
    # come down into the CTIA. VBNC keeps 1.6 um from the detector pad of the pixel above. Each drops
    # through a via4 at bias_x and a met3 pad at the drops' x.
    variable bias_rows {VBPC 18.4 VBP 21.6 VBN 24.8 VBNC 28.0}
    variable bias_x 28.5

    # Where VREF reaches the column and INN's riser ends
    variable vref_x 29.55
    variable vref_drop_y 23.0
    variable inn_x 24.52
    variable inn_y 23.8

    # Fold rows and the pair above them, on one finger pitch
    variable fold_x 15.4
    variable fold_rows {20.45 23.1}
    variable vdd_y 19.15
    variable pair_y 26.25

    # Tail right of the pair, and the mirror along the top edge
    variable tail_x 23.635
    variable tail_y 26.0
    variable mirror_x 22.59
    variable mirror_rows {27.95 29.15}

    # Cascodes: the PMOS pair stacked right of the fold, the NMOS pair right of the mirror
    variable pcasc_x 21.44
    variable pcasc_y {20.5 23.05}
    variable ncasc_x 28.1

    # Selection switches: x of the load and column gates, y of the PMOS and NMOS rows, and the SELC and
    # SELCB tracks
    variable select_x {28.14 28.58}
    variable select_rows {24.25 26.46}
    variable selc_y 25.52
    variable selcb_y 25.97

    # Heights of COL's track along the top edge and of OUTC's run from the switches, and where VBN leaves
    # the tail's li
    variable col_y 29.62
    variable outc_y 27.0
    variable vbn_x 27.15

    # Well edge at the right, and the pocket of substrate cut from it for the NMOS switches
    variable well_right 29.4
    variable pocket {22.45 20.53}

    # T-switch columns, NMOS in the pocket and PMOS above it
    variable tg_x 23.16
    variable tg_rows {19.95 21.05}

    # Lines under the switches that carry VBPC and VBP across to the right, and the x of the bias drops
    variable vbpc_y 19.14
    variable vbp_y 19.5
    variable bias_via_x 28.83
}

# Place the MIM column and tie each plate to its net
proc ctia::capacitors {} {
    variable capm_left
    variable column
    variable drops
    variable inn_x
    variable inn_y
    set plates [dict create]
    foreach {name top bottom w l y} $column {
        set x [expr {$capm_left + $w / 2.0 - 0.73}]
        set capm [draw::mim $name $x [expr {$y + $l / 2.0}] $w $l h]
        dict set plates $name $capm
    }

    # Join each dummy's bottom plate to its neighbour's
    # The kit's deck keeps separate bottom plates 1.2 um apart, so each pair shares one plate of met3.
    foreach {name neighbour} {dummy_x cx dummy_int cint} {
        lassign [dict get $plates $name] x1 y1 x2 y2
        lassign [dict get $plates $neighbour] x3 y3 x4 y4
        draw::rect m3 [expr {$x1 - 0.2}] [expr {min($y2, $y4)}] [expr {$x2 + 0.2}] [expr {max($y1, $y3)}]
    }

    # Join each dummy's top plate to its bottom plate
    foreach name {dummy_x dummy_int} {
        lassign [dict get $plates $name] x1 y1 x2 y2
        set y_tie [expr {$y1 + 0.3}]
        draw::rect m3 [expr {$x2 - 0.1}] [expr {$y_tie - 0.25}] [expr {$x2 + 0.62}] [expr {$y_tie + 0.25}]
        draw::path m4 0.33 [expr {$x2 - 0.5}] $y_tie [expr {$x2 + 0.38}] $y_tie
        draw::via3 [expr {$x2 + 0.38}] $y_tie
    }

    # Tie Cload's bottom plate to the SFD MIM's VSS strip
    lassign [dict get $plates cload] x1 y1 x2 y2
    draw::rect m4 23.0 [expr {$y1 + 1.0}] 23.7 [expr {$y1 + 1.5}]

    # Take Cload's top plate out low and up the right edge to its drop above the bias drops
    lassign [dict get $plates cload] x1 y1 x2 y2
    lassign [dict get $drops load] x_drop y_drop
    set y_exit [expr {$y1 + 0.7}]
    draw::path m4 0.33 [expr {$x2 - 0.5}] $y_exit $x_drop $y_exit $x_drop $y_drop
    ctia::drop $x_drop $y_drop

    # Take the top plates of CX and Cint right to their drops
    foreach {name net} {cx X cint INN} {
        lassign [dict get $plates $name] x1 y1 x2 y2
        lassign [dict get $drops $net] x_drop y_drop
        set y_exit [expr {min(max($y_drop, $y1 + 0.28), $y2 - 0.28)}]
        draw::path m4 0.33 [expr {$x2 - 0.5}] $y_exit $x_drop $y_exit $x_drop $y_drop
        ctia::drop $x_drop $y_drop
    }

    # Join INN's riser to Cint's top plate
    lassign [dict get $plates cint] x1 y1 x2 y2
    draw::path m4 0.33 $inn_x $inn_y [expr {$x1 + 0.5}] $inn_y
    return $plates
}

# Drop from met4 to a met2 pad through a met3 pad
# The met3 pad runs along y, so that it meets the area rule and keeps its distance from the capms.
proc ctia::drop {x y} {
    draw::via3 $x $y
    draw::via2 $x $y
    draw::rect m3 [expr {$x - 0.19}] [expr {$y - 0.32}] [expr {$x + 0.19}] [expr {$y + 0.32}]
}

# Run the bias lines across the pixel on met5 and drop each to met2 at the right edge
proc ctia::bias {size} {
    variable bias_rows
    variable bias_x
    variable bias_via_x
    foreach {line y} $bias_rows {
        draw::rect m5 0 [expr {$y - 0.8}] $size [expr {$y + 0.8}]
        draw::rect m4 [expr {$bias_x - 0.59}] [expr {$y - 0.59}] [expr {$bias_via_x + 0.26}] [expr {$y + 0.59}]
        draw::square via4 $bias_x $y 1.18
        ctia::drop $bias_via_x $y
    }
}

# Find the x of each diffusion column of a row of fingers centred on x
proc ctia::columns {x l count} {
    set pitch [expr {$l + 0.29}]
    set first [expr {$x - $count * $pitch / 2.0}]
    set columns {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend columns [draw::snap [expr {$first + $k * $pitch}]]
    }
    return $columns
}

# Find the x of each finger of a row of fingers centred on x
proc ctia::fingers {x l count} {
    set pitch [expr {$l + 0.29}]
    set first [expr {$x - ($count - 1) * $pitch / 2.0}]
    set fingers {}
    for {set k 0} {$k < $count} {incr k} {
        lappend fingers [draw::snap [expr {$first + $k * $pitch}]]
    }
    return $fingers
}

# Connect met1 to met2 with pads wider than tall, for a gate line at 0.34 um pitch
proc ctia::flat_via {x y} {
    draw::rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    draw::rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    draw::square via1 $x $y 0.26
}

# Find a gate line's height over the CTIA
proc ctia::line {name} {
    set k [expr {[lsearch $pixel::row_lines $name] / 2}]
    return [expr {[lindex $pixel::row_lines 1] + $k * $pixel::line_pitch}]
}

# Draw the fold sources as two rows of four fingers on shared gates
# The rows interleave the halves as B A A B below and A B B A above, so the two halves share one centroid.
# The upper row's drains rise straight into the input pair, which repeats its finger pitch above.
proc ctia::fold {} {
    variable fold_x
    variable fold_rows
    variable vdd_y
    lassign $fold_rows y_lower y_upper
    draw::mos fold_lower pfet_01v8 $fold_x $y_lower 2 2 nf 4 topc 0 botc 0
    draw::mos fold_upper pfet_01v8 $fold_x $y_upper 2 2 nf 4 topc 0 botc 0
    lassign [ctia::columns $fold_x 2 4] c0 c1 c2 c3 c4
    set fingers [ctia::fingers $fold_x 2 4]
    set y_gap [expr {($y_lower + $y_upper) / 2.0}]

    # Bridge each finger's poly across the gap and contact it there
    # VBP leaves along the gap in li, under the met1 of the source columns.
    foreach x_finger $fingers {
        draw::rect poly [expr {$x_finger - 1.0}] [expr {$y_lower + 1.0}] [expr {$x_finger + 1.0}] [expr {$y_upper - 1.0}]
        draw::square pc $x_finger $y_gap 0.17
        draw::rect poly [expr {$x_finger - 0.2}] [expr {$y_gap - 0.165}] [expr {$x_finger + 0.2}] [expr {$y_gap + 0.165}]
    }
    draw::rect li [expr {[lindex $fingers 0] - 0.165}] [expr {$y_gap - 0.085}] 22.685 [expr {$y_gap + 0.085}]

    # Run the sources down to the VDD rail
    foreach x_source [list $c1 $c3] {
        draw::rect m1 [expr {$x_source - 0.115}] $vdd_y [expr {$x_source + 0.115}] [expr {$y_upper + 1.0}]
    }

    # Join the lower row's outer drains and take them to the upper row's middle drain
    set y_right [expr {$y_lower - 0.25}]
    draw::via1 $c0 $y_right
    draw::via1 $c4 $y_right
    draw::path m2 0.26 $c0 $y_right 20.45 $y_right 20.45 [expr {$y_upper - 0.6}] $c2 [expr {$y_upper - 0.6}]
    draw::via1 $c2 [expr {$y_upper - 0.6}]

    # Take the lower row's middle drain round the left end to the upper row's outer drains
    set y_left [expr {$y_lower + 0.55}]
    set y_top [expr {$y_upper + 0.5}]
    draw::via1 $c2 $y_left
    draw::path m2 0.26 $c2 $y_left 10.2 $y_left
    draw::via1 10.2 $y_left
    draw::path m1 0.23 10.2 $y_left 10.2 $y_top
    draw::via1 10.2 $y_top
    draw::path m2 0.26 10.2 $y_top 22.085 $y_top
    draw::via1 $c0 $y_top
    draw::via1 $c4 $y_top
    return [dict create y_gap $y_gap right_x 20.45 left_y $y_top]
}

# Draw the input pair as A B B A on the fold's pitch, between two dummy gates
# The VREF gates take their contacts below and join in li under the drain columns. The INN gates take
# one contact above, on a poly bridge over their shared drain.
proc ctia::pair {} {
    variable fold_x
    variable pair_y
    draw::mos pair nfet_01v8 $fold_x $pair_y 1.0 2 nf 4 topc 0 botc 0
    set columns [ctia::columns $fold_x 2 4]
    lassign [ctia::fingers $fold_x 2 4] f0 f1 f2 f3
    set y_bottom [expr {$pair_y - 0.5}]
    set y_top [expr {$pair_y + 0.5}]

    # Draw the dummy gates
    set x_left [expr {[lindex $columns 0] - 0.145 - 0.3}]
    set x_right [expr {[lindex $columns end] + 0.145 + 0.3}]
    draw::rect poly [expr {$x_left - 0.5}] [expr {$y_bottom - 0.13}] $x_left [expr {$y_top + 0.13}]
    draw::rect poly $x_right [expr {$y_bottom - 0.13}] [expr {$x_right + 0.5}] [expr {$y_top + 0.13}]

    # Contact the VREF gates below
    set y_vref [expr {$y_bottom - 0.33}]
    foreach x_finger [list $f0 $f3] {
        draw::rect poly [expr {$x_finger - 0.2}] [expr {$y_vref - 0.165}] [expr {$x_finger + 0.2}] $y_bottom
        draw::square pc $x_finger $y_vref 0.17
    }
    draw::rect li [expr {$f0 - 0.165}] [expr {$y_vref - 0.085}] [expr {$f3 + 0.165}] [expr {$y_vref + 0.085}]

    # Contact the INN gates above, on a bridge over their drain
    set y_inn [expr {$y_top + 0.45}]
    set x_inn [lindex $columns 2]
    draw::rect poly [expr {$f1 - 0.2}] [expr {$y_top + 0.1}] [expr {$f2 + 0.2}] [expr {$y_inn + 0.165}]
    draw::poly_contact $x_inn $y_inn

    # Let the drains rise from the fold's upper row
    lassign $::ctia::fold_rows y_lower y_upper
    foreach x_drain [list [lindex $columns 0] [lindex $columns 2] [lindex $columns 4]] {
        draw::rect m1 [expr {$x_drain - 0.115}] [expr {$y_upper + 1.0}] [expr {$x_drain + 0.115}] $y_bottom
    }
    return [dict create vref [list $f3 $y_vref] inn [list $x_inn $y_inn] columns $columns]
}

# Draw the tail as two fingers of twice the unit's width
# Each gate takes one contact below, and VBN runs out from them in li, which met1 and met2 cross freely.
# The drains are the outer columns, so that the source can rise to the VSS rail.
proc ctia::tail {pair} {
    variable tail_x
    variable tail_y
    variable bias_via_x
    draw::mos tail nfet_01v8 $tail_x $tail_y 2 2 nf 2 topc 0 botc 0
    lassign [ctia::columns $tail_x 2 2] c0 c1 c2
    set y_gate [expr {$tail_y - 1.3}]
    set fingers [ctia::fingers $tail_x 2 2]
    foreach x_finger $fingers {
        draw::rect poly [expr {$x_finger - 0.2}] [expr {$y_gate - 0.135}] [expr {$x_finger + 0.2}] [expr {$tail_y - 1.0}]
        ctia::poly_li $x_finger $y_gate
    }
    draw::rect li [expr {[lindex $fingers 0] - 0.165}] [expr {$y_gate - 0.085}] [expr {$ctia::vbn_x + 0.085}] [expr {$y_gate + 0.085}]

    # Join the pair's sources to the tail's drains
    set y_track [expr {$tail_y + 0.5}]
    set xs [list [lindex [dict get $pair columns] 1] [lindex [dict get $pair columns] 3] $c0 $c2]
    foreach x_member $xs {
        draw::via1 $x_member $y_track
    }
    draw::path m2 0.26 [lindex $xs 0] $y_track [lindex $xs end] $y_track

    # Run the source up to the VSS rail
    draw::rect m1 [expr {$c1 - 0.115}] $tail_y [expr {$c1 + 0.115}] 29.85
    return [dict create columns [list $c0 $c1 $c2] gate_y $y_gate track_y $y_track]
}

# Draw the sink mirror as two long fingers in two rows, with their drains at the right end
# The rows share one poly plate between them as their gate. Both sources rise to the VSS rail at the left
# end, and the NMOS cascodes continue the rows at the right end.
proc ctia::mirror {} {
    variable mirror_x
    variable mirror_rows
    variable ncasc_x
    lassign $mirror_rows y_left y_right
    draw::mos mirror_left nfet_01v8 $mirror_x $y_left 0.5 8 topc 0 botc 0
    draw::mos mirror_right nfet_01v8 $mirror_x $y_right 0.5 8 topc 0 botc 0
    lassign [ctia::columns $mirror_x 8 1] x_source x_drain
    set y_plate [expr {($y_left + $y_right) / 2.0}]
    draw::rect poly [expr {$mirror_x - 4.0}] [expr {$y_left + 0.325}] [expr {$mirror_x + 4.0}] [expr {$y_right - 0.325}]
    draw::rect m1 [expr {$x_source - 0.115}] [expr {$y_left - 0.25}] [expr {$x_source + 0.115}] 29.85

    # Continue each row with its cascode
    draw::mos ncasc_left nfet_01v8 $ncasc_x $y_left 0.5 1 topc 0 botc 0
    draw::mos ncasc_right nfet_01v8 $ncasc_x $y_right 0.5 1 topc 0 botc 0
    lassign [ctia::columns $ncasc_x 1 1] x_sink x_out
    draw::rect poly [expr {$ncasc_x - 0.5}] [expr {$y_left + 0.325}] [expr {$ncasc_x + 0.5}] [expr {$y_right - 0.325}]
    foreach y_row [list $y_left $y_right] {
        draw::path m1 0.23 $x_drain $y_row $x_sink $y_row
    }

    # Tap the substrate under the VSS rail, left of the mirror
    # The tap keeps 0.4 um from the implant of the pixel above.
    draw::tap p 11.0 29.32 17.9 29.61
    foreach x_tap {11.5 14.5 17.5} {
        draw::mcon $x_tap 29.465
        draw::rect m1 [expr {$x_tap - 0.145}] 29.32 [expr {$x_tap + 0.145}] 29.85
    }
    return [dict create plate_y $y_plate drain $x_drain cascode_drain $x_out]
}

# Draw the well of the PMOS and the VDD rail that feeds the fold
# The well joins the range latch's well under the gate lines, so the latch's tap holds it, and leaves a
# pocket of substrate above the lines for the NMOS halves of the switches. The rail takes VDD from the
# latch's rail on met2 between the gate lines, right of the end of the SFD's SELS track.
proc ctia::well {} {
    variable vdd_y
    variable well_right
    variable pocket
    lassign $pocket x_pocket y_pocket
    draw::rect nwell 10.45 16.8 $x_pocket 24.6
    draw::rect nwell $x_pocket $y_pocket $well_right 24.6
    draw::rect m1 10.5 [expr {$vdd_y - 0.13}] 18.2 [expr {$vdd_y + 0.13}]
    foreach x_drop {18.0} {
        ctia::flat_via $x_drop $vdd_y
        draw::path m2 0.26 $x_drop $vdd_y $x_drop 16.5
    }
}

# Draw the PMOS cascodes in the corner right of the fold
# Each runs at the unit's width over length in half its size, which leaves its density and so its gate
# voltage as it was. The lower one's source meets the fold's lower row on its left, and the upper one's
# source is on its right, where the fold's upper track ends.
proc ctia::cascodes {} {
    variable pcasc_x
    variable pcasc_y
    lassign $pcasc_y y_right y_left
    draw::mos pcasc_right pfet_01v8 $pcasc_x $y_right 0.5 1 botc 0
    draw::mos pcasc_left pfet_01v8 $pcasc_x $y_left 0.5 1 topc 0
    lassign [ctia::columns $pcasc_x 1 1] x_source x_drain
    lassign [ctia::columns $ctia::fold_x 2 4] c0 c1 c2 c3 c4
    draw::path m1 0.23 $c4 [expr {$y_right + 0.2}] $x_source [expr {$y_right + 0.2}]
    draw::via1 $x_drain [expr {$y_left + 0.4}]

    # Join both gates and take VBPC down to its line under the switches
    draw::path m1 0.23 $pcasc_x [expr {$y_left - 0.57}] $pcasc_x $ctia::vbpc_y
    return [dict create drain $x_drain]
}

# Contact poly to li, with the pads lying along x on a bridge, or along y on a single finger
# Across puts the poly along y and the li along x, for a finger that has a gate close on each side.
proc ctia::poly_li {x y {along x}} {
    if {$along eq "x"} {
        set wide 0.165
        set narrow 0.135
        set li_x 0.165
        set li_y 0.085
    } elseif {$along eq "across"} {
        set wide 0.135
        set narrow 0.165
        set li_x 0.165
        set li_y 0.085
    } else {
        set wide 0.135
        set narrow 0.165
        set li_x 0.085
        set li_y 0.165
    }
    draw::rect poly [expr {$x - $wide}] [expr {$y - $narrow}] [expr {$x + $wide}] [expr {$y + $narrow}]
    draw::square pc $x $y 0.17
    draw::rect li [expr {$x - $li_x}] [expr {$y - $li_y}] [expr {$x + $li_x}] [expr {$y + $li_y}]
}

# Contact li to met1 on a gate line, with a pad no taller than the line's spacing allows
proc ctia::line_mcon {x y} {
    draw::square mcon $x $y 0.17
    draw::rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# Place the T-switches and their guards
# Each column holds one half of a T-switch, its NMOS in a pocket of substrate right above the gate lines
# and its PMOS above that in the well, joined at both ends in met1. The NMOS gates reach down in poly to
# contacts on their lines. The PMOS gates of each switch join above the row and drop on met2 to their
# line. Each guard sits above the middle node of its switch, and drops its gate on met2 too.
proc ctia::switches {} {
    variable tg_x
    variable tg_rows
    lassign $tg_rows y_n y_p
    set switches [dict create]

    # Columns: x, nets left and right, the NMOS gate line and the PMOS gate line
    set columns {}
    set k 0
    foreach {left right n_line p_line} {
        X m_x XFER XFERB m_x INN XFER XFERB INN m_r RST RSTB m_r OUTC RST RSTB
        OUTC m_c CDS CDSB m_c X CDS CDSB
    } {
        lappend columns [expr {$tg_x + $k}] $left $right $n_line $p_line
        incr k
    }
    dict set switches columns $columns

    # Place each half and join its NMOS and PMOS at both ends
    foreach {x left right n_line p_line} $columns {
        draw::mos tg_n_$x nfet_01v8 $x $y_n 0.42 0.15 topc 0 botc 0
        draw::mos tg_p_$x pfet_01v8 $x $y_p 0.42 0.15 topc 0 botc 0
        foreach x_pad [list [expr {$x - 0.22}] [expr {$x + 0.22}]] {
            draw::path m1 0.23 $x_pad $y_n $x_pad $y_p
        }

        # Take the NMOS gate down to its line
        set y_line [ctia::line $n_line]
        draw::rect poly [expr {$x - 0.075}] $y_line [expr {$x + 0.075}] [expr {$y_n - 0.2}]
        ctia::poly_li $x $y_line y
        ctia::line_mcon $x $y_line

        # Contact the PMOS gate above its diffusion
        set y_contact [expr {$y_p + 0.53}]
        draw::rect poly [expr {$x - 0.075}] [expr {$y_p + 0.2}] [expr {$x + 0.075}] $y_contact
        draw::row::gate_contact $x $y_contact
    }

    # Join the nodes between neighbouring columns in li at both rows
    # The li covers the whole gap, so that a riser can leave it above the ends of the pads.
    foreach {x left right n_line p_line} [lrange $columns 0 end-5] {
        foreach y_row [list $y_n $y_p] {
            draw::rect li [expr {$x + 0.22 - 0.085}] [expr {$y_row - 0.25}] [expr {$x + 0.78 + 0.085}] [expr {$y_row + 0.25}]
        }
    }

    # Join each switch's PMOS gates and drop them to their line
    # A tap steps aside from the contacts on the neighbouring lines.
    set y_contact [expr {$y_p + 0.53}]
    foreach {pair x_tap} {0 22.7 2 24.66 4 26.7} {
        set x_first [lindex $columns [expr {$pair * 5}]]
        set p_line [lindex $columns [expr {$pair * 5 + 4}]]
        draw::path m1 0.23 $x_first $y_contact [expr {$x_first + 1.0}] $y_contact
        draw::via1 $x_first $y_contact
        set y_line [ctia::line $p_line]
        draw::path m2 0.14 $x_first $y_contact $x_first 19.0 $x_tap 19.0 $x_tap $y_line
        ctia::flat_via $x_tap $y_line
        draw::rect m2 [expr {$x_tap - 0.13}] $y_line [expr {$x_tap + 0.13}] 19.0
    }

    # Place the guards over the middle nodes and contact each gate left of its centre
    # The offset keeps the contact's li clear of the VREF riser on the right.
    set y_guard 22.35
    foreach {pair line} {0 XFER 2 RST 4 CDS} {
        set x_middle [expr {[lindex $columns [expr {$pair * 5}]] + 0.5}]
        set x_guard [expr {$x_middle + 0.22}]
        draw::mos guard_$pair pfet_01v8 $x_guard $y_guard 0.42 0.15 topc 0 botc 0
        set x_gate [expr {$x_guard - 0.12}]
        set y_gate [expr {$y_guard + 0.53}]
        draw::rect poly [expr {$x_guard - 0.075}] [expr {$y_guard + 0.2}] [expr {$x_guard + 0.075}] $y_gate
        draw::row::gate_contact $x_gate $y_gate
        draw::via1 $x_gate $y_gate
        set y_line [ctia::line $line]
        draw::path m2 0.14 $x_gate $y_gate $x_gate $y_line
        ctia::flat_via $x_gate $y_line

        # Fill the line between the tap and the next column's contact
        draw::rect m1 [expr {$x_gate - 0.16}] [expr {$y_line - 0.115}] [expr {$x_gate + 0.5}] [expr {$y_line + 0.115}]

        # Lift the middle node to the guard's left end
        draw::rect li [expr {$x_middle - 0.085}] $y_p [expr {$x_middle + 0.085}] $y_guard
        dict set switches guard_$pair [list $x_guard $y_guard]
    }
    return $switches
}

# Bring the bias lines from their drops to the devices
proc ctia::bias_routes {fold mirror} {
    variable bias_via_x
    variable vbp_y
    variable vbpc_y
    variable pcasc_x
    variable ncasc_x
    set rows [dict create {*}$ctia::bias_rows]

    # Take VBP from the fold's gap down and along under the switches
    set y_gap [dict get $fold y_gap]
    draw::mcon 22.6 $y_gap
    draw::path m1 0.14 22.6 $y_gap 22.6 $vbp_y 29.3 $vbp_y
    ctia::flat_via 29.3 $vbp_y
    draw::path m2 0.14 29.3 $vbp_y 29.3 [dict get $rows VBP] $bias_via_x [dict get $rows VBP]

    # Take VBPC from the PMOS cascodes along under the switches
    draw::path m1 0.14 $pcasc_x $vbpc_y 28.6 $vbpc_y
    ctia::flat_via 28.6 $vbpc_y
    draw::path m2 0.14 28.6 $vbpc_y 28.6 [dict get $rows VBPC] $bias_via_x [dict get $rows VBPC]

    # Take VBN from the end of the tail's li to its pad
    # The li stops short of the selection switches, and met2 carries VBN over them.
    set y_vbn [expr {$ctia::tail_y - 1.3}]
    draw::mcon $ctia::vbn_x $y_vbn
    draw::via1 $ctia::vbn_x $y_vbn 0.26
    draw::path m2 0.14 $ctia::vbn_x $y_vbn $bias_via_x $y_vbn

    # Contact the NMOS cascodes' gate plate and take VBNC to its pad
    set y_plate [dict get $mirror plate_y]
    ctia::poly_li $ncasc_x $y_plate
    draw::mcon $ncasc_x $y_plate
    draw::path m1 0.23 $ncasc_x $y_plate $bias_via_x $y_plate
    draw::via1 $bias_via_x $y_plate
    draw::path m2 0.14 $bias_via_x $y_plate $bias_via_x [dict get $rows VBNC]
}

# Join the nets of the switches, the cascodes, the pair and the MIMs
proc ctia::routes {pair mirror switches} {
    variable pcasc_x
    variable pcasc_y
    variable tg_rows
    variable drops
    lassign $tg_rows y_n y_p
    set columns [dict get $switches columns]
    set x_first [lindex $columns 0]
    set x_last [lindex $columns end-4]
    set y_plate [dict get $mirror plate_y]
    lassign [ctia::columns $pcasc_x 1 1] x_pcasc_source x_pcasc_drain
    lassign $pcasc_y y_pcasc_right y_pcasc_left
    lassign $ctia::mirror_rows y_left y_right

    # Tie the mirror's gate plate to the upper PMOS cascode's drain and the left NMOS cascode's drain
    ctia::poly_li $x_pcasc_source $y_plate
    draw::mcon $x_pcasc_source $y_plate
    draw::path m1 0.23 $x_pcasc_source [expr {$y_pcasc_left + 0.25}] $x_pcasc_source $y_plate
    set x_tie 26.2
    ctia::poly_li $x_tie $y_plate
    draw::mcon $x_tie $y_plate
    set x_cascode [dict get $mirror cascode_drain]
    draw::path m1 0.14 $x_cascode [expr {$y_left - 0.25}] $x_cascode 27.4 $x_tie 27.4 $x_tie $y_plate

    # Join X across the switches in li between the rows and drop it to CX's pad
    # The line rises in li into the PMOS pads at both ends, clear of VBP's met1 beside the first column.
    set y_gap [expr {($y_n + $y_p) / 2.0}]
    set x_left [expr {$x_first - 0.22}]
    set x_right [expr {$x_last + 0.22}]
    draw::rect li [expr {$x_left - 0.085}] [expr {$y_gap - 0.085}] [expr {$x_right + 0.085}] [expr {$y_gap + 0.085}]
    foreach x_end [list $x_left $x_right] {
        draw::rect li [expr {$x_end - 0.085}] $y_gap [expr {$x_end + 0.085}] [expr {$y_p - 0.15}]
    }
    lassign [dict get $drops X] x_drop y_drop
    draw::via1 $x_right $y_drop
    draw::rect m2 [expr {$x_right - 0.16}] [expr {$y_drop - 0.185}] $x_drop [expr {$y_drop + 0.185}]

    # Lift INN and OUTC from their middle nodes above the PMOS gate contacts
    set y_lift [expr {$y_p + 0.53}]
    foreach {node x_node y_top} [list INN [expr {$x_first + 1.5}] 27.2 OUTC [expr {$x_first + 3.5}] $ctia::outc_y] {
        draw::rect li [expr {$x_node - 0.085}] $y_p [expr {$x_node + 0.085}] $y_lift
        draw::mcon $x_node $y_lift
        draw::path m1 0.23 $x_node $y_lift $x_node $y_top
        dict set lifts $node $x_node
    }

    # Take INN to its pad on met2, and on met2 from the top of its lift to the pair
    # The lift climbs in met1 under every met2 track it crosses.
    set x_inn [dict get $lifts INN]
    lassign [dict get $drops INN] x_drop y_drop
    draw::via1 $x_inn $y_drop
    draw::path m2 0.14 $x_inn $y_drop $x_drop $y_drop
    lassign [dict get $pair inn] x_pair_inn y_pair_inn
    draw::via1 $x_inn $y_pair_inn
    draw::path m2 0.14 $x_inn $y_pair_inn $x_pair_inn $y_pair_inn
    draw::via1 $x_pair_inn $y_pair_inn

    # Take OUTC from the lower PMOS cascode onto Cint's bottom-plate strip
    # The cascode's run steps right of the fold's via on the upper cascode's source.
    set y_outc 24.3
    set x_step 22.5
    draw::via1 $x_pcasc_drain $y_pcasc_right
    draw::path m2 0.14 $x_pcasc_drain $y_pcasc_right $x_step $y_pcasc_right $x_step $y_outc 23.7 $y_outc
    draw::via2 23.7 $y_outc

    # Take OUTC from the switches over to the selection switches
    # OUTC leaves the switches at the top of its lift, clear of INN's run to its pad below.
    set x_outc [dict get $lifts OUTC]
    draw::via1 $x_outc $ctia::outc_y
    draw::path m2 0.14 $x_outc $ctia::outc_y [expr {[lindex $ctia::select_x 0] + 0.22}] $ctia::outc_y

    # Bring the pixel's OUTC line along the top onto the strip and on to the selection switches
    # The line rises from the pixel's corner to run 1.9 um above INN's run to the pair, because the two
    # side by side would add to Cint.
    set y_line 29.1
    set y_strip 28.5
    draw::path m2 0.14 9.5 27.8 9.7 27.8 9.7 $y_line [expr {[lindex $ctia::select_x 0] + 0.22}] $y_line
    draw::path m2 0.14 23.7 $y_line 23.7 $y_strip
    draw::via2 23.7 $y_strip

    # Tie each guard's far end to the VREF line above the guards
    # The line ends left of INN's pad and reaches the VREF riser at the right edge below it.
    set y_vref 23.25
    set xs {}
    foreach column {0 2 4} {
        lassign [dict get $switches guard_$column] x_guard y_guard
        set x_pad [expr {$x_guard + 0.22}]
        set x_rise [expr {$x_guard + 0.38}]
        draw::rect li [expr {$x_pad - 0.085}] [expr {$y_guard - 0.085}] [expr {$x_rise + 0.085}] [expr {$y_guard + 0.085}]
        draw::rect li [expr {$x_rise - 0.085}] $y_guard [expr {$x_rise + 0.085}] $y_vref
        draw::mcon $x_rise $y_vref
        draw::via1 $x_rise $y_vref 0.26
        lappend xs $x_rise
    }
    set x_end [lindex $xs end]
    draw::path m2 0.14 [lindex $xs 0] $y_vref $x_end $y_vref $x_end $ctia::vref_drop_y $ctia::vref_x $ctia::vref_drop_y
    draw::rect m2 [expr {$x_end - 0.13}] [expr {$ctia::vref_drop_y - 0.07}] [expr {$x_end + 0.13}] $y_vref

    # Tie CX's bottom-plate strip to the VREF line
    set x_cx 24.35
    draw::via2 $x_cx 21.9
    draw::path m2 0.14 $x_cx 21.9 $x_cx $y_vref [lindex $xs 0] $y_vref

    # Bring VREF to the pair's gates
    # It leaves the pair in li under the mirror's met1, rises to met1 past the tail's gate contacts and
    # drops onto the VREF line through the gap in OUTC's met2.
    lassign [dict get $pair vref] x_vref_gate y_vref_gate
    set y_cross 24.6
    set x_turn 20.6
    set x_up 22.0
    set x_down 24.2
    draw::rect li $x_vref_gate [expr {$y_vref_gate - 0.085}] [expr {$x_turn + 0.085}] [expr {$y_vref_gate + 0.085}]
    draw::rect li [expr {$x_turn - 0.085}] [expr {$y_cross - 0.085}] [expr {$x_turn + 0.085}] $y_vref_gate
    draw::rect li $x_turn [expr {$y_cross - 0.085}] [expr {$x_up + 0.085}] [expr {$y_cross + 0.085}]
    draw::mcon $x_up $y_cross
    draw::path m1 0.14 $x_up $y_cross $x_down $y_cross
    draw::via1 $x_down $y_cross 0.26
    draw::path m2 0.14 $x_down $y_cross $x_down $y_vref
}

# Draw the load and column switches and bring SELC and SELCB to them from the range latch
# The PMOS row in the well and the NMOS row above it both read load, OUTC and COL from left to right, so
# the three columns join straight up in met1. Their gates cross between the rows: a poly jog ties the load
# PMOS to the column NMOS on SELC, and li ties the column PMOS to the load NMOS on SELCB.
proc ctia::selection {} {
    variable select_x
    variable select_rows
    variable selc_y
    variable selcb_y
    variable col_y
    variable drops
    lassign $select_x x_load x_column
    lassign $select_rows y_p y_n
    set x_left [expr {$x_load - 0.22}]
    set x_middle [expr {$x_load + 0.22}]
    set x_right [expr {$x_column + 0.22}]

    # Place the devices
    draw::mos load_p pfet_01v8 $x_load $y_p 1 0.15 topc 0 botc 0
    draw::mos column_p pfet_01v8 $x_column $y_p 1 0.15 topc 0 botc 0
    draw::mos load_n nfet_01v8 $x_load $y_n 0.42 0.15 topc 0 botc 0
    draw::mos column_n nfet_01v8 $x_column $y_n 0.42 0.15 topc 0 botc 0
    draw::rect nwell [expr {$x_load - 0.545}] 24.5 $ctia::well_right [expr {$y_p + 0.68}]

    # Tie the load PMOS to the column NMOS on SELC with a poly jog out to its contact
    set y_gate_top [expr {$y_p + 0.63}]
    set y_n_bottom [expr {$y_n - 0.34}]
    set x_selc 29.3
    draw::rect poly [expr {$x_load - 0.075}] $y_gate_top [expr {$x_load + 0.075}] [expr {$selc_y + 0.075}]
    draw::rect poly [expr {$x_load - 0.075}] [expr {$selc_y - 0.075}] $x_selc [expr {$selc_y + 0.075}]
    draw::rect poly [expr {$x_column - 0.075}] [expr {$selc_y - 0.075}] [expr {$x_column + 0.075}] $y_n_bottom
    ctia::poly_li $x_selc $selc_y
    ctia::line_mcon $x_selc $selc_y
    draw::via1 $x_selc $selc_y 0.26

    # Tie the column PMOS to the load NMOS on SELCB in li under the columns
    set y_low [expr {$y_p + 0.82}]
    set x_selcb [expr {$x_left - 0.45}]
    draw::rect poly [expr {$x_column - 0.075}] $y_gate_top [expr {$x_column + 0.075}] $y_low
    ctia::poly_li $x_column $y_low across
    draw::rect poly [expr {$x_load - 0.075}] $selcb_y [expr {$x_load + 0.075}] $y_n_bottom
    ctia::poly_li $x_load $selcb_y across
    draw::rect li [expr {$x_middle - 0.085}] [expr {$y_low - 0.085}] $x_column [expr {$y_low + 0.085}]
    draw::rect li [expr {$x_middle - 0.085}] [expr {$y_low - 0.085}] [expr {$x_middle + 0.085}] [expr {$selcb_y + 0.085}]
    draw::rect li $x_selcb [expr {$selcb_y - 0.085}] [expr {$x_middle + 0.085}] [expr {$selcb_y + 0.085}]
    draw::mcon $x_selcb $selcb_y
    draw::via1 $x_selcb $selcb_y 0.26

    # Bring SELC and SELCB up from the latch beside the fold and across to their contacts
    # Both pass under the fold's left track in met1, over the upper PMOS cascode's gate.
    set y_top 16.93
    set x_up_selc 21.62
    set x_up_selcb 21.2
    set y_under {22.95 24.1}
    draw::path m2 0.14 20.535 $y_top 20.535 17.4 $x_up_selc 17.4 $x_up_selc [lindex $y_under 0]
    draw::path m2 0.14 $x_up_selc [lindex $y_under 1] $x_up_selc $selc_y $x_selc $selc_y
    draw::path m2 0.14 18.845 $y_top 18.845 18.95 $x_up_selcb 18.95 $x_up_selcb [lindex $y_under 0]
    draw::path m2 0.14 $x_up_selcb [lindex $y_under 1] $x_up_selcb $selcb_y $x_selcb $selcb_y
    foreach x_under [list $x_up_selc $x_up_selcb] {
        draw::path m1 0.14 $x_under [lindex $y_under 0] $x_under [lindex $y_under 1]
        foreach y_via $y_under {
            draw::via1 $x_under $y_via 0.26
        }
    }

    # Join the rows in each column
    foreach x_link [list $x_left $x_middle $x_right] {
        draw::path m1 0.23 $x_link $y_p $x_link $y_n
    }

    # Take the load from the PMOS row to Cload's pad
    lassign [dict get $drops load] x_drop y_drop
    set y_load 24.28
    draw::via1 $x_left $y_load 0.26
    draw::path m2 0.14 $x_left $y_load $x_drop $y_load

    # Join OUTC to the pixel's OUTC line and to the right NMOS cascode's drain
    set x_cascode [expr {$ctia::ncasc_x + 0.645}]
    lassign $ctia::mirror_rows y_left y_right
    draw::via1 $x_middle $y_n 0.26
    draw::via1 $x_cascode $y_right
    draw::path m2 0.14 $x_middle $y_n $x_middle $y_right $x_cascode $y_right

    # Take COL from its track along the top edge down beside the switches
    set x_col 29.25
    draw::path m1 0.23 $x_right $y_n $x_col $y_n
    draw::via1 $x_col $y_n 0.26
    draw::path m2 0.14 9.5 $col_y $x_col $col_y $x_col $y_n
}

proc ctia::draw {x y} {
    draw::origin $x $y
    ctia::capacitors
    ctia::well
    set fold [ctia::fold]
    set pair [ctia::pair]
    set tail [ctia::tail $pair]
    set mirror [ctia::mirror]
    ctia::cascodes
    set switches [ctia::switches]
    ctia::bias_routes $fold $mirror
    ctia::routes $pair $mirror $switches
    ctia::selection
    draw::origin 0 0
}
