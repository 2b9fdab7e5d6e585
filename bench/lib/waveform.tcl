# Waveform measurements

namespace eval waveform {}

# Read a wrdata file written with wr_singlescale and wr_vecnames
proc waveform::read {path} {
    if {![file exists $path]} {
        error "waveform file $path is missing"
    }
    set stream [open $path r]
    set lines [split [string trim [::read $stream]] "\n"]
    close $stream
    if {[llength $lines] < 3} {
        error "waveform file $path holds fewer than two samples"
    }
    set names [string tolower [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "waveform file $path does not start with a time column"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set count [llength $names]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $count} {
            error "waveform file $path, line $number: [llength $line] values for $count names"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "waveform file $path, line $number: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    set previous -1e99
    foreach time [dict get $columns time] {
        if {$time < $previous} {
            error "waveform file $path: time runs backwards at $time"
        }
        set previous $time
    }
    return $columns
}

# Return one named column
proc waveform::column {wave name} {
    set name [string tolower $name]
    if {![dict exists $wave $name]} {
        error "waveform has no vector $name (it has [dict keys $wave])"
    }
    return [dict get $wave $name]
}

# Find the sample interval that holds a time
proc waveform::index {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times $low] || $time > [lindex $times $high]} {
        error "time $time lies outside the run ([lindex $times $low] to [lindex $times $high])"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Interpolate a vector at one time
proc waveform::at {wave name time} {
    set times [column $wave time]
    set values [column $wave $name]
    set i [index $times $time]
    set t0 [lindex $times $i]
    set t1 [lindex $times [expr {$i + 1}]]
    set v0 [lindex $values $i]
    set v1 [lindex $values [expr {$i + 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * double($time - $t0) / ($t1 - $t0)}]
}

# List the times where a vector crosses a level in one direction
proc waveform::crossings {wave name level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set times [column $wave time]
    set values [column $wave $name]
    set found {}
    set before [lindex $values 0]
    set time_before [lindex $times 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set rising [expr {$before < $level && $value >= $level}]
        set falling [expr {$before > $level && $value <= $level}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
            lappend found [expr {$time_before + ($level - $before) * double($time - $time_before) / ($value - $before)}]
        }
        set before $value
        set time_before $time
    }
    return $found
}

# Average a vector over a window by the trapezoid rule
proc waveform::mean {wave name start stop} {
    if {$stop <= $start} {
        error "window from $start to $stop is empty"
    }
    set times [column $wave time]
    set values [column $wave $name]
    set first [index $times $start]
    set last [index $times $stop]
    set area 0.0
    set time_before $start
    set value_before [at $wave $name $start]
    for {set i [expr {$first + 1}]} {$i <= $last} {incr i} {
        set time [lindex $times $i]
        set value [lindex $values $i]
        set area [expr {$area + 0.5 * ($value + $value_before) * ($time - $time_before)}]
        set time_before $time
        set value_before $value
    }
    set value [at $wave $name $stop]
    set area [expr {$area + 0.5 * ($value + $value_before) * ($stop - $time_before)}]
    return [expr {$area / ($stop - $start)}]
}

# Take the median of a list of numbers
proc waveform::median {numbers} {
    if {[llength $numbers] == 0} {
        error "median of no numbers"
    }
    set sorted [lsort -real $numbers]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {0.5 * ([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle])}]
}
