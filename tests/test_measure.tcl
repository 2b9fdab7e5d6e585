# Frame measurement tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass fail error}

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root bench lib frames.tcl]
source [file join $root bench lib deck.tcl]

# Interpolate a piecewise-linear shape given as time and value pairs
proc shape {points time} {
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq ""} {
            break
        }
        if {$time >= $t0 && $time <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $points end]
}

# Write one synthetic frame as ngspice's wrdata would
proc write_frame {path args} {
    set options [dict merge {sfd 0 late_slope -2.5e3 hold_offset 0.2e-3 current -0.4e-6 read_step 0 step_time 66.4e-6 hold_misses_step 0} $args]
    set step_time [dict get $options step_time]
    set level [expr {1.2 - 5e3 * 40e-6 + [dict get $options late_slope] * 8e-6}]
    set high 1.8
    set shapes [dict create \
        cds [list 0 $high 1.0e-6 $high 1.05e-6 0 17.25e-6 0 17.3e-6 $high 18.25e-6 $high 18.35e-6 0] \
        int [list 0 $high 66.25e-6 $high 66.35e-6 0] \
        sh [list 0 0 66.5e-6 0 66.55e-6 $high 69.0e-6 $high 69.05e-6 0 71.5e-6 0 71.55e-6 $high 72.0e-6 $high 72.05e-6 0] \
        rbl [list 0 [expr {[dict get $options sfd] ? $high : 0}] 91e-6 [expr {[dict get $options sfd] ? $high : 0}]] \
        outc [list 0 1.2 18.3e-6 1.2 58.3e-6 [expr {1.2 - 5e3 * 40e-6}] 66.3e-6 $level $step_time $level [expr {$step_time + 0.05e-6}] [expr {$level + [dict get $options read_step]}] 91e-6 [expr {$level + [dict get $options read_step]}]] \
        stale [list 0 1.2 18.3e-6 1.2 58.3e-6 [expr {1.2 - 5e3 * 40e-6}] 66.3e-6 $level 91e-6 $level] \
        node [list 0 0 18.3e-6 0 66.3e-6 [expr {3e3 * 48e-6}] 91e-6 [expr {3e3 * 48e-6}]]]
    # Start the level check 5.5 us in, after a whole IDLE and the settling of the loop
    set shift 4.5e-6
    foreach name [dict keys $shapes] {
        set points {}
        foreach {time value} [dict get $shapes $name] {
            lappend points [expr {$time > 0 ? $time + $shift : 0}] $value
        }
        dict set shapes $name $points
    }
    set stream [open $path w]
    puts $stream "time cds int sh rbl outc node hold ipix"
    for {set step 0} {$step <= 1910} {incr step} {
        set time [expr {$step * 50e-9}]
        set row [list $time]
        foreach name {cds int sh rbl outc node} {
            lappend row [shape [dict get $shapes $name] $time]
        }
        if {[dict get $options sfd]} {
            set final [expr {[shape [dict get $shapes node] $time] + 0.9}]
            set track [expr {66.55e-6 + $shift}]
            set hold [expr {$time < $track ? 1.2 : $final + 0.3 * exp(-($time - $track) / 0.5e-6)}]
        } else {
            set followed [expr {[dict get $options hold_misses_step] ? "stale" : "outc"}]
            set hold [expr {[shape [dict get $shapes $followed] $time] + [dict get $options hold_offset]}]
        }
        lappend row $hold
        lappend row [dict get $options current]
        puts $stream $row
    }
    close $stream
    return $path
}

set folder [makeDirectory measure_cases]

test read-missing {a missing waveform file fails} -body {
    waveform::read [file join $folder absent.txt]
} -returnCodes error -match glob -result {*is missing}

test read-garbled {a garbled value fails} -setup {
    set path [file join $folder garbled.txt]
    set stream [open $path w]
    puts $stream "time outc\n0 1.2\n1e-9 nan?\n2e-9 1.1"
    close $stream
} -body {
    waveform::read $path
} -returnCodes error -match glob -result {*line 3*not a number}

test read-ragged {a short row fails} -setup {
    set path [file join $folder ragged.txt]
    set stream [open $path w]
    puts $stream "time outc hold\n0 1.2 1.2\n1e-9 1.1\n2e-9 1.0 1.0"
    close $stream
} -body {
    waveform::read $path
} -returnCodes error -match glob -result {*line 3: 2 values for 3 names}

test read-no-time {a file without a time column fails} -setup {
    set path [file join $folder notime.txt]
    set stream [open $path w]
    puts $stream "outc hold\n1.2 1.2\n1.1 1.1\n1.0 1.0"
    close $stream
} -body {
    waveform::read $path
} -returnCodes error -match glob -result {*time column}

test interpolate {a ramp is read between samples} -body {
    set wave [dict create time {0 1e-6 2e-6} v {0.0 1.0 4.0}]
    list [waveform::at $wave v 0.5e-6] [waveform::at $wave v 1.5e-6]
} -result {0.5 2.5}

test interpolate-outside {a time after the run fails} -body {
    waveform::at [dict create time {0 1e-6} v {0 1}] v 2e-6
} -returnCodes error -match glob -result {*outside the run*}

test crossings-both-ways {rising and falling edges are told apart} -body {
    set wave [dict create time {0 1 2 3 4} v {0 2 2 0 0}]
    list [waveform::crossings $wave v 1 rise] [waveform::crossings $wave v 1 fall]
} -result {0.5 2.5}

test mean-ramp {the mean of a ramp is its midpoint} -body {
    set wave [dict create time {0 1e-6 4e-6} i {0.0 1.0 4.0}]
    format %.6f [waveform::mean $wave i 0 4e-6]
} -result 2.000000

test median-orders {the median does not depend on the order} -body {
    list [waveform::median {3 1 2}] [waveform::median {1 2 3}] [waveform::median {10 1 4 2}] [waveform::median {2 4 1 10}]
} -result {2 2 3.0 3.0}

test frame-ctia {a CTIA frame that slows to half its slope} -body {
    set wave [waveform::read [write_frame [file join $folder ctia.txt]]]
    set frame [lindex [frames::split $wave 1.8] 0]
    set figures [frames::measure $wave $frame 1.8]
    list [dict get $figures sfd] [format %.3f [dict get $figures slope_ratio]] \
        [format %.3f [dict get $figures power_uw]] [format %.3f [dict get $figures read_error_mv]]
} -result {0 0.500 0.720 0.200}

test frame-ctia-steeper {a steeper end slope gives a larger ratio} -body {
    set wave [waveform::read [write_frame [file join $folder steep.txt] late_slope -10e3 hold_offset -0.5e-3 current -0.8e-6]]
    set figures [frames::measure $wave [lindex [frames::split $wave 1.8] 0] 1.8]
    list [format %.3f [dict get $figures slope_ratio]] [format %.3f [dict get $figures power_uw]] [format %.3f [dict get $figures read_error_mv]]
} -result {2.000 1.440 0.500}

test frame-sfd {an SFD frame measures the SFD node and the column's remaining settling} -body {
    set wave [waveform::read [write_frame [file join $folder sfd.txt] sfd 1]]
    set figures [frames::measure $wave [lindex [frames::split $wave 1.8] 0] 1.8]
    list [dict get $figures sfd] [format %.3f [dict get $figures slope_ratio]] [format %.2f [dict get $figures read_error_mv]]
} -result {1 1.000 2.17}

test settling-exponential {the remaining step of an exponential is found rising and falling} -body {
    set falling [lmap k {0 1 2} {expr {0.5 + 0.04 * exp(-$k)}}]
    set rising [lmap k {0 1 2} {expr {0.5 - 0.01 * exp(-$k / 2.0)}}]
    list [format %.5f [frames::settling $falling]] [format %.5f [frames::settling $rising]]
} -result {0.00541 0.00368}

test settling-stalled {a value that does not converge counts its whole span} -body {
    list [format %.3f [frames::settling {0.5 0.6 0.7}]] [format %.3f [frames::settling {0.5 0.6 0.55}]]
} -result {0.200 0.050}

test settling-garbled {settling needs exactly three samples} -body {
    frames::settling {0.5 0.6}
} -returnCodes error -match glob -result {*three samples*}

# Name a leaf's net as the netlist in SIGNOFF_NETLIST holds it
proc leaf_net_in {text path} {
    set file [file join $::folder netlist.spice]
    set stream [open $file w]
    puts $stream $text
    close $stream
    set ::env(SIGNOFF_NETLIST) $file
    unset -nocomplain deck::extracted
    return [deck::leaf_net $path]
}

test leaf-net-schematic {a hierarchical pixel keeps the leaf's dotted name} -body {
    leaf_net_in ".subckt pixel VDD VSS\nXCTIA VDD VSS INN OUTC ctia\n.ends pixel" xcompare.inp
} -result xcompare.inp

test leaf-net-extracted {a flat extraction joins the leaf and the net with an underscore} -body {
    leaf_net_in ".subckt pixel VDD VSS\nX17 xctia_x VREF sky130_fd_pr__cap_mim_m3_1 l=2 w=2\n.ends pixel" xcompare.inp
} -result xcompare_inp

test frame-timing {the frame windows follow the edges} -body {
    set wave [waveform::read [file join $folder ctia.txt]]
    set frame [lindex [frames::split $wave 1.8] 0]
    lmap key {level integrate read track sample} {format %.3f [expr {[dict get $frame $key] * 1e6}]}
} -result {5.525 22.800 70.800 71.025 73.525}

test frame-ctia-pedestal {a CTIA step that the hold follows is not a read error} -body {
    set wave [waveform::read [write_frame [file join $folder pedestal.txt] read_step -3e-3]]
    set figures [frames::measure $wave [lindex [frames::split $wave 1.8] 0] 1.8]
    format %.3f [dict get $figures read_error_mv]
} -result 0.200

test frame-ctia-transfer {a transfer step in the slot that the hold misses is a read error} -body {
    set wave [waveform::read [write_frame [file join $folder transfer.txt] read_step -3e-3 step_time 67.5e-6 hold_misses_step 1]]
    set figures [frames::measure $wave [lindex [frames::split $wave 1.8] 0] 1.8]
    format %.3f [dict get $figures read_error_mv]
} -result 3.200

test frame-no-current {a pixel supply that delivers nothing fails} -body {
    set wave [waveform::read [write_frame [file join $folder dead.txt] current 0.0]]
    frames::measure $wave [lindex [frames::split $wave 1.8] 0] 1.8
} -returnCodes error -match glob -result {*no power*}

test frame-cut {a run that stops inside the read fails} -body {
    set wave [waveform::read [file join $folder ctia.txt]]
    set times [waveform::column $wave time]
    set keep [expr {[lsearch -real -bisect $times 84.5e-6] + 1}]
    dict for {name values} $wave {
        dict set wave $name [lrange $values 0 $keep]
    }
    frames::split $wave 1.8
} -returnCodes error -match glob -result {*ends after the run}

test range-errors {wrong range bits are counted} -body {
    set measured [list [dict create sfd 1] [dict create sfd 0] [dict create sfd 0]]
    list [frames::range_errors $measured {1 0 0}] [frames::range_errors $measured {0 0 1}] [frames::range_errors $measured {0 1 1}]
} -result {0 2 3}

test range-errors-length {a missing frame fails} -body {
    frames::range_errors [list [dict create sfd 1]] {1 0}
} -returnCodes error -match glob -result {*1 frames measured for 2 expected}

test largest-difference-orders {the largest voltage across any pair is found in either order} -body {
    set wave [dict create time {0 1 2 3} det {1.2 2.4 1.3 1.2} gate {0 0 1.8 1.8} inn {1.2 1.2 1.2 1.2}]
    list [frames::largest_difference $wave {{det gate} {det inn}} 0 3] [frames::largest_difference $wave {{det inn} {gate det}} 0 3] \
        [format %.3f [lindex [frames::largest_difference $wave {{det gate}} 2 3] 0]]
} -result {{2.4 det gate 1} {2.4 gate det 1} 0.600}

test largest-difference-empty {a window with no samples fails} -body {
    frames::largest_difference [dict create time {0 1} a {0 1} b {0 0}] {{a b}} 2 3
} -returnCodes error -match glob -result {*no samples*}

test settle-time {a node that returns within its tolerance is timed from the start to its last exit} -body {
    set wave [dict create time {0 1e-6 2e-6 3e-6 4e-6 5e-6} det {2.4 2.4 1.21 1.5 1.2 1.2} inn {1.2 1.2 1.2 1.2 1.2 1.2}]
    list [format %.2f [expr {[frames::settle_time $wave det inn 1e-6 5e-6 0.02] * 1e6}]] \
        [format %.2f [expr {[frames::settle_time $wave det inn 1e-6 5e-6 0.5] * 1e6}]] \
        [format %.2f [expr {[frames::settle_time $wave inn det 0 5e-6 0.02] * 1e6}]]
} -result {2.00 0.00 3.00}

test settle-time-never {a node still outside its tolerance at the stop fails} -body {
    set wave [dict create time {0 1e-6 2e-6} det {2.4 2.4 2.3} inn {1.2 1.2 1.2}]
    frames::settle_time $wave det inn 0 2e-6 0.01
} -returnCodes error -match glob -result {*still more than*}

test trim-code {a trim code inside its range is read and printed} -body {
    deck::trim_code "try = 1.6e+01\ncode = 1.500000e+01"
} -output "trim_code = 15\n" -result 15

test trim-code-ends {a trim code at either end of its range fails} -body {
    list [catch {deck::trim_code "code = 0.0"} first] [catch {deck::trim_code "code = 3.1e+01"} last] $first $last
} -output "trim_code = 0\ntrim_code = 31\n" -result {1 1 {trim code 0 is at the end of its range} {trim code 31 is at the end of its range}}

test trim-code-garbled {a trim code that is not a whole number fails} -body {
    deck::trim_code "code = 15.5"
} -returnCodes error -match glob -result {*not a whole number}

test wrong-picks-both-orders {wrong picks are counted for either wanted range} -body {
    list [frames::wrong_picks {1.8 0.0 1.7 0.1} 0.9 1] [frames::wrong_picks {0.1 1.7 0.0 1.8} 0.9 1] \
        [frames::wrong_picks {1.8 0.0 1.7 0.1} 0.9 0] [frames::wrong_picks {0.0 0.0 0.0 1.8} 0.9 0]
} -result {2 2 2 1}

test wrong-picks-garbled {a garbled decision fails} -body {
    frames::wrong_picks {1.8 nan? 0.0} 0.9 1
} -returnCodes error -match glob -result {*not a voltage}

test printed-value {a printed value is read by its name} -body {
    deck::value "try = 1.6e+01\ncode = 1.400000e+01\nlow_decision0 = 1.8" code
} -result 1.400000e+01

test printed-value-missing {a value that was not printed fails} -body {
    deck::value "try = 1.6e+01" code
} -returnCodes error -match glob -result {*no value for code}

test printed-value-plot {a value printed with its plot's name is read} -body {
    deck::value "tran1.low_decision3 = 1.7999e+00" low_decision3
} -result 1.7999e+00

test printed-value-garbled {a garbled value fails} -body {
    deck::value "code = failed" code
} -returnCodes error -match glob -result {*no value for code}

test time-points {each window gets a corner every pitch, and no more} -body {
    deck::time_points {{1e-6 1.1e-6} {2e-6 2.05e-6}} 20e-9
} -result "VPOINTS points 0 PWL(0 0 1e-06 0 1.02e-06 0 1.04e-06 0 1.06e-06 0 1.08e-06 0 2e-06 0 2.02e-06 0 2.04e-06 0)\nRPOINTS points 0 1meg"

test time-points-overlap {windows out of order fail} -body {
    deck::time_points {{2e-6 3e-6} {2.5e-6 4e-6}} 20e-9
} -returnCodes error -match glob -result {*not a rising pair*}

test time-points-garbled {a garbled window fails} -body {
    deck::time_points {{1e-6 soon}} 20e-9
} -returnCodes error -match glob -result {*not a rising pair*}

cleanupTests
