# Deck pieces shared by the command benches

namespace eval deck {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Read a setting that signoff passes in the environment
proc deck::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this bench through signoff"
    }
    return $::env($name)
}

# Include the corner's models, the cells and the slice
# signoff supplies the pixel with the leaves, as its schematic or its extraction.
proc deck::head {title} {
    variable root
    set lines [list "* $title" \
        ".include \"[setting SIGNOFF_HEADER]\"" \
        ".include \"[setting SIGNOFF_NETLIST]\"" \
        ".include \"$root/cells/top/slice.spice\""]
    return [join $lines "\n"]
}

# Name a net inside one of the pixel's leaves, such as xcompare.inp
# The extraction is flat, so there the leaf's net is xcompare_inp. The pixel's netlist tells which it is.
proc deck::leaf_net {path} {
    variable extracted
    if {![info exists extracted]} {
        set stream [open [setting SIGNOFF_NETLIST]]
        set text [read $stream]
        close $stream
        set extracted [regexp -nocase -line {^\S+ .*\mxctia_\w+} $text]
    }
    if {$extracted} {
        return [string map {. _} $path]
    }
    return $path
}

# Supply the pins through their source impedance
# VDDPIX feeds the pixel under test alone, so its own power can be read
proc deck::pins {} {
    return [join {
        "VSUPPLY vdd 0 {vdd}"
        "VPIXEL vddpix 0 {vdd}"
        "VREFERENCE vref_source 0 1.2"
        "RREFERENCE vref_source vref 50"
        "CREFERENCE vref 0 20p"
        "VRESET vrs_source 0 0"
        "RRESET vrs_source vrs 50"
        "CRESET vrs 0 20p"
        "VTRIM0 trim0_source 0 {vdd*(floor(trim/1)-2*floor(trim/2))}"
        "VTRIM1 trim1_source 0 {vdd*(floor(trim/2)-2*floor(trim/4))}"
        "VTRIM2 trim2_source 0 {vdd*(floor(trim/4)-2*floor(trim/8))}"
        "VTRIM3 trim3_source 0 {vdd*(floor(trim/8)-2*floor(trim/16))}"
        "VTRIM4 trim4_source 0 {vdd*(floor(trim/16)-2*floor(trim/32))}"
        "RTRIM0 trim0_source trim0 1k"
        "RTRIM1 trim1_source trim1 1k"
        "RTRIM2 trim2_source trim2 1k"
        "RTRIM3 trim3_source trim3 1k"
        "RTRIM4 trim4_source trim4 1k"
    } "\n"]
}

# Model a detector on DET with its common terminal at VREF
proc deck::detector {name node current} {
    return [join [list \
        "I$name vref $node $current" \
        "C$name $node vref 40f" \
        "R$name $node vref 100G"] "\n"]
}

# Force a time point every pitch through each window
# Every corner of a PWL source is a breakpoint, where ngspice shortens its step. At the 50 ns maximum step alone,
# OUTC at the start of a read came out 0.25 mV below a run at a 4 ns step, as it settles from S1 opening.
proc deck::time_points {windows pitch} {
    set points {0 0}
    set last 0
    foreach window $windows {
        lassign $window begin end
        if {![string is double -strict $begin] || ![string is double -strict $end] || $begin <= $last || $end <= $begin} {
            error "time window '$window' is not a rising pair after [format %.9g $last]"
        }
        set count [expr {int(ceil(($end - $begin) / $pitch - 1e-6))}]
        for {set k 0} {$k < $count} {incr k} {
            lappend points [format %.9g [expr {$begin + $k * $pitch}]] 0
        }
        set last $end
    }
    return "VPOINTS points 0 PWL([join $points])\nRPOINTS points 0 1meg"
}

# Run the controller in d_cosim behind bridges
# RST_N and the force pins are real edges through 1 kOhm into one adc bridge. The 4 MHz clock runs inside the
# co-simulation, and its rising edges fall at odd multiples of 125 ns.
# The Icarus shim prints "time reversal" when ngspice retakes a step after the controller has run ahead to an
# output edge. The shim then waits for ngspice, and the output edge keeps the time the controller gave it.
# ngspice lowers the case of sim_args, so the compiled controller is linked into the run folder by a lower-case name
proc deck::controller {folder start force_ctia force_sfd} {
    variable root
    set compiled [file join $root build rtl pixel_ctrl.vvp]
    if {![file exists $compiled]} {
        error "$compiled is missing: run make rtl"
    }
    file delete [file join $folder controller.vvp]
    file link -symbolic [file join $folder controller.vvp] $compiled
    return [join [list \
        "VSTART start_source 0 $start" \
        "RSTART start_source start 1k" \
        "CSTART start 0 20f" \
        "VFORCECTIA force_ctia_source 0 $force_ctia" \
        "RFORCECTIA force_ctia_source force_ctia 1k" \
        "CFORCECTIA force_ctia 0 20f" \
        "VFORCESFD force_sfd_source 0 $force_sfd" \
        "RFORCESFD force_sfd_source force_sfd 1k" \
        "CFORCESFD force_sfd 0 20f" \
        "AINPUTS \[start force_ctia force_sfd\] \[start_d force_ctia_d force_sfd_d\] to_digital" \
        ".model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}" \
        "ACONTROL \[start_d force_ctia_d force_sfd_d\]" \
        "+ \[rst_d smp_d cds_d cmp_d lrn_d fsfd_d int_d xfer_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d pre_d sh_d\]" \
        "+ controller" \
        ".model controller d_cosim simulation=\"ivlng\" sim_args=\[\"controller.vvp\"\]" \
        "AOUTPUTS \[rst_d smp_d cds_d cmp_d lrn_d fsfd_d int_d xfer_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d pre_d sh_d\]" \
        "+ \[rsti smpi cdsi cmpi lrni fsfdi inti xferi sel7i sel6i sel5i sel4i sel3i sel2i sel1i sel0i prei shi\]" \
        "+ to_analog" \
        ".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n"] "\n"]
}

# Pulse RST_N low before each level check of the trim search and before the frames
# Steps are a whole number of clock periods long, so every level check sees the same clock phase
proc deck::start_pulses {steps step_length low} {
    set points {0 0}
    for {set k 0} {$k <= $steps} {incr k} {
        set begin [expr {$k * $step_length}]
        if {$k > 0} {
            lappend points $begin "{vdd}" [expr {$begin + 2e-9}] 0
        }
        lappend points [expr {$begin + $low}] 0 [expr {$begin + $low + 2e-9}] "{vdd}"
    }
    return "PWL([join $points])"
}

# Search the trim code from the top bit down, one level check a step
# The transient pauses in the strobe cycle of each step, while the samples are still held, and decide sets the
# vector decided from the values so far.
# A set bit stays where the decision still reads bright, so the threshold ends just below the search level.
proc deck::search {transient step_length decision_time decide vdd} {
    set lines {}
    for {set k 0} {$k < 5} {incr k} {
        lappend lines "stop when time = [format %.6g [expr {$k * $step_length + $decision_time}]]"
    }
    set try 16
    for {set k 0} {$k < 5} {incr k} {
        set bit [expr {16 >> $k}]
        lappend lines "" "* Try bit $k of the search"
        lappend lines [expr {$k == 0 ? $transient : "resume"}]
        lappend lines {*}[split [string trim $decide] "\n"]
        if {$k == 0} {
            lappend lines "let code = 0"
        }
        lappend lines "if decided" "  let code = code + $bit" "end"
        set next [expr {$k < 4 ? "code + [expr {$bit >> 1}]" : "code"}]
        lappend lines "let try = $next" "print try" "echo progress: trim search step [expr {$k + 1}] of 5 done and next code \$&try"
        for {set b 0} {$b < 5} {incr b} {
            set weight [expr {1 << $b}]
            lappend lines "alter vtrim$b dc = $vdd * (floor(try / $weight) - 2 * floor(try / [expr {2 * $weight}]))"
        }
    }
    lappend lines "print code" "echo progress: trim code \$&code found"
    return [join $lines "\n"]
}

# Run ngspice on a deck and fail on any error in its log
# The log is read as ngspice writes it, and the lines that show the run's progress are passed on. stdbuf
# makes ngspice write each line at once, because into a pipe it would hold them until it ends.
proc deck::run {path log {progress {^progress:}}} {
    puts "running ngspice on [file tail $path]"
    flush stdout
    set here [pwd]
    cd [file dirname $path]
    set failed [catch {open "|stdbuf -oL ngspice -b [file tail $path] 2>@1" r} pipe]
    cd $here
    if {$failed} {
        error "ngspice did not start on $path: $pipe"
    }
    set stream [open $log w]
    set text ""
    while {[gets $pipe line] >= 0} {
        puts $stream $line
        append text $line "\n"
        if {[regexp $progress $line]} {
            puts [string trim [regsub {^progress:} $line ""]]
            flush stdout
        }
    }
    close $stream
    if {[catch {close $pipe} message]} {
        error "ngspice failed on $path: $message (see $log)"
    }
    foreach pattern {{(?m)^.*failed!\s*$}} {
        if {[regexp $pattern $text found]} {
            error "ngspice reported '[string trim $found]' (see $log)"
        }
    }
    return $text
}

# Read the trim code that the search printed, and fail at either end of its range
proc deck::trim_code {text} {
    set code [value $text code]
    if {$code != int($code)} {
        error "trim code $code is not a whole number"
    }
    set code [expr {int($code)}]
    puts "trim_code = $code"
    if {$code <= 0 || $code >= 31} {
        error "trim code $code is at the end of its range"
    }
    return $code
}

# Read a value that the control script printed
proc deck::value {text name} {
    if {![regexp -line "^(?:\\w+\\.)?$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "the run printed no value for $name"
    }
    return $value
}
