# Drawing helpers for the pixel leaves

namespace eval draw {
    variable defs [dict create]
    variable origin {0 0}

    # Leaves drawn into the pixel paint their pins without labels, so that only the pixel's ports are named
    variable labels 1
}

# Move the origin that every leaf draws from
proc draw::origin {x y} {
    variable origin
    set origin [list $x $y]
}

# Set the box in um from the origin
proc draw::box {x1 y1 x2 y2} {
    variable origin
    lassign $origin ox oy
    set corners {}
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        lappend corners [draw::snap [expr {$x + $ox}]]um [draw::snap [expr {$y + $oy}]]um
    }
    magic::box values {*}$corners
}

# Paint one rectangle
proc draw::rect {layer x1 y1 x2 y2} {
    draw::box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    magic::paint $layer
}

# Paint a Manhattan path through the points, squared off at every end
proc draw::path {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} {
            break
        }
        draw::rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Paint a square centred on a point
proc draw::square {layer x y size} {
    set half [expr {$size / 2.0}]
    draw::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Connect li to met1
proc draw::mcon {x y} {
    draw::square li $x $y 0.17
    draw::square mcon $x $y 0.17
    draw::square m1 $x $y 0.29
}

# Connect met1 to met2
# A width of 0.26 um leaves the pads their 0.03 um only above and below the via.
proc draw::via1 {x y {width 0.32}} {
    set half [expr {$width / 2.0}]
    draw::rect m1 [expr {$x - $half}] [expr {$y - 0.16}] [expr {$x + $half}] [expr {$y + 0.16}]
    draw::rect m2 [expr {$x - $half}] [expr {$y - 0.16}] [expr {$x + $half}] [expr {$y + 0.16}]
    draw::square via1 $x $y 0.26
}

# Contact poly up to met1
proc draw::poly_contact {x y} {
    draw::square poly $x $y 0.33
    draw::square pc $x $y 0.17
    draw::rect li [expr {$x - 0.085}] [expr {$y - 0.175}] [expr {$x + 0.085}] [expr {$y + 0.175}]
    draw::square mcon $x $y 0.17
    draw::rect m1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
}

# Connect met2 to met3
proc draw::via2 {x y} {
    draw::square m2 $x $y 0.37
    draw::square m3 $x $y 0.37
    draw::square via2 $x $y 0.28
}

# Connect met3 to met4
proc draw::via3 {x y} {
    draw::square m3 $x $y 0.38
    draw::square m4 $x $y 0.33
    draw::square via3 $x $y 0.32
}

# Draw a tap strip of contacts along its longer side
# The diffusion reaches 0.12 um past the end contacts, as licon.7 asks.
proc draw::tap {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    draw::rect $diffusion $x1 $y1 $x2 $y2
    set horizontal [expr {($x2 - $x1) >= ($y2 - $y1)}]
    if {$horizontal} {
        set length [expr {$x2 - $x1 - 0.24}]
        set centre [expr {($y1 + $y2) / 2.0}]
        set start [expr {$x1 + 0.12}]
    } else {
        set length [expr {$y2 - $y1 - 0.24}]
        set centre [expr {($x1 + $x2) / 2.0}]
        set start [expr {$y1 + 0.12}]
    }
    set count [expr {int(($length + 0.17) / 0.34)}]
    set margin [expr {($length - ($count * 0.34 - 0.17)) / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set along [draw::snap [expr {$start + $margin + 0.085 + $i * 0.34}]]
        if {$horizontal} {
            draw::square $contact $along $centre 0.17
        } else {
            draw::square $contact $centre $along 0.17
        }
    }
    if {$horizontal} {
        draw::rect li [expr {$x1 + 0.04}] [expr {$centre - 0.085}] [expr {$x2 - 0.04}] [expr {$centre + 0.085}]
    } else {
        draw::rect li [expr {$centre - 0.085}] [expr {$y1 + 0.04}] [expr {$centre + 0.085}] [expr {$y2 - 0.04}]
    }
}

# Round to the 5 nm grid
proc draw::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Place a kit MOS of one finger centred on a point
# It returns the x of the met1 columns on both diffusions and the y of the gate pads above and below.
# Without a guard ring the generator paints only the well around the device, so each leaf draws its taps.
proc draw::mos {name device x y w l args} {
    set generator sky130::sky130_fd_pr__${device}
    set parameters [${generator}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters guard 0
    foreach {key value} $args {
        dict set parameters $key $value
    }

    # Offset the origin by half the difference of the gate ends
    # The generator centres the device on its extent, so a missing gate contact at one end moves the gate.
    if {$device eq "pfet_01v8"} {
        set gate_to_contact 0.32
    } else {
        set gate_to_contact 0.275
    }
    set ends {}
    foreach side {topc botc} {
        if {[dict get $parameters $side]} {
            lappend ends [expr {$w / 2.0 + $gate_to_contact + 0.165}]
        } else {
            lappend ends [expr {$w / 2.0 + 0.13}]
        }
    }
    lassign $ends upper lower
    draw::place $name $generator $parameters $x [expr {$y + ($upper - $lower) / 2.0}] 0

    # Find the pins as the generator draws them
    set offset [expr {$l / 2.0 + 0.145}]
    return [dict create \
        left [draw::snap [expr {$x - $offset}]] right [draw::snap [expr {$x + $offset}]] \
        gate_top [draw::snap [expr {$y + $w / 2.0 + $gate_to_contact}]] \
        gate_bottom [draw::snap [expr {$y - $w / 2.0 - $gate_to_contact}]]]
}

# Place a kit MIM and return its capm in um
# Orientation h mirrors it left to right, which puts the bottom-plate contact on the left.
proc draw::mim {name x y w l {orientation 0}} {
    set generator sky130::sky130_fd_pr__cap_mim_m3_1
    set parameters [${generator}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    set def [draw::place $name $generator $parameters $x $y $orientation]
    set plate {}
    foreach value [magic::cellname list property $def FIXED_BBOX] {
        lappend plate [magic::i2u $value]
    }
    lassign $plate x1 y1 x2 y2
    if {$orientation eq "h"} {
        set plate [list [expr {$x - $x2}] [expr {$y + $y1}] [expr {$x - $x1}] [expr {$y + $y2}]]
    } else {
        set plate [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    }
    lassign $plate x1 y1 x2 y2
    return [list [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]]
}

# Place a generated cell with its origin on a point
# The generator places the first copy at the box, so build each cell once, then place copies by their origin.
proc draw::place {name generator parameters x y orientation} {
    variable defs
    variable origin
    lassign $origin ox oy
    set key [list $generator $parameters]
    if {![dict exists $defs $key]} {
        draw::box 0 0 0 0
        magic::gencell $generator $name {*}$parameters
        dict set defs $key [magic::instance list celldef $name]
        magic::select cell $name
        magic::delete
    }
    set def [dict get $defs $key]
    set x [draw::snap [expr {$x + $ox}]]
    set y [draw::snap [expr {$y + $oy}]]
    magic::getcell $def $orientation child 0 0 parent ${x}um ${y}um
    magic::identify $name
    magic::select clear
    return $def
}

# Label a port on metal
proc draw::pin {name layer x1 y1 x2 y2} {
    variable labels
    draw::rect $layer $x1 $y1 $x2 $y2
    if {$labels} {
        magic::label $name c $layer
        magic::port make
    }
}

# Rows of shared-diffusion CMOS columns

namespace eval draw::row {
    variable rails {VSS VDD}
}

# Tell whether a node is a supply rail
proc draw::row::rail {node} {
    variable rails
    return [expr {$node in $rails}]
}

# Find how far a contact sits from its gate
# A signal contact keeps its met1 column 0.15 um clear of a gate contact's pad on the neighbouring gate.
proc draw::row::offset {node} {
    return [expr {[rail $node] ? 0.215 : 0.35}]
}

# Find how far the diffusion reaches past its gate at a break or an end
proc draw::row::reach {node} {
    if {$node eq "x"} {
        return 0.15
    }
    if {$node eq "-"} {
        error "row: a diffusion cannot end on a node without a contact"
    }
    return [expr {[offset $node] + 0.145}]
}

# Take the N or the P side of a slot
proc draw::row::part {slot row} {
    return [lindex [split [lindex [split $slot @] 0] /] [expr {$row eq "p"}]]
}

# Split one side of a slot into its left and right nodes
proc draw::row::sides {part} {
    if {[string match *|* $part]} {
        return [split $part |]
    }
    return [list $part $part]
}

# Find the width a slot needs between its two gates
proc draw::row::width {slot} {
    set minimum 0.5
    regexp {@([0-9.]+)$} $slot -> minimum
    foreach row {n p} {
        set part [part $slot $row]
        lassign [sides $part] left right
        if {[string match *|* $part]} {
            if {$left eq "x" || $right eq "x"} {
                set need [expr {[reach $left] + [reach $right]}]
            } else {
                set need [expr {[reach $left] + 0.27 + [reach $right]}]
            }
        } elseif {$left eq "x" || $left eq "-" || [rail $left]} {
            set need 0.5
        } else {
            set need 0.7
        }
        set minimum [expr {max($minimum, $need)}]
    }
    return $minimum
}

# Draw a row of 0.42/0.15 devices on shared diffusion
# The spec alternates slots and columns and starts and ends with a slot. A slot is N/P, each side a net,
# - for a node without a contact, x for no diffusion, or A|B for a break between two diffusions. A slot
# may end in @WIDTH to widen it, or in @LEFT:RIGHT to keep met1 out of that range of x. A column is a
# gate net, or N/P for separate gates, with x for no device.
# The geometry gives the x of the first gate and the y of the N row, the P row and the two tap strips.
# It returns the x of every gate (c0, c1 ...) and of every contact (s1n, s1p, or s1nl and s1nr at a break).
proc draw::row::draw {spec geometry} {
    set x [dict get $geometry x]
    set rows [dict create n [dict get $geometry n] p [dict get $geometry p]]
    set taps [dict create VSS [dict get $geometry vss] VDD [dict get $geometry vdd]]
    set slots [lmap {slot column} [concat $spec {{}}] {set slot}]
    set columns [lrange [lmap {slot column} $spec {set column}] 0 end-1]
    set count [llength $columns]

    # Place the gates
    set places [dict create]
    set gates [dict create]
    for {set k 0} {$k < $count} {incr k} {
        if {$k > 0} {
            set slot [lindex $slots $k]
            set next [expr {$x + [width $slot]}]

            # Open a window of free met1 between the gates' pads
            if {[regexp {@([0-9.]+):([0-9.]+)$} $slot -> window_left window_right]} {
                if {$x > $window_left - 0.13 + 1e-6} {
                    error "row: gate [expr {$k - 1}] at $x sits in the window from $window_left"
                }
                set next [expr {max($next, $window_right + 0.13)}]
            }
            set x $next
        }
        dict set places c$k [draw::snap $x]
        set column [lindex $columns $k]
        if {![string match */* $column]} {
            set column $column/$column
        }
        lassign [split $column /] n_gate p_gate
        dict set gates $k [dict create n $n_gate p $p_gate]
    }

    # Place the contacts
    set contacts {}
    for {set k 0} {$k <= $count} {incr k} {
        foreach row {n p} {
            set part [part [lindex $slots $k] $row]
            lassign [sides $part] left right
            if {$k == 0} {
                set at [list $right [expr {[dict get $places c0] - [offset $right]}] {}]
            } elseif {$k == $count} {
                set at [list $left [expr {[dict get $places c[expr {$k - 1}]] + [offset $left]}] {}]
            } elseif {[string match *|* $part]} {
                set at [list \
                    $left [expr {[dict get $places c[expr {$k - 1}]] + [offset $left]}] l \
                    $right [expr {[dict get $places c$k] - [offset $right]}] r]
            } else {
                set centre [expr {([dict get $places c[expr {$k - 1}]] + [dict get $places c$k]) / 2.0}]
                set at [list $left $centre {}]
            }
            foreach {node x_contact side} $at {
                if {$node eq "x" || $node eq "-"} {
                    continue
                }
                set x_contact [draw::snap $x_contact]
                dict set places s$k$row$side $x_contact
                lappend contacts $row $node $x_contact
            }
        }
    }

    # Paint the diffusion of every device up to its neighbours or its end contacts
    for {set k 0} {$k < $count} {incr k} {
        set x_gate [dict get $places c$k]
        foreach row {n p} {
            set gate [dict get $gates $k $row]
            set left [lindex [sides [part [lindex $slots $k] $row]] 1]
            set right [lindex [sides [part [lindex $slots [expr {$k + 1}]] $row]] 0]
            if {$gate eq "x"} {
                if {$left ne "x" || $right ne "x"} {
                    error "row: column $k has diffusion beside it but no $row device"
                }
                continue
            }
            if {$left eq "x" || $right eq "x"} {
                error "row: the $row device of column $k has no diffusion beside it"
            }
            set x1 [edge $places $slots $k $row left]
            set x2 [edge $places $slots [expr {$k + 1}] $row right]
            set y [dict get $rows $row]
            draw::rect [expr {$row eq "n" ? "ndiff" : "pdiff"}] $x1 [expr {$y - 0.21}] $x2 [expr {$y + 0.21}]
            set y1 [expr {$row eq "n" ? $y - 0.34 : $y - 0.21}]
            set y2 [expr {$row eq "n" ? $y + 0.21 : $y + 0.34}]
            draw::rect poly [expr {$x_gate - 0.075}] $y1 [expr {$x_gate + 0.075}] $y2
        }

        # Run a shared gate between the rows
        set n_gate [dict get $gates $k n]
        if {$n_gate ne "x" && $n_gate eq [dict get $gates $k p]} {
            draw::rect poly [expr {$x_gate - 0.075}] [dict get $rows n] [expr {$x_gate + 0.075}] [dict get $rows p]
        }
    }

    # Contact every node and tie the rails to their taps
    foreach {row node x_contact} $contacts {
        set y [dict get $rows $row]
        draw::square [expr {$row eq "n" ? "ndiffc" : "pdiffc"}] $x_contact $y 0.17
        draw::rect li [expr {$x_contact - 0.085}] [expr {$y - 0.165}] [expr {$x_contact + 0.085}] [expr {$y + 0.165}]
        if {[rail $node]} {
            draw::path li 0.17 $x_contact $y $x_contact [dict get $taps $node]
        } else {
            draw::square mcon $x_contact $y 0.17
            draw::rect m1 [expr {$x_contact - 0.115}] [expr {$y - 0.145}] [expr {$x_contact + 0.115}] [expr {$y + 0.145}]
        }
    }

    dict set places gates $gates
    dict set places rows $rows
    return $places
}

# Contact a gate up to met1 with the smallest pads
# The met1 pad stays 0.15 um clear of a met1 column beside it on a 0.7 um slot, and the li pad lies
# along the track so that it keeps 0.17 um from the contacts of the rows.
proc draw::row::gate_contact {x y} {
    draw::rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    draw::square pc $x $y 0.17
    draw::rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    draw::square mcon $x $y 0.17
    draw::rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# Drop a track to met1
# The met2 pad reaches along the track and the met1 pad along the column, so tracks 0.46 um apart keep
# their pads 0.14 um apart.
proc draw::row::track_via {x y} {
    draw::rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    draw::rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    draw::square via1 $x $y 0.26
}

# Find where a device's diffusion ends on one side
proc draw::row::edge {places slots k row side} {
    set part [part [lindex $slots $k] $row]
    set count [expr {[llength $slots] - 1}]
    if {$k == 0 || $k == $count || [string match *|* $part]} {
        set suffix [expr {$k == 0 || $k == $count ? "" : ($side eq "left" ? "r" : "l")}]
        set x_contact [dict get $places s$k$row$suffix]
        return [expr {$side eq "left" ? $x_contact - 0.145 : $x_contact + 0.145}]
    }
    return [expr {([dict get $places c[expr {$k - 1}]] + [dict get $places c$k]) / 2.0}]
}

# Wire a row's nets on met2 tracks
# Each track is y, net and members: cK for a gate contact on the track (cKn or cKp for one of two gates,
# cK@Y to contact it at Y and rise on met1), sK with n or p (and l or r at a break) for a contact, which
# rises on met1, or a plain x to which the track reaches.
proc draw::row::wire {places tracks} {
    set rows [dict get $places rows]
    foreach {y net members} $tracks {
        set xs {}
        foreach member $members {
            if {[string is double -strict $member]} {
                lappend xs $member
                continue
            }
            if {[regexp {^c([0-9]+)([np]?)(?:@([0-9.]+))?$} $member -> k row y_contact]} {
                set x_member [dict get $places c$k]
                set gate [dict get $places gates $k]
                set row_gate [expr {$row eq "" ? "n" : $row}]
                if {[dict get $gate $row_gate] ne $net} {
                    error "row: gate $k is [dict get $gate $row_gate], not $net"
                }
                if {$y_contact eq ""} {
                    set y_contact $y
                }
                set low [expr {[dict get $rows n] + 0.485}]
                set high [expr {[dict get $rows p] - 0.485}]
                if {$y_contact < $low - 1e-6 || $y_contact > $high + 1e-6} {
                    error "row: gate $k cannot take a contact at $y_contact"
                }

                # Reach a gate of one row with its own poly
                if {$row eq "n" || [dict get $gate p] eq "x"} {
                    draw::path poly 0.15 $x_member [dict get $rows n] $x_member $y_contact
                } elseif {$row eq "p" || [dict get $gate n] eq "x"} {
                    draw::path poly 0.15 $x_member [dict get $rows p] $x_member $y_contact
                }
                gate_contact $x_member $y_contact
                if {$y_contact != $y} {
                    draw::path m1 0.14 $x_member $y_contact $x_member $y
                }
            } elseif {[dict exists $places $member]} {
                set x_member [dict get $places $member]
                set row [expr {[string match s*n* $member] ? "n" : "p"}]
                draw::path m1 0.14 $x_member [dict get $rows $row] $x_member $y
            } else {
                error "row: no member $member"
            }
            track_via $x_member $y
            lappend xs $x_member
        }
        set left [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        if {$right - $left < 0.6} {
            set left [expr {($left + $right) / 2.0 - 0.3}]
            set right [expr {$left + 0.6}]
        }
        draw::path m2 0.26 $left $y $right $y
    }
}
