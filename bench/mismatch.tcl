# Mismatch bench of an eight-pixel die

set here [file dirname [file normalize [info script]]]
source [file join $here lib deck.tcl]
source [file join $here lib frames.tcl]

set folder [deck::setting SIGNOFF_DIR]
set vdd [deck::setting SIGNOFF_VDD]
set half [expr {$vdd / 2.0}]
set pixels 8
set step 23e-6
set low 0.6e-6
set decision 22.55e-6
set checks {{low 37.5e-12 0} {high 62.5e-12 1}}

# Step the photocurrent of every pixel while RST_N is low
set current "PWL(0 50e-12"
set stops {}
set index 5
foreach check $checks {
    lassign $check name amps
    set change [expr {$index * $step + 0.3e-6}]
    append current " $change [lindex $current end] [expr {$change + 2e-9}] $amps"
    lappend stops "stop when time = [format %.6g [expr {$index * $step + $decision}]]"
    incr index
}
append current ")"
set stop [expr {$index * $step}]

# Read the last value of each pixel's decision and sampled level
proc read_pixels {prefix pixels} {
    set lines {}
    for {set k 0} {$k < $pixels} {incr k} {
        lappend lines "let bright$k = v(xdie.xpixel$k.bright)" \
            "let sampled$k = v(xdie.xpixel$k.[deck::leaf_net xcompare.inp])" \
            "let ${prefix}_decision$k = bright$k\[length(bright$k) - 1\]" \
            "let ${prefix}_sampled$k = sampled$k\[length(sampled$k) - 1\]"
    }
    lappend lines "let threshold = v(xdie.xpixel0.[deck::leaf_net xcompare.inm])" "let ${prefix}_threshold = threshold\[length(threshold) - 1\]"
    return [join $lines "\n"]
}

# Write the deck
set deck [file join $folder mismatch.sp]
set stream [open $deck w]
puts $stream [deck::head "mismatch bench"]
puts $stream ".param trim=16"
puts $stream [deck::pins]
set nodes {}
for {set k 0} {$k < $pixels} {incr k} {
    puts $stream [deck::detector PHOTO$k det$k $current]
    lappend nodes det$k
}
puts $stream [deck::controller $folder [deck::start_pulses [expr {$index - 1}] $step $low] 0 0]
puts $stream "XDIE vdd 0 vddpix [join $nodes] vref vrs trim0 trim1 trim2 trim3 trim4"
puts $stream "+ rsti smpi cdsi cmpi lrni fsfdi inti xferi sel0i sel1i sel2i sel3i sel4i sel5i sel6i sel7i prei shi rbl out die"
puts $stream "COUT out 0 1p"

set saved {}
set terms {}
for {set k 0} {$k < $pixels} {incr k} {
    lappend saved "v(xdie.xpixel$k.bright)" "v(xdie.xpixel$k.[deck::leaf_net xcompare.inp])"
    lappend terms "(search_decision$k gt $half)"
}
set decide "[read_pixels search $pixels]
let count = [join $terms " + "]
let decided = count ge [expr {$pixels / 2}]
print count"
puts $stream ".control
set num_threads=1
save v(xdie.cmp) [join $saved] v(xdie.xpixel0.[deck::leaf_net xcompare.inm])

* Search the die-median trim code at 50 pA
* A bit stays set while half the pixels or more still read bright
[deck::search "[join $stops "\n"]\ntran 10n $stop 0 50n" $step $decision $decide $vdd]"
foreach check $checks {
    lassign $check name amps
    set printed {}
    for {set k 0} {$k < $pixels} {incr k} {
        lappend printed ${name}_decision$k ${name}_sampled$k
    }
    puts $stream "
* Check every pixel at [expr {$amps * 1e12}] pA
resume
[read_pixels $name $pixels]
print [join $printed] ${name}_threshold"
}
puts $stream "
* Finish the run and time the last strobe
resume
meas tran last_strobe when v(xdie.cmp)=$half fall=$index"
puts $stream ".endc"
close $stream

# Simulate
set text [deck::run $deck [file join $folder mismatch.log]]
deck::trim_code $text
set strobe [expr {[deck::value $text last_strobe] - ($index - 1) * $step}]
if {$strobe < 22.5e-6 || $strobe > 23e-6} {
    error "the last strobe ends [expr {$strobe * 1e6}] us into its step, outside its window"
}

# Count wrong picks at each level
foreach check $checks {
    lassign $check name amps want
    set threshold [deck::value $text ${name}_threshold]
    set decisions {}
    for {set k 0} {$k < $pixels} {incr k} {
        set voltage [deck::value $text ${name}_decision$k]
        set sampled [deck::value $text ${name}_sampled$k]
        lappend decisions $voltage
        puts "pixel $k at [expr {$amps * 1e12}] pA: sampled OUTC [format %.2f [expr {($sampled - $threshold) * 1e3}]] mV from VTH, [expr {$voltage > $half ? "SFD" : "CTIA"}]"
        puts "sampled_outc_mv = [format %.3f [expr {$sampled * 1e3}]]"
    }
    puts "wrong_[string map {. p} [format %g [expr {$amps * 1e12}]]] = [frames::wrong_picks $decisions $half $want]"
}
