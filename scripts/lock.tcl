# Closed loop at one corner, and its lock transient plot

set corner [lindex $argv 0]
if {$corner eq ""} {
    set corner tt
}
set plot_only [expr {"--plot-only" in $argv}]
set full [expr {"--full" in $argv}]

# The split run is the loop bench of CI, and the whole transistor run has its own configuration
if {$full} {
    set command [list signoff sim benches/loop/full.toml loop_full --corner $corner --out build/signoff/loop_full]
    set folder build/signoff/loop_full
    set runs build/signoff/loop_full/spec/loop_full/$corner
    set cpu "about an hour of CPU"
} else {
    set command [list signoff sim signoff/gopril.toml loop --corner $corner]
    set folder build/signoff/gopril.sim.loop
    set runs build/signoff/gopril.sim.loop/spec/loop/$corner
    set cpu "about 20 minutes of CPU"
}

# Follow the bench's own log while it runs, since signoff prints only at the end
proc follow {log} {
    global offset
    if {[file exists $log] && [file size $log] > $offset} {
        set channel [open $log r]
        seek $channel $offset
        set text [read $channel]
        set offset [tell $channel]
        close $channel
        puts -nonewline $text
        flush stdout
    }
}

proc relay {channel log} {
    global done
    if {[gets $channel line] >= 0} {
        puts $line
        return
    }
    if {[eof $channel]} {
        follow $log
        fconfigure $channel -blocking 1
        set done [expr {[catch {close $channel}] ? 1 : 0}]
    }
}

proc poll {log} {
    follow $log
    after 5000 [list poll $log]
}

# Run the loop bench
if {!$plot_only} {
    puts "[join $command] ($cpu)"
    set log $runs/command.log
    file delete -force $folder
    set offset 0
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0 -buffering line
    fileevent $channel readable [list relay $channel $log]
    after 5000 [list poll $log]
    vwait done
    if {$done} {
        puts stderr "loop bench failed"
        exit 1
    }
}

# Draw the lock transient of the whole transistor run
if {!$full} {
    puts "cycle tables: $runs/settling_cycles.csv and $runs/lock_cycles.csv"
    exit 0
}
set cycles $runs/cycles.csv
if {![file exists $cycles]} {
    puts stderr "no cycle table at $cycles"
    exit 1
}
exec python3 scripts/plot_lock.py $cycles doc/plots/lock_$corner.png >@ stdout 2>@ stderr
puts "wrote doc/plots/lock_$corner.png"
