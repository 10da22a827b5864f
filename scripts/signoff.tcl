# Run signoff on each configuration
# signoff's exit code is the verdict: 0 for PASS or OPEN, 1 for FAIL, 2 for ERROR.

if {[llength $argv] == 0} {
    puts stderr "no configuration given"
    exit 1
}

set failed {}
foreach config $argv {
    puts "signoff run $config"
    if {[catch {exec signoff run $config >@ stdout 2>@ stderr} message options]} {
        puts stderr "signoff run $config ended: $message"
        lappend failed $config
    }
}

if {[llength $failed] > 0} {
    puts stderr "failed: $failed"
    exit 1
}
