# Run signoff on each configuration
# signoff's exit code is the verdict: 0 for PASS or OPEN, 1 for FAIL, 2 for ERROR.
# The configurations run side by side, each line printed with its configuration's name as it comes.

if {[llength $argv] == 0} {
    puts stderr "no configuration given"
    exit 1
}

set failed {}
set running 0

# Print one line of a run, or close it at its end
proc relay {channel name} {
    global failed running done
    if {[gets $channel line] >= 0} {
        puts "$name: $line"
        flush stdout
        return
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        puts stderr "signoff run $name ended: $message"
        lappend failed $name
    } else {
        puts "signoff run $name ended"
    }
    incr running -1
    if {$running == 0} {
        set done 1
    }
}

# Start every configuration
foreach config $argv {
    set name [file rootname [file tail $config]]
    puts "signoff run $config"
    set channel [open |[list signoff run $config 2>@1] r]
    fconfigure $channel -blocking 0 -buffering line
    fileevent $channel readable [list relay $channel $name]
    incr running
}
vwait done

if {[llength $failed] > 0} {
    puts stderr "failed: $failed"
    exit 1
}
