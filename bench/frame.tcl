# Frame bench of the slice

set here [file dirname [file normalize [info script]]]
source [file join $here lib deck.tcl]
source [file join $here lib frames.tcl]

set folder [deck::setting SIGNOFF_DIR]
set vdd [deck::setting SIGNOFF_VDD]
set half [expr {$vdd / 2.0}]

# List the frames in their order
# A CTIA frame follows each of the first two SFD frames, so its read starts from an SFD level. The last two
# frames check that an auto frame after a railed forced-CTIA frame still picks the SFD.
set frames {
    {3e-9 0 0 1 "3 nA auto"}
    {10e-12 0 0 0 "10 pA auto"}
    {100e-12 0 0 1 "100 pA auto"}
    {62.5e-12 1 0 0 "62.5 pA forced CTIA"}
    {30e-12 0 0 0 "30 pA auto"}
    {10e-12 0 1 1 "10 pA forced SFD"}
    {300e-12 1 0 0 "300 pA forced CTIA"}
    {300e-12 0 0 1 "300 pA auto after a railed CTIA"}
}
set judged 6

# Time the run
# A frame is 390 clock cycles and its READ starts after 294 of them.
set period 97.5e-6
set read 73.5e-6
set step 23e-6
set low 0.6e-6
set start [expr {5 * $step + $low}]
set stop [expr {$start + [llength $frames] * $period + 2e-6}]

# Write a PWL source
proc frame_pwl {points scale} {
    set text "PWL("
    foreach {time value} $points {
        append text " $time {$scale*$value}"
    }
    return "$text)"
}

# Step the photocurrent and force pins during the previous read
# The trim search runs at 50 pA, and the first frame's current starts while RST_N is low after the search.
# Each later change lands 10 us before its frame starts, while S0 holds DET at VREF.
set current {0 50e-12}
set force_ctia {0 0}
set force_sfd {0 0}
set expected {}
set index 0
foreach frame $frames {
    lassign $frame amps ctia sfd bit name
    set change [expr {$index == 0 ? $start - 0.4e-6 : $start + $index * $period - 10e-6}]
    set edge [expr {$change + 2e-9}]
    lappend current $change [lindex $current end] $edge $amps
    lappend force_ctia $change [lindex $force_ctia end] $edge $ctia
    lappend force_sfd $change [lindex $force_sfd end] $edge $sfd
    lappend expected $bit
    incr index
}

# Write the deck
set deck [file join $folder frame.sp]
set stream [open $deck w]
puts $stream [deck::head "frame bench"]
puts $stream ".param trim=16"
puts $stream [deck::pins]
puts $stream [deck::detector PHOTO det [frame_pwl $current 1]]
puts $stream [deck::controller $folder [deck::start_pulses 5 $step $low] [frame_pwl $force_ctia vdd] [frame_pwl $force_sfd vdd]]
puts $stream "XSLICE vdd 0 vddpix det vref vrs trim0 trim1 trim2 trim3 trim4"
puts $stream "+ rsti smpi cdsi cmpi lrni fsfdi inti xferi sel0i sel1i sel2i sel3i sel4i sel5i sel6i sel7i prei shi rbl out slice"
puts $stream "COUT out 0 1p"

# Pause after each frame to report it
set frame_stops {}
set frame_steps {}
set index 0
foreach frame $frames {
    set end [expr {$start + ($index + 1) * $period}]
    lappend frame_stops "stop when time = [format %.6g $end]"
    lappend frame_steps "resume" "echo progress: frame [expr {$index + 1}] of [llength $frames] simulated ([lindex $frame 4])"
    incr index
}

# Resolve the first read slot of each frame
set windows {}
for {set index 0} {$index < [llength $frames]} {incr index} {
    set begin [expr {$start + $index * $period + $read}]
    lappend windows [list [expr {$begin - 0.1e-6}] [expr {$begin + 3.1e-6}]]
}
puts $stream [deck::time_points $windows 20e-9]
set decide "
let bright = v(xslice.xpixel.bright)
let sampled = v(xslice.xpixel.[deck::leaf_net xcompare.inp])
let threshold = v(xslice.xpixel.[deck::leaf_net xcompare.inm])
let decided = bright\[length(bright) - 1\] gt $half
print sampled\[length(sampled) - 1\] threshold\[length(threshold) - 1\] decided"
puts $stream ".control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xslice.cmp) v(xslice.cds) v(xslice.xpixel.bright) v(xslice.xpixel.[deck::leaf_net xcompare.inp]) v(xslice.xpixel.[deck::leaf_net xcompare.inm])
+ v(xslice.int) v(xslice.sh) v(rbl) v(xslice.xpixel.outc) v(xslice.xpixel.node)
+ v(xslice.xcolumn.hold) i(vpixel)
[deck::search "[join $frame_stops "\n"]\ntran 10n $stop 0 50n" $step 22.55e-6 $decide $vdd]

* Run the frames at the code found
[join $frame_steps "\n"]
resume
let cds = v(xslice.cds)
let integrate = v(xslice.int)
let sh = v(xslice.sh)
let rbl = v(rbl)
let outc = v(xslice.xpixel.outc)
let node = v(xslice.xpixel.node)
let hold = v(xslice.xcolumn.hold)
let ipix = i(vpixel)
wrdata frames.txt cds integrate sh rbl outc node hold ipix
.endc"
close $stream

# Simulate
set text [deck::run $deck [file join $folder frame.log]]
deck::trim_code $text

# Measure each frame
set wave [waveform::read [file join $folder frames.txt]]
dict set wave int [dict get $wave integrate]
set found [frames::split $wave $vdd]
if {[llength $found] != [llength $frames]} {
    error "the run holds [llength $found] frames for the [llength $frames] driven"
}
set measured {}
foreach frame $found description $frames want $expected {
    set figures [frames::measure $wave $frame $vdd]
    lappend measured $figures
    puts "frame [lindex $description 4]: range bit [dict get $figures sfd], expected $want"
    if {[llength $measured] > $judged} {
        continue
    }
    puts "end_slope_ratio = [format %.4f [dict get $figures slope_ratio]]"
    puts "pixel_uw = [format %.4f [dict get $figures power_uw]]"
    puts "read_error_mv = [format %.4f [dict get $figures read_error_mv]]"
}
puts "range_errors = [frames::range_errors [lrange $measured 0 $judged-1] [lrange $expected 0 $judged-1]]"
puts "recovery_errors = [frames::range_errors [lrange $measured $judged end] [lrange $expected $judged end]]"
