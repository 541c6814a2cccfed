#!/usr/bin/env tclsh
# Traga decoder through the stock flow

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh flow/run.tcl OUT_DIR ?CORES?"
    exit 2
}
set out [file normalize [lindex $argv 0]]
set cores [expr {[llength $argv] == 2 ? [lindex $argv 1] : 2}]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow report.tcl]

if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) Makefile]]} {
    puts stderr "error: FLOW_HOME does not point to the flow's Makefile"
    exit 1
}
set env(TMPDIR) /tmp

# copy the design out of the repository
# The flow writes beside its configuration and into WORK_HOME, so both lie under the run folder.
set design [file join $out design]
file delete -force $design [file join $out work]
file mkdir [file join $design flow] [file join $design rtl] [file join $out work]
foreach path [glob -directory [file join $root flow] *.mk *.sdc *.tcl] {
    file copy $path [file join $design flow]
}
file copy [file join $root rtl traga_decoder.sv] [file join $design rtl]

# run the flow to the final report
set log [file join $out flow.log]
puts "running the flow in $out on $cores cores, log in $log"
set start [clock seconds]
set command [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $design flow config.mk] \
    WORK_HOME=[file join $out work] \
    NUM_CORES=$cores finish]
if {[catch {exec {*}$command >& $log} message]} {
    puts stderr "error: the flow stopped after [expr {[clock seconds] - $start}] s: $message"
    exec tail -n 30 $log >@ stdout
    exit 1
}
puts "flow finished in [expr {[clock seconds] - $start}] s"

# report the worst slacks and routing violations
set logs [file join $out work logs ihp-sg13g2 traga_decoder base]
set reports [file join $out work reports ihp-sg13g2 traga_decoder base]
set files [list [file join $reports 6_corner_slack.rpt] [file join $logs 6_report.json] [file join $logs 5_2_route.json]]
if {[catch {flow_figures {*}$files} figures]} {
    puts stderr "error: $figures"
    exit 1
}
foreach {name value} $figures {
    puts "$name = $value"
}
