# Overload bench of the slice

set here [file dirname [file normalize [info script]]]
source [file join $here lib deck.tcl]
source [file join $here lib frames.tcl]

set folder [deck::setting SIGNOFF_DIR]
set vdd [deck::setting SIGNOFF_VDD]
set half [expr {$vdd / 2.0}]

# Time two forced-CTIA frames at 3 nA
# The CTIA rails in the level check, and DET rises until the PMOS drains on it clamp it.
set period 97.5e-6
set low 0.6e-6
set frames 2
set stop [expr {$low + $frames * $period + 1e-6}]

# Write the deck
set deck [file join $folder overload.sp]
set stream [open $deck w]
puts $stream [deck::head "overload bench"]
puts $stream ".param trim=16"
puts $stream [deck::pins]
puts $stream [deck::detector PHOTO det 3e-9]
puts $stream [deck::controller $folder "PWL(0 0 $low 0 [expr {$low + 2e-9}] {vdd})" "{vdd}" 0]
puts $stream "XSLICE vdd 0 vddpix det vref vrs trim0 trim1 trim2 trim3 trim4"
puts $stream "+ rsti smpi cdsi cmpi lrni fsfdi inti xferi sel0i sel1i sel2i sel3i sel4i sel5i sel6i sel7i prei shi rbl out slice"
puts $stream "COUT out 0 1p"
set lines {s0 s0b s1 s1b s2 s2b}
set saved [list v(det) v(vdd) v(vref) v(xslice.xpixel.inn) v(xslice.rst) v(xslice.rstb) v(xslice.xfer) v(xslice.xferb)]
foreach line $lines {
    lappend saved v(xslice.xpixel.$line)
}
puts $stream ".control
set num_threads=1
set wr_singlescale
set wr_vecnames
save [join $saved]
tran 10n $stop 0 50n
let det = v(det)
let supply = v(vdd)
let reference = v(vref)
let ground = 0 * v(det)
let inn = v(xslice.xpixel.inn)
let rst = v(xslice.rst)
let rstb = v(xslice.rstb)
let xfer = v(xslice.xfer)
let xferb = v(xslice.xferb)
[join [lmap line $lines {format "let %s = v(xslice.xpixel.%s)" $line $line}] "\n"]
wrdata overload.txt det supply reference ground inn rst rstb xfer xferb [join $lines]
.endc"
close $stream

# Simulate
deck::run $deck [file join $folder overload.log]
set wave [waveform::read [file join $folder overload.txt]]

# Find the highest DET and the largest voltage across a device on DET or INN
set det_max [tcl::mathfunc::max {*}[waveform::column $wave det]]
set pairs {}
foreach other [list {*}$lines ground supply] {
    lappend pairs [list det $other]
}
foreach other {s1 s1b rst rstb xfer xferb ground supply} {
    lappend pairs [list inn $other]
}
lassign [frames::largest_difference $wave $pairs 0 $stop] stress first second time
puts "largest voltage across a device: [format %.3f $stress] V from $first to $second at [format %.2f [expr {$time * 1e6}]] us"
puts "det_max_v = [format %.4f $det_max]"
puts "stress_v = [format %.4f $stress]"

# Time DET back to VREF in each mid-frame reset
# The reset level is VREF plus the OTA offset and the reset pedestal, a few millivolts, so DET counts as
# restored within 20 mV of VREF.
set rises [waveform::crossings $wave rst $half rise]
set falls [waveform::crossings $wave rst $half fall]
set worst 0
set count 0
foreach rise $rises {
    set fall {}
    foreach time $falls {
        if {$time > $rise} {
            set fall $time
            break
        }
    }
    if {$fall eq "" || $fall - $rise > 1.5e-6} {
        continue
    }

    # Count a DET that is still away from VREF as the reset ends as not restored
    # It is then reported at the reset's length and the 10 cycles of CDS after it, which misses the row.
    if {[catch {frames::settle_time $wave det reference $rise $fall 0.02} restore]} {
        puts "mid-frame reset at [format %.2f [expr {$rise * 1e6}]] us: DET still more than 20 mV from VREF as RST falls"
        set restore [expr {$fall + 2.5e-6 - $rise}]
    } else {
        puts "mid-frame reset at [format %.2f [expr {$rise * 1e6}]] us: DET within 20 mV of VREF after [format %.3f [expr {$restore * 1e6}]] us"
    }
    set worst [expr {max($worst, $restore)}]
    incr count
}
if {$count != $frames} {
    error "found $count mid-frame resets for $frames frames"
}
puts "restore_us = [format %.4f [expr {$worst * 1e6}]]"
