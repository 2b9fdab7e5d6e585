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

proc ctia::draw {x y} {
    draw::origin $x $y
    ctia::capacitors
    draw::origin 0 0
}
