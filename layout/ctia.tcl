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
    # A met3 pad there keeps 1.34 um from every capm. The drops of the top plates take the near column
    # and the bias lines the far one.
    variable drops {load {28.85 17.3} X {28.85 20.4} INN {28.85 23.7}}

    # Bias lines as met5 rows, centred on y
    # They cross the pixel along its rows, because the MIMs leave no met3 free where a column line could
    # come down into the CTIA. VBP keeps 1.6 um from the detector pad of the pixel above.
    variable bias_rows {VBN 18.4 VBNC 21.6 VBPC 24.8 VBP 28.0}
    variable bias_x 29.36
    variable bias_drop_x 29.55

    # Where VREF reaches the column and INN's riser ends
    variable vref_x 29.55
    variable vref_drop_y 17.3
    variable inn_x 24.52
    variable inn_y 24.5

    # Fold rows and the pair above them, on one finger pitch
    variable fold_x 15.4
    variable fold_rows {20.45 23.1}
    variable vdd_y 19.15
    variable pair_y 26.0

    # Tail right of the pair, and the mirror along the top edge
    variable tail_x 23.635
    variable tail_y 26.0
    variable mirror_x 18.235
    variable mirror_y 28.8

    # Cascodes: the PMOS pair stacked right of the fold, the NMOS pair right of the mirror
    variable pcasc_x 21.44
    variable pcasc_y {20.5 23.05}
    variable ncasc_x {27.24 29.09}
    variable ncasc_y 26.85

    # Well edge at the right, and the pocket of substrate cut from it for the NMOS switches
    variable well_right 29.1
    variable pocket {25.6 20.5}

    # T-switch chains, NMOS in the pocket and PMOS above it
    variable chain_x 26.0
    variable chain_y {19.3 21.0}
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
        set y_tie [expr {($y1 + $y2) / 2.0}]
        draw::rect m3 [expr {$x2 - 0.1}] [expr {$y_tie - 0.25}] [expr {$x2 + 0.62}] [expr {$y_tie + 0.25}]
        draw::path m4 0.33 [expr {$x2 - 0.5}] $y_tie [expr {$x2 + 0.38}] $y_tie
        draw::square via3 [expr {$x2 + 0.38}] $y_tie 0.2
        draw::square m4 [expr {$x2 + 0.38}] $y_tie 0.33
    }

    # Tie Cload's bottom plate to the SFD MIM's VSS strip
    lassign [dict get $plates cload] x1 y1 x2 y2
    draw::rect m4 23.0 [expr {$y1 + 1.0}] 23.7 [expr {$y1 + 1.5}]

    # Take the top plates of Cload, CX and Cint right to their drops
    foreach {name net} {cload load cx X cint INN} {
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
    variable bias_drop_x
    foreach {line y} $bias_rows {
        draw::rect m5 0 [expr {$y - 0.8}] $size [expr {$y + 0.8}]
        draw::rect m4 [expr {$bias_x - 0.59}] [expr {$y - 0.59}] [expr {$bias_x + 0.59}] [expr {$y + 0.59}]
        draw::square via4 $bias_x $y 0.8
        ctia::drop $bias_drop_x $y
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
    draw::rect li [expr {[lindex $fingers 0] - 0.165}] [expr {$y_gap - 0.085}] 23.085 [expr {$y_gap + 0.085}]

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
    draw::mos pair nfet_01v8 $fold_x $pair_y 1.5 2 nf 4 topc 0 botc 0
    set columns [ctia::columns $fold_x 2 4]
    lassign [ctia::fingers $fold_x 2 4] f0 f1 f2 f3
    set y_bottom [expr {$pair_y - 0.75}]
    set y_top [expr {$pair_y + 0.75}]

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

# Draw the tail as two fingers of twice the unit's width, with VBN contacted below
# Its drain is on the outer columns, so that its source can rise through the mirror to the VSS rail.
proc ctia::tail {pair} {
    variable tail_x
    variable tail_y
    draw::mos tail nfet_01v8 $tail_x $tail_y 2 2 nf 2 topc 0
    lassign [ctia::columns $tail_x 2 2] c0 c1 c2

    # Join the pair's sources to the tail's drains
    set y_track [expr {$tail_y + 0.5}]
    set xs [list [lindex [dict get $pair columns] 1] [lindex [dict get $pair columns] 3] $c0 $c2]
    foreach x_member $xs {
        draw::via1 $x_member $y_track
    }
    draw::path m2 0.26 [lindex $xs 0] $y_track [lindex $xs end] $y_track

    # Run the source up to the VSS rail
    draw::rect m1 [expr {$c1 - 0.115}] $tail_y [expr {$c1 + 0.115}] 29.85
    return [dict create columns [list $c0 $c1 $c2] gate_y [expr {$tail_y - 1.28}]]
}

# Draw the sink mirror as two long fingers on a shared VSS source, along the top edge
# Each finger takes one gate contact below, and the contacts join in li, so met1 can cross the mirror.
proc ctia::mirror {} {
    variable mirror_x
    variable mirror_y
    draw::mos mirror nfet_01v8 $mirror_x $mirror_y 0.5 8 nf 2 topc 0 botc 0
    lassign [ctia::columns $mirror_x 8 2] c0 c1 c2
    lassign [ctia::fingers $mirror_x 8 2] f0 f1
    set y_gate [expr {$mirror_y - 0.6}]
    foreach x_contact [list [expr {$f0 - 2.0}] [expr {$f1 + 2.0}]] {
        draw::rect poly [expr {$x_contact - 0.2}] [expr {$y_gate - 0.165}] [expr {$x_contact + 0.2}] [expr {$mirror_y - 0.25}]
        draw::square pc $x_contact $y_gate 0.17
    }
    draw::rect li [expr {$f0 - 2.165}] [expr {$y_gate - 0.085}] [expr {$f1 + 2.165}] [expr {$y_gate + 0.085}]

    # Run the source up to the VSS rail and tap the substrate under the rail
    # The tap keeps 0.4 um from the implant of the pixel above.
    draw::rect m1 [expr {$c1 - 0.115}] $mirror_y [expr {$c1 + 0.115}] 29.85
    draw::tap p 12.0 29.32 26.3 29.61
    foreach x_tap {12.5 16.0 20.0 25.0} {
        draw::mcon $x_tap 29.465
        draw::rect m1 [expr {$x_tap - 0.145}] 29.32 [expr {$x_tap + 0.145}] 29.85
    }
    return [dict create columns [list $c0 $c1 $c2] gate_y $y_gate]
}

# Draw the well of the PMOS below the pair and the VDD rail that feeds the fold
# The well joins the range latch's well under the gate lines, so the latch's tap holds it. The rail
# takes VDD from the latch's rail on met2 between the gate lines.
proc ctia::well {} {
    variable vdd_y
    variable well_right
    variable pocket
    lassign $pocket x_pocket y_pocket
    draw::rect nwell 10.45 16.8 $x_pocket 24.41
    draw::rect nwell $x_pocket $y_pocket $well_right 24.41
    draw::rect m1 10.5 [expr {$vdd_y - 0.13}] 18.2 [expr {$vdd_y + 0.13}]
    foreach x_drop {11.5 16.3} {
        ctia::flat_via $x_drop $vdd_y
        draw::path m2 0.26 $x_drop $vdd_y $x_drop 16.5
    }
}

# Draw the cascodes
# Each runs at the unit's width over length in half its size, which leaves their density and so their
# gate voltage as it was.
proc ctia::cascodes {} {
    variable pcasc_x
    variable pcasc_y
    variable ncasc_x
    variable ncasc_y
    lassign $pcasc_y y_right y_left
    draw::mos pcasc_right pfet_01v8 $pcasc_x $y_right 0.5 1 botc 0
    draw::mos pcasc_left pfet_01v8 $pcasc_x $y_left 0.5 1 topc 0
    lassign $ncasc_x x_right x_left
    draw::mos ncasc_right nfet_01v8 $x_right $ncasc_y 0.5 1 botc 0
    draw::mos ncasc_left nfet_01v8 $x_left $ncasc_y 0.5 1 botc 0
}

# Draw a chain of 0.42/0.15 switches on one diffusion
# The diffusion starts at x and is centred on y. Nodes names each diffusion region in turn, and the
# gates between them take their contacts separately. It returns the x of every region and every gate.
proc ctia::chain {kind x y nodes} {
    set count [expr {[llength $nodes] - 1}]
    set x_end [expr {$x + 0.58 + $count * 0.43 - 0.28}]
    draw::rect [expr {$kind eq "n" ? "ndiff" : "pdiff"}] $x [expr {$y - 0.21}] $x_end [expr {$y + 0.21}]
    set regions {}
    set gates {}
    for {set k 0} {$k <= $count} {incr k} {
        set x_region [draw::snap [expr {$x + 0.145 + $k * 0.43}]]
        lappend regions $x_region
        draw::square [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}] $x_region $y 0.17
        draw::rect li [expr {$x_region - 0.085}] [expr {$y - 0.165}] [expr {$x_region + 0.085}] [expr {$y + 0.165}]
        if {$k < $count} {
            set x_gate [draw::snap [expr {$x_region + 0.215}]]
            lappend gates $x_gate
            draw::rect poly [expr {$x_gate - 0.075}] [expr {$y - 0.34}] [expr {$x_gate + 0.075}] [expr {$y + 0.34}]
        }
    }
    return [dict create regions $regions gates $gates]
}

# Contact a gate, or two neighbouring gates on a poly bridge, at a height beside the diffusion
# A bridged pair takes its contact over the region between its gates.
proc ctia::gate_at {chain y first second y_contact} {
    set gates [dict get $chain gates]
    set x_first [lindex $gates $first]
    if {$second eq ""} {
        set x_contact $x_first
        set x_last $x_first
    } else {
        set x_contact [lindex [dict get $chain regions] $second]
        set x_last [lindex $gates $second]
    }
    set x1 [expr {$x_first - 0.075}]
    set x2 [expr {$x_last + 0.075}]

    # Run the fingers out to the bridge and the bridge out to the contact
    # The bridge keeps 0.075 um from the diffusion.
    set sign [expr {$y_contact > $y ? 1 : -1}]
    set y_near [expr {$y + $sign * 0.285}]
    foreach x_gate [list $x_first $x_last] {
        draw::rect poly [expr {$x_gate - 0.075}] [expr {min($y, $y_near + $sign * 0.1)}] [expr {$x_gate + 0.075}] [expr {max($y, $y_near + $sign * 0.1)}]
    }
    draw::rect poly $x1 [expr {min($y_near, $y_contact)}] $x2 [expr {max($y_near, $y_contact)}]
    return $x_contact
}

# Contact poly to li, with the pads lying along x on a bridge, or along y on a single finger
proc ctia::poly_li {x y {along x}} {
    if {$along eq "x"} {
        set wide 0.165
        set narrow 0.135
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

# Place the switches
# The NMOS halves of the three T-switches share one diffusion in a pocket of substrate right above the
# gate lines, and their gates reach down in poly to contacts on their lines. The PMOS halves share one
# diffusion right above them in the well, with the same regions, so each node joins its pair in li.
# The guards sit left of the pocket and reach their lines the same way.
proc ctia::switches {} {
    variable chain_x
    variable chain_y
    set switches [dict create]
    lassign $chain_y y_n y_p

    # Draw the two T-switch chains
    set nodes {INN m_r OUTC m_c X m_x INN}
    set n_chain [ctia::chain n $chain_x $y_n $nodes]
    set p_chain [ctia::chain p $chain_x $y_p $nodes]
    dict set switches n_chain $n_chain
    dict set switches p_chain $p_chain
    foreach x_region [dict get $n_chain regions] {
        draw::rect li [expr {$x_region - 0.085}] $y_n [expr {$x_region + 0.085}] $y_p
    }

    # Take the NMOS gates down to their lines
    foreach {line first second} {RST 0 1 CDS 2 3 XFER 4 5} {
        set y_line [ctia::line $line]
        set x_contact [ctia::gate_at $n_chain $y_n $first $second $y_line]
        ctia::poly_li $x_contact $y_line
        ctia::line_mcon $x_contact $y_line
    }

    # Contact the PMOS gates above their diffusion and drop each on met2 to its line
    # A tap can't share its x with a contact on the next line, so each drop steps aside first.
    set y_contact [expr {$y_p + 0.53}]
    foreach {line first second x_tap y_step} {RSTB 0 1 27.1 17.9 CDSB 2 3 26.95 18.75 XFERB 4 5 28.8 18.5} {
        set x_contact [ctia::gate_at $p_chain $y_p $first $second $y_contact]
        draw::row::gate_contact $x_contact $y_contact
        draw::via1 $x_contact $y_contact
        set y_line [ctia::line $line]
        draw::path m2 0.14 $x_contact $y_contact $x_contact $y_step $x_tap $y_step $x_tap $y_line
        ctia::flat_via $x_tap $y_line
        draw::rect m2 [expr {$x_tap - 0.13}] $y_line [expr {$x_tap + 0.13}] $y_step
        dict set switches $line $x_contact
    }

    # Draw the guards of the reset and sample switches as one chain on VREF, and the transfer guard
    set guards [ctia::chain p 22.6 19.7 {m_r VREF m_c}]
    dict set switches guards $guards
    foreach {line first} {RST 0 CDS 1} {
        set y_line [ctia::line $line]
        set x_contact [ctia::gate_at $guards 19.7 $first "" $y_line]
        ctia::poly_li $x_contact $y_line y
        ctia::line_mcon $x_contact $y_line
    }
    set guard_x [ctia::chain p 24.1 19.7 {m_x VREF}]
    dict set switches guard_x $guard_x
    set y_line [ctia::line XFER]
    set x_contact [ctia::gate_at $guard_x 19.7 0 "" $y_line]
    ctia::poly_li $x_contact $y_line y
    ctia::line_mcon $x_contact $y_line

    # Place the inverter's PMOS, the load switch's PMOS and the column switch's PMOS
    foreach {name x w} {select_p 26.3 0.42 load_p 27.3 0.42 column_p 28.4 1} {
        dict set switches $name [draw::mos $name pfet_01v8 $x 23.5 $w 0.15 botc 0]
    }

    # Place the inverter's NMOS, the load switch's NMOS and the column switch's NMOS
    foreach {name x} {select_n 27.31 load_n 28.31 column_n 29.31} {
        dict set switches $name [draw::mos $name nfet_01v8 $x 28.6 0.42 0.15 topc 0]
    }
    return $switches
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
    draw::origin 0 0
}
