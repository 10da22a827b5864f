# One bench at every crossing corner, its output kept in build/crossings

set bench [lindex $argv 0]
if {$bench eq ""} {
    puts stderr "no bench given"
    exit 1
}
set corners {ss_cold ff_hot_low ss_passive_low ff_passive_high}
file mkdir build/crossings

# Run the corners in turn, since a bench's runs share one build folder
set failed {}
foreach corner $corners {
    set log build/crossings/$bench.$corner.log
    puts "signoff sim benches/crossings.toml $bench --corner $corner > $log"
    if {[catch {exec signoff sim benches/crossings.toml $bench --corner $corner > $log 2>@1} message]} {
        puts stderr "$bench at $corner failed: see $log"
        lappend failed $corner
    }
}

if {[llength $failed] > 0} {
    puts stderr "$bench failed at: $failed"
    exit 1
}
