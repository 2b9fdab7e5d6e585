# Slice at the typical corner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set folder build/slice
set progress [file join $folder spec frame tt command.log]
file delete -force $folder

# Start the frame bench through signoff
# signoff prints the figures only once the bench ends, so the bench's own log is followed meanwhile.
puts "running signoff sim signoff/pixel.toml frame --corner tt (run folder $folder)"
flush stdout
set pipe [open "|signoff sim signoff/pixel.toml frame --corner tt --out $folder 2>@1" r]
fconfigure $pipe -blocking 0
set shown 0
set output ""

# Follow the bench's log
proc follow {} {
    global progress shown
    if {![file exists $progress]} {
        return
    }
    set stream [open $progress r]
    set lines [split [string trimright [read $stream] "\n"] "\n"]
    close $stream
    foreach line [lrange $lines $shown end] {
        puts "  $line"
    }
    set shown [llength $lines]
    flush stdout
}

while {1} {
    append output [read $pipe]
    if {[eof $pipe]} {
        break
    }
    follow
    after 2000
}
follow
fconfigure $pipe -blocking 1
set failed [catch {close $pipe} message]

# Print the figures
puts [string trimright $output]
if {$failed} {
    puts "signoff sim failed: $message"
    exit 1
}
