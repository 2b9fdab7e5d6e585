# Frame figures of the slice

source [file join [file dirname [info script]] waveform.tcl]

namespace eval frames {
    variable lead 5.5e-6
    variable integration 48e-6
    variable read 24e-6
    variable window 4e-6
    variable settle 1e-6
    variable before_hold 10e-9
    variable spacing 250e-9
    variable edge_guard 20e-9
}

# Cut the run into frames by the CDS and INT edges of the pixel
# Each window starts as CDS falls, and a frame starts with IDLE, 5.5 us before its level window.
proc frames::split {wave vdd} {
    variable integration
    variable lead
    variable read
    set half [expr {$vdd / 2.0}]
    set resets [waveform::crossings $wave cds $half fall]
    set reads [waveform::crossings $wave int $half fall]
    set holds [waveform::crossings $wave sh $half fall]
    set tracks [waveform::crossings $wave sh $half rise]
    set end [lindex [waveform::column $wave time] end]
    set found {}
    foreach read_start $reads {
        set starts {}
        foreach time $resets {
            if {$time < $read_start} {
                lappend starts $time
            }
        }
        if {[llength $starts] < 2} {
            error "frame reading at $read_start has no level window and integration window before it"
        }
        set level [lindex $starts end-1]
        set integrate [lindex $starts end]
        if {abs($read_start - $integrate - $integration) > 20e-9} {
            error "integration from $integrate to $read_start is not [expr {$integration * 1e6}] us"
        }
        set sample {}
        foreach time $holds {
            if {$time > $read_start} {
                set sample $time
                break
            }
        }
        if {$sample eq "" || $sample > $read_start + $read} {
            error "frame reading at $read_start has no hold edge in its read"
        }
        set track {}
        foreach time $tracks {
            if {$time > $read_start && $time < $sample} {
                set track $time
            }
        }
        if {$track eq ""} {
            error "frame reading at $read_start has no track edge before its hold"
        }
        if {$read_start + $read > $end} {
            error "frame reading at $read_start ends after the run"
        }
        lappend found [dict create level $level integrate $integrate read $read_start track $track sample $sample \
            start [expr {$level - $lead}] stop [expr {$read_start + $read}]]
    }
    if {[llength $found] == 0} {
        error "the run holds no whole frame"
    }
    return $found
}

# Measure one frame
proc frames::measure {wave frame vdd} {
    variable window
    variable settle
    variable before_hold
    variable spacing
    variable edge_guard
    set sample [expr {[dict get $frame sample] - $before_hold}]
    set sfd [expr {[waveform::at $wave rbl $sample] > $vdd / 2.0}]
    set integrator [expr {$sfd ? "node" : "outc"}]

    # Compare the end slope with the early one
    # The late window stops just before INT falls, because S1 and S2 start to open as the edge begins.
    set integrate [dict get $frame integrate]
    set finish [expr {[dict get $frame read] - $edge_guard}]
    set early [expr {([waveform::at $wave $integrator [expr {$integrate + $settle + $window}]] \
        - [waveform::at $wave $integrator [expr {$integrate + $settle}]]) / $window}]
    set late [expr {([waveform::at $wave $integrator $finish] \
        - [waveform::at $wave $integrator [expr {$finish - $window}]]) / $window}]
    if {$early == 0.0} {
        error "the $integrator slope after reset is zero"
    }

    # Average the pixel supply power
    set current [waveform::mean $wave ipix [dict get $frame start] [dict get $frame stop]]
    set power [expr {-$current * $vdd}]
    if {$power <= 0} {
        error "the pixel supply delivers no power ($current A)"
    }

    # Compare the hold cap with the level the pixel reads out
    # The level is where the column settles, so the remaining step is extrapolated from the hold. A CTIA
    # moves its start sample onto Cint in the first slot, so that step holds the transfer too, and the hold
    # must also equal OUTC at the sample. OUTC after the slot is no reference, because the SH and SELC edges
    # kick INN there, and at ff_hot the off switches on INN leak part of the kick away.
    set remaining [settling [lmap time [list [expr {$sample - 2 * $spacing}] [expr {$sample - $spacing}] $sample] \
        {waveform::at $wave hold $time}]]
    if {$sfd} {
        set error_mv [expr {$remaining * 1e3}]
    } else {
        set error_mv [expr {(abs([waveform::at $wave hold $sample] - [waveform::at $wave outc $sample]) + $remaining) * 1e3}]
    }

    return [dict create sfd $sfd slope_ratio [expr {$late / $early}] power_uw [expr {$power * 1e6}] read_error_mv $error_mv]
}

# Estimate how far a settling value still is from its end
# Three equally spaced samples of an exponential give its remaining step, as in Aitken's extrapolation.
# A sequence that does not shrink is taken to be as far off as its whole last span.
proc frames::settling {samples} {
    if {[llength $samples] != 3} {
        error "settling needs three samples, not [llength $samples]"
    }
    lassign $samples first second third
    set early [expr {$second - $first}]
    set late [expr {$third - $second}]
    if {abs($early) < 1e-9} {
        return [expr {abs($late)}]
    }
    set ratio [expr {$late / $early}]
    if {$ratio < 0 || $ratio >= 1} {
        return [expr {abs($third - $first)}]
    }
    return [expr {abs($late * $ratio / (1 - $ratio))}]
}

# Count frames whose range bit is not the expected one
proc frames::range_errors {measured expected} {
    if {[llength $measured] != [llength $expected]} {
        error "[llength $measured] frames measured for [llength $expected] expected"
    }
    set errors 0
    foreach figures $measured want $expected {
        if {$want ni {0 1}} {
            error "expected range bit '$want' is neither 0 nor 1"
        }
        incr errors [expr {[dict get $figures sfd] != $want}]
    }
    return $errors
}

# Count pixels whose decision voltage is not the wanted range
proc frames::wrong_picks {decisions half want} {
    if {$want ni {0 1}} {
        error "wanted range '$want' is neither 0 nor 1"
    }
    if {[llength $decisions] == 0} {
        error "no decisions to count"
    }
    set wrong 0
    foreach voltage $decisions {
        if {![string is double -strict $voltage]} {
            error "decision '$voltage' is not a voltage"
        }
        incr wrong [expr {($voltage > $half) != $want}]
    }
    return $wrong
}

# Find the largest voltage across any of the given node pairs between two times
proc frames::largest_difference {wave pairs start stop} {
    if {[llength $pairs] == 0} {
        error "no node pairs to compare"
    }
    set times [waveform::column $wave time]
    set largest -1
    set worst {}
    foreach pair $pairs {
        lassign $pair first second
        foreach time $times a [waveform::column $wave $first] b [waveform::column $wave $second] {
            if {$time < $start || $time > $stop} {
                continue
            }
            set across [expr {abs($a - $b)}]
            if {$across > $largest} {
                set largest $across
                set worst [list $first $second $time]
            }
        }
    }
    if {$largest < 0} {
        error "no samples between $start and $stop"
    }
    return [list $largest {*}$worst]
}

# Time from a start until a node stays within a tolerance of another up to a stop
proc frames::settle_time {wave name reference start stop tolerance} {
    set last_outside $start
    set inside 0
    foreach time [waveform::column $wave time] a [waveform::column $wave $name] b [waveform::column $wave $reference] {
        if {$time < $start || $time > $stop} {
            continue
        }
        if {abs($a - $b) > $tolerance} {
            set last_outside $time
            set inside 0
        } else {
            set inside 1
        }
    }
    if {!$inside} {
        error "$name is still more than $tolerance V from $reference at [format %.9g $stop]"
    }
    return [expr {$last_outside - $start}]
}
