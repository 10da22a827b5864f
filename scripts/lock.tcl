# Closed loop at one corner, and its lock transient plot

set corner [lindex $argv 0]
if {$corner eq ""} {
    set corner tt
}
set plot_only [expr {"--plot-only" in $argv}]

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
    puts "signoff sim signoff/gopril.toml loop --corner $corner (about 20 minutes of CPU)"
    set log build/signoff/gopril.sim.loop/spec/loop/$corner/command.log
    file delete -force build/signoff/gopril.sim.loop
    set offset 0
    set channel [open |[list signoff sim signoff/gopril.toml loop --corner $corner 2>@1] r]
    fconfigure $channel -blocking 0 -buffering line
    fileevent $channel readable [list relay $channel $log]
    after 5000 [list poll $log]
    vwait done
    if {$done} {
        puts stderr "loop bench failed"
        exit 1
    }
}

# Draw the lock transient
set cycles build/signoff/gopril.sim.loop/spec/loop/$corner/cycles.csv
if {![file exists $cycles]} {
    puts stderr "no cycle table at $cycles"
    exit 1
}
exec python3 scripts/plot_lock.py $cycles doc/plots/lock_$corner.png >@ stdout 2>@ stderr
puts "wrote doc/plots/lock_$corner.png"
