# Controller co-simulation test

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
file mkdir build/tests
set log_path build/tests/ctrl_cosim.log

set passed 0
set failed 0

proc pass {text} {
    global passed
    incr passed
    puts "PASS  $text"
}

proc fail {text} {
    global failed
    incr failed
    puts "FAIL  $text"
}

proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0 ? 1 : 0}]
}

# Build the controller
puts "building build/rtl/pixel_ctrl.vvp"
if {[catch {exec make -s rtl 2>@1} output]} {
    puts $output
    fail "make rtl"
    finish
}

# Run the deck and keep its log
puts "running tests/ctrl_cosim.sp (log in $log_path)"
set start [clock milliseconds]
if {[catch {open "|ngspice -b -D ngbehavior=hsa -D ng_nomodcheck tests/ctrl_cosim.sp 2>@1" r} pipe]} {
    fail "ngspice did not start: $pipe"
    finish
}
set log [open $log_path w]
set values [dict create]
set problems {}
set transient_seconds ""
while {[gets $pipe line] >= 0} {
    puts $log $line
    if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)} $line -> name value]} {
        dict set values $name $value
        puts "  $name = $value"
    }
    regexp {Transient analysis time = ([0-9.]+)} $line -> transient_seconds

    # Collect ngspice errors and d_cosim port mismatches
    if {[regexp -nocase {error|mismatched|can not be reused} $line]} {
        lappend problems [string trim $line]
    }
}
close $log
set exit_failed [catch {close $pipe} message]
set wall_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
puts [format "ngspice took %.1f s, of which the transient took %s s" $wall_seconds $transient_seconds]

if {$exit_failed} {
    fail "ngspice exited with an error: $message"
} else {
    pass "ngspice finished"
}
foreach problem $problems {
    fail "ngspice reported: $problem"
}

# Compare edge intervals
# Each row gives the later edge, the earlier edge (none for an absolute time), the expected value and the tolerance.
# The first clock edge after reset release at 1.0 us is at 1.125 us and starts the frame. The bridges and the
# buffer delay every line by about 5 ns, which cancels in the intervals.
set cycle 250e-9
set checks [list \
    [list "RST falls at the end of IDLE"              rst_fall       {}             [expr {1.125e-6 + 12 * $cycle + 5e-9}] 5e-9] \
    [list "LRN rises with the level check"            lrn_rise       rst_fall       0                       2e-9] \
    [list "CDS falls 10 cycles after RST"             cds_fall       rst_fall       [expr {10 * $cycle}]    2e-9] \
    [list "XFER rises 8 cycles before SMP falls"      smp_fall       xfer_rise      [expr {8 * $cycle}]     2e-9] \
    [list "SMP falls 16.0 us after CDS"               smp_fall       cds_fall       [expr {64 * $cycle}]    2e-9] \
    [list "CMP rises one cycle after SMP falls"       cmp_rise       smp_fall       $cycle                  2e-9] \
    [list "XFER falls as CMP rises"                   xfer_fall      cmp_rise       0                       2e-9] \
    [list "CMP is high for one cycle"                 cmp_fall       cmp_rise       $cycle                  2e-9] \
    [list "SMP is low for two cycles"                 smp_rise       smp_fall       [expr {2 * $cycle}]     2e-9] \
    [list "RST rises one cycle after CMP"             reset_rise     cmp_rise       $cycle                  2e-9] \
    [list "CDS rises with RST"                        cds_rise       reset_rise     0                       2e-9] \
    [list "SMP rises with RST"                        smp_rise       reset_rise     0                       2e-9] \
    [list "RST is high for four cycles"               reset_fall     reset_rise     [expr {4 * $cycle}]     2e-9] \
    [list "CDS falls 10 cycles after RST again"       cds_fall_again reset_fall     [expr {10 * $cycle}]    2e-9] \
    [list "integration window is 48.0 us from CDS"    int_fall       cds_fall_again [expr {192 * $cycle}]   2e-9] \
    [list "SMP stays high until one cycle after INT"  smp_fall_again int_fall       $cycle                  2e-9] \
    [list "XFER rises one cycle after INT falls"      xfer_rise_read int_fall       $cycle                  2e-9] \
    [list "PRE rises with INT falling"                pre_rise       int_fall       0                       2e-9] \
    [list "PRE is high for one cycle"                 pre_fall       pre_rise       $cycle                  2e-9] \
    [list "SEL\[0\] rises as PRE falls"               sel0_rise      pre_fall       0                       2e-9] \
    [list "SEL\[0\] is high for eleven cycles"        sel0_fall      sel0_rise      [expr {11 * $cycle}]    2e-9] \
    [list "SH rises with SEL\[0\]"                    sh_rise        sel0_rise      0                       2e-9] \
    [list "SH falls one cycle before SEL\[0\]"        sel0_fall      sh_fall        $cycle                  2e-9] \
    [list "SEL\[1\] rises after the next precharge"   sel1_rise      sel0_fall      $cycle                  2e-9] \
    [list "READ lasts 24.0 us"                        int_rise       int_fall       [expr {96 * $cycle}]    2e-9] \
    [list "XFER falls as the next frame starts"       xfer_fall_read int_rise       0                       2e-9] \
    [list "CDS rises as the next frame starts"        cds_rise_next  int_rise       0                       2e-9] \
    [list "SMP rises as the next frame starts"        smp_rise_next  int_rise       0                       2e-9] \
    [list "frame lasts 97.5 us"                       next_rst_fall  rst_fall       [expr {390 * $cycle}]   2e-9] \
    [list "FSFD rises as the forced frame starts"     fsfd_rise      int_rise       0                       2e-9] \
]

foreach row $checks {
    lassign $row text later earlier expected tolerance
    set missing {}
    foreach name [list $later {*}$earlier] {
        if {![dict exists $values $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        fail "$text (missing [join $missing {, }])"
        continue
    }
    set measured [dict get $values $later]
    if {$earlier ne ""} {
        set measured [expr {$measured - [dict get $values $earlier]}]
    }
    set report [format "%s: %.4f us, expected %.4f us +- %.0f ns" \
        $text [expr {$measured * 1e6}] [expr {$expected * 1e6}] [expr {$tolerance * 1e9}]]
    if {abs($measured - $expected) <= $tolerance} {
        pass $report
    } else {
        fail $report
    }
}

# Check that FSFD stays low in the frame that started without FORCE_SFD
if {![dict exists $values fsfd_max]} {
    fail "FSFD stays low (missing fsfd_max)"
} elseif {[dict get $values fsfd_max] < 0.1} {
    pass [format "FSFD stays low: at most %.3f V" [dict get $values fsfd_max]]
} else {
    fail [format "FSFD stays low: reached %.3f V" [dict get $values fsfd_max]]
}

# Check that FSFD stays high over the strobe of the forced frame
if {![dict exists $values fsfd_min] || ![dict exists $values second_cmp_rise]} {
    fail "FSFD holds through the forced strobe (missing fsfd_min or second_cmp_rise)"
} elseif {[dict get $values second_cmp_rise] > 123.5e-6 || [dict get $values fsfd_min] < 1.7} {
    fail [format "FSFD holds through the forced strobe: fell to %.3f V, strobe at %.3f us" \
        [dict get $values fsfd_min] [expr {[dict get $values second_cmp_rise] * 1e6}]]
} else {
    pass [format "FSFD holds through the forced strobe at %.3f us: at least %.3f V" \
        [expr {[dict get $values second_cmp_rise] * 1e6}] [dict get $values fsfd_min]]
}

finish
