# Input select leaf

namespace eval insel {
    # Bring the gate lines up to this height on met3
    variable risers_top 5.9
    variable risers [dict create]
}

proc insel::draw {x y} {
    variable risers_top
    variable risers
    draw::origin $x $y

    # Place the NMOS row with its gates below
    set columns {a 1.5 b 2.5 c 3.5 d 4.5 e 5.7}
    foreach {column x_centre} $columns {
        set n($column) [draw::mos n_$column nfet_01v8 $x_centre 1.4 0.42 0.15 topc 0]
    }

    # Place the PMOS row above it with its gates above
    foreach {column x_centre} $columns {
        set p($column) [draw::mos p_$column pfet_01v8 $x_centre 2.8 0.42 0.15 botc 0]
    }

    # Place the two guards over the middle nodes
    set guard1 [draw::mos guard_1 pfet_01v8 2.22 4.2 0.42 0.15 botc 0]
    set guard2 [draw::mos guard_2 pfet_01v8 4.22 4.2 0.42 0.15 botc 0]

    # Draw the VDD well and its tap
    draw::rect nwell 0.955 2.2 6.245 5.725
    draw::tap n 1.2 5.255 5.8 5.545
    draw::mcon 1.5 5.4
    draw::mcon 5.5 5.4

    # Tap the substrate below the NMOS row
    draw::tap p 2.0 0.155 3.4 0.445
    draw::mcon 2.7 0.3

    # Join each NMOS column to the PMOS column above it
    foreach column {a b c d e} {
        foreach side {left right} {
            set x_pin [dict get $n($column) $side]
            draw::path m1 0.23 $x_pin 1.4 $x_pin 2.8
        }
    }

    # Join the middle nodes in li and lift them to the guards
    foreach {left right guard} [list a b $guard1 c d $guard2] {
        set x1 [expr {[dict get $n($left) right] - 0.085}]
        set x2 [expr {[dict get $n($right) left] + 0.085}]
        draw::rect li $x1 1.31 $x2 1.49
        draw::rect li $x1 2.57 $x2 3.03
        set x_middle [dict get $guard left]
        draw::rect li [expr {$x_middle - 0.085}] 2.71 [expr {$x_middle + 0.085}] 4.2
    }

    # Join DET between the S1 and S2 switches and reach the S0 switch
    set x1 [expr {[dict get $n(b) right] - 0.085}]
    set x2 [expr {[dict get $n(c) left] + 0.085}]
    draw::rect li $x1 1.31 $x2 1.49
    draw::rect li $x1 2.71 $x2 2.89
    draw::via1 [dict get $n(b) right] 1.4
    draw::via1 [dict get $n(e) right] 1.4
    draw::path m2 0.3 [dict get $n(b) right] 1.4 [dict get $n(e) right] 1.4

    # Route VREF to the guards and to the S0 switch
    draw::via1 [dict get $guard1 right] 4.2
    draw::via1 [dict get $guard2 right] 4.2
    draw::via1 [dict get $p(e) left] 2.8
    draw::path m2 0.3 [dict get $guard1 right] 4.2 [dict get $p(e) left] 4.2 [dict get $p(e) left] 2.8

    # Join the gates of each switch
    # The S0B bar reaches right to its riser, clear of the VREF riser beside the S0 switch.
    set n_gate [dict get $n(a) gate_bottom]
    set p_gate [dict get $p(a) gate_top]
    set guard_gate [dict get $guard1 gate_top]
    draw::path m1 0.23 1.5 $n_gate 2.5 $n_gate
    draw::path m1 0.23 3.5 $n_gate 4.5 $n_gate
    draw::path m1 0.23 1.5 $p_gate 2.5 $p_gate
    draw::path m1 0.23 3.5 $p_gate 4.5 $p_gate
    draw::path m1 0.23 5.7 $n_gate 6.1 $n_gate
    draw::path m1 0.23 5.7 $p_gate 6.45 $p_gate
    draw::path m1 0.23 2.05 $guard_gate 2.22 $guard_gate
    draw::path m1 0.23 3.5 $guard_gate 4.22 $guard_gate

    # Drop every gate line on met3 from the top edge
    # Met3 passes over DET and VREF on met2. S1B starts above the INN column, so no gate line runs over it.
    # The vias on the NMOS gates sit 0.04 um low, so that their pads keep clear of the drain columns.
    set n_stop [expr {$n_gate - 0.04}]
    foreach {line x_riser stops} [list \
            S1B 1.4 [list $p_gate] S1 2.05 [list $n_stop $guard_gate] \
            S2 3.5 [list $n_stop $guard_gate] S2B 4.15 [list $p_gate] \
            S0 5.75 [list $n_stop] S0B 6.45 [list $p_gate]] {
        foreach y_stop $stops {
            draw::via1 $x_riser $y_stop
            draw::via2 $x_riser $y_stop
        }
        draw::path m3 0.3 $x_riser [tcl::mathfunc::min {*}$stops] $x_riser $risers_top
        dict set risers $line $x_riser
    }

    # Label the ports
    draw::pin VDD m1 1.355 5.255 1.645 5.545
    draw::pin VSS m1 2.555 0.155 2.845 0.445
    draw::pin DET m2 3.5 1.25 4.5 1.55
    draw::pin INN m1 1.165 1.7 1.395 2.5
    draw::pin NODE m1 4.605 1.7 4.835 2.5
    draw::pin VREF m2 2.8 4.05 3.8 4.35
    foreach line {S1B S1 S2 S2B S0 S0B} {
        set x_riser [dict get $risers $line]
        draw::pin $line m3 [expr {$x_riser - 0.15}] [expr {$risers_top - 0.5}] [expr {$x_riser + 0.15}] $risers_top
    }

    draw::origin 0 0
}
