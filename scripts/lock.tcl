# Closed loop at one corner, and its lock transient plot

set corner [lindex $argv 0]
if {$corner eq ""} {
    set corner tt
}
set plot_only [expr {"--plot-only" in $argv}]

# Run the loop bench
if {!$plot_only} {
    puts "signoff sim signoff/gopril.toml loop --corner $corner"
    if {[catch {exec signoff sim signoff/gopril.toml loop --corner $corner >@ stdout 2>@ stderr} message]} {
        puts stderr "loop bench failed: $message"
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
