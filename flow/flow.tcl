#!/usr/bin/env tclsh
# Control logic through the stock flow

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set log [file join $work flow.log]

# Use at most two cores, since other runs share the machine. nproc follows OMP_NUM_THREADS, which
# signoff sets to 1, so the flow runs on one core inside a sign-off run.
set cores [exec nproc]
if {$cores > 2} {
    set cores 2
}

set make [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=$cores]

# Run one target of the flow, and stop with the log's tail if it fails
proc stage {target} {
    global make log
    puts "flow: $target"
    flush stdout
    set start [clock seconds]
    if {[catch {exec {*}$make $target >>& $log}]} {
        puts stderr "flow: $target failed, last lines of $log:"
        set channel [open $log]
        set lines [split [string trimright [read $channel]] "\n"]
        close $channel
        puts stderr [join [lrange $lines end-30 end] "\n"]
        exit 1
    }
    puts "flow: $target done in [expr {[clock seconds] - $start}] s"
    flush stdout
}

file mkdir $work
close [open $log w]
puts "flow: NUM_CORES=$cores, log in $log"

# Start from the RTL every time, with no report left from an earlier run
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}

# Synthesis to a filled layout
foreach target {synth floorplan place cts route finish} {
    stage $target
}

# KLayout DRC of the final GDS
stage drc

puts "flow: reports in [file join $work reports sky130hd gopril_logic base]"
