# Range latch leaf

namespace eval rangelatch {
    variable width 30.0
    variable height 6.5

    # Keep the row's met1 out of the window that the column lines cross in
    # The lines run straight through on met2, so every track and rail that crosses the window dips to a
    # met1 bridge between the vias at its edges.
    variable window {3.4 7.47}
    variable bridge {3.7 7.24}
}

proc rangelatch::draw {x y} {
    variable width
    variable height
    variable window
    variable bridge
    draw::origin $x $y

    # Lay out the gates in one row
    # Each pair of gates shares its VSS and VDD contacts, and a break separates the pairs. The CLRB gate
    # runs VSS DN CMP CLRB, so that the window slot has only rail contacts on its right.
    set spec [list \
        VSS/DN FSFD DN/- BRIGHT VSS/VDD DN \
        D|VSS/D|VDD@[join $window :] DN -/CLRB CMP CLRB|VSS/VDD LRN -/SETB D -/VDD|VDD CMP \
        SETB|Q/SETB|VDD SETB -/Q QB VSS/VDD LRN -/QB Q -/VDD CLRB \
        QB|SELSB/QB|VDD SEL -/SELSB Q VSS/VDD SELSB \
        SELS|SELCB/SELS|VDD SEL -/SELCB QB VSS|VSS/VDD|VDD SELCB \
        SELC|SELB/SELC|SELB SEL VSS/VDD@0.7 QB -/- SEL/SELB \
        RBL|S1B/RBL|VDD INT -/S1B QB VSS/VDD S1B \
        S1|S2B/S1|VDD INT -/S2B Q VSS/VDD S2B \
        S2|S0/S2|S0 INT VSS/VDD S0 S0B/S0B]
    set places [draw::row::draw $spec {x 1.11 n 1.06 p 4.84 vss 0.17 vdd 5.945}]

    # Wire the gates on met2
    # SEL, INT, LRN, FSFD and CMP cross the whole pixel. SEL and CMP lie beyond the rows, so their
    # gates rise from contacts inside.
    set tracks {
        0.61 SEL   {c13@1.55 c16@1.55 c19@1.55 c21n@1.55 0.13 29.87}
        1.55 SETB  {s6p s8nl s8pl c8}
        2.01 CLRB  {s4p s5nl c12}
        2.01 SELSB {s13nr s14p c15}
        2.01 SELCB {s16nr s17p c18}
        2.01 SELB  {s19nr s19pr c21p@2.47}
        2.01 S1B   {s22nr s23p c24}
        2.01 S2B   {s25nr s26p c27}
        2.01 S0    {s28nr s28pr c29}
        2.47 D     {s3nl s3pl c6}
        2.47 QB    {s11p s13nl s13pl c9 c17 c20 c23}
        2.93 DN    {s0p s1n c2 c3}
        2.93 Q     {s8nr s9p c11 c14 c26}
        3.39 INT   {c22 c25 c28 0.13 29.87}
        3.85 LRN   {c5 c10 0.13 29.87}
        4.31 FSFD  {c0 0.13 29.87}
        5.29 CMP   {c4@4.31 c7@4.31 0.13 29.87}
    }
    draw::row::wire $places $tracks

    # Draw the well and the rails across the pixel
    draw::rect nwell 0 4.44 $width 6.3
    draw::rect m2 0 0 $width 0.31
    draw::rect m2 0 5.59 $width 6.3

    # Draw the taps
    # They stop 0.43 um short of the right edge, so that their implants keep 0.38 um from those of the next
    # pixel, which begin 0.075 um inside its left edge.
    draw::tap p 0.2 0.025 [expr {$width - 0.43}] 0.315
    draw::tap n 0.2 5.8 [expr {$width - 0.43}] 6.09

    # Tie the taps to the rails between the gates that reach them
    # Column 17's tie moves to the middle of the VDD rail's piece between the gaps for SELS and SELCB, and
    # the piece between the gaps for SELCB and SELC takes a tie of its own, because either would otherwise
    # float.
    set pieces [list [expr {([dict get $places s16nl] + [dict get $places s17p]) / 2.0}] \
        [expr {([dict get $places s17p] + [dict get $places s19nl]) / 2.0}]]
    set ties {}
    foreach column {2 5 8 12 14 23 26} {
        lappend ties [dict get $places c$column] {0.17 5.945}
    }
    foreach x_piece $pieces {
        lappend ties $x_piece 5.945
    }
    foreach {x_tap heights} $ties {
        foreach y_tap $heights {
            draw::mcon $x_tap $y_tap
            draw::rect m1 [expr {$x_tap - 0.16}] [expr {$y_tap - 0.13}] [expr {$x_tap + 0.16}] [expr {$y_tap + 0.13}]
            draw::rect m2 [expr {$x_tap - 0.16}] [expr {$y_tap - 0.13}] [expr {$x_tap + 0.16}] [expr {$y_tap + 0.13}]
            draw::square via1 $x_tap $y_tap 0.26
        }
    }

    # Bridge the rails and the tracks that cross the window
    # Met2 stays only in the pads at the bridge ends, which the tracks and rails already cover.
    lassign $bridge x_left x_right
    draw::box [expr {$x_left + 0.16}] 0 [expr {$x_right - 0.16}] $height
    magic::erase m2
    # A track whose first member past the window sits by the bridge end runs its bridge on to that member.
    set crossing {0.155 0 5.945 0}
    foreach {y_track net members} $tracks {
        set xs {}
        foreach member $members {
            if {![string is double -strict $member]} {
                regsub {^(c[0-9]+)[np]?(@.*)?$} $member {\1} member
                set member [dict get $places $member]
            }
            lappend xs $member
        }
        if {[tcl::mathfunc::min {*}$xs] < $x_left && [tcl::mathfunc::max {*}$xs] > $x_right} {
            set x_end $x_right
            foreach x_member $xs {
                if {$x_member > $x_right && $x_member < $x_right + 0.5} {
                    set x_end $x_member
                }
            }
            lappend crossing $y_track $x_end
        }
    }
    foreach {y_track x_end} $crossing {
        if {$x_end == 0} {
            set x_end $x_right
        }
        set ends [list $x_left]
        if {$x_end == $x_right} {
            lappend ends $x_right
        }
        foreach x_via $ends {
            draw::rect m1 [expr {$x_via - 0.16}] [expr {$y_track - 0.13}] [expr {$x_via + 0.16}] [expr {$y_track + 0.13}]
            draw::rect m2 [expr {$x_via - 0.16}] [expr {$y_track - 0.13}] [expr {$x_via + 0.16}] [expr {$y_track + 0.13}]
            draw::square via1 $x_via $y_track 0.26
        }
        draw::path m1 0.14 $x_left $y_track $x_end $y_track
    }

    # Bring BRIGHT in on its own gate, and take CMP down between two gates clear of the slot
    set x_bright [dict get $places c1]
    draw::row::gate_contact $x_bright 1.55
    draw::path m1 0.14 $x_bright 1.55 $x_bright 0.07
    draw::pin BRIGHT m1 [expr {$x_bright - 0.07}] 0 [expr {$x_bright + 0.07}] 0.3
    set x_cmp [expr {([dict get $places c19] + [dict get $places c20]) / 2.0}]
    draw::row::track_via $x_cmp 5.29
    draw::path m1 0.14 $x_cmp 5.29 $x_cmp 0.07
    draw::pin CMP m1 [expr {$x_cmp - 0.07}] 0 [expr {$x_cmp + 0.07}] 0.3

    # Take RBL to the window on its own track
    # The pixel drops it onto its column line, which is why the track ends on a via inside the window.
    set x_rbl [dict get $places s22nl]
    set y_rbl 1.08
    set x_drop 7.4
    draw::path m1 0.14 $x_rbl 1.06 $x_rbl 4.84
    draw::via1 $x_rbl $y_rbl 0.26
    draw::path m2 0.14 $x_rbl $y_rbl $x_drop $y_rbl
    draw::via1 $x_drop $y_rbl 0.26
    draw::pin RBL m1 [expr {$x_drop - 0.13}] [expr {$y_rbl - 0.07}] $x_drop [expr {$y_rbl + 0.07}]

    # Take the other outputs to the edges
    # SELS, SELCB and SELC rise to the top edge on met2 through gaps in the VDD rail, and the switch drives
    # drop to insel on met1.
    foreach {port member edge} {
        SELS s16nl up SELCB s17p up SELC s19nl up
        S1B s22nr down S1 s25pl down S2B s25nr down S2 s28pl down S0 s28nr down S0B s30p down
    } {
        set x_port [dict get $places $member]
        set y_start [expr {[string match s*n* $member] ? 1.06 : 4.84}]
        if {$edge eq "up"} {
            draw::box [expr {$x_port - 0.3}] 5.59 [expr {$x_port + 0.3}] 6.3
            magic::erase m2
            draw::path m1 0.14 $x_port $y_start $x_port 5.95
            draw::via1 $x_port 5.95 0.26
            draw::path m2 0.14 $x_port 5.95 $x_port [expr {$height - 0.07}]
            draw::pin $port m2 [expr {$x_port - 0.07}] [expr {$height - 0.3}] [expr {$x_port + 0.07}] $height
        } else {
            draw::path m1 0.14 $x_port $y_start $x_port 0.07
            draw::pin $port m1 [expr {$x_port - 0.07}] 0 [expr {$x_port + 0.07}] 0.3
        }
    }

    # Label the rails and the lines across the pixel
    foreach {port y_port} {VSS 0.155 SEL 0.61 INT 3.39 LRN 3.85 FSFD 4.31 CMP 5.29 VDD 5.94} {
        draw::pin $port m2 0 [expr {$y_port - 0.13}] 0.5 [expr {$y_port + 0.13}]
    }

    draw::origin 0 0
}
