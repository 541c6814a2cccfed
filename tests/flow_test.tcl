#!/usr/bin/env tclsh
# Traga flow figure tests

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] flow report.tcl]
source [file join $here harness.tcl]

proc case {name} {
    global here
    return [file join $here cases $name]
}

# expect exactly these figures
proc expect_figures {name files expected} {
    if {[catch {flow_figures {*}[lmap file $files {case $file}]} figures]} {
        record $name 0 "figures failed: $figures"
        return
    }
    if {$figures ne $expected} {
        record $name 0 "got {$figures}, expected {$expected}"
        return
    }
    record $name 1 ""
}

# expect an error that names the fault
proc expect_failure {name files pattern {corners {slow fast}}} {
    if {![catch {flow_figures {*}[lmap file $files {case $file}] $corners} message]} {
        record $name 0 "gave figures {$message} instead of failing"
        return
    }
    record $name [string match $pattern $message] $message
}

# known answers, worst corner first and last
set clean {setup_slack_ns 3.814 hold_slack_ns 0.173 route_violations 0}
expect_figures corners {flow_corners.rpt flow_final.json flow_route.json} $clean
expect_figures corners_swapped {flow_corners_swapped.rpt flow_final.json flow_route.json} $clean

# negative hold slack and routing violations
expect_figures negative_hold {flow_negative.rpt flow_final_negative.json flow_route.json} \
    {setup_slack_ns 0.030 hold_slack_ns -0.052 route_violations 0}
expect_figures dirty_route {flow_corners.rpt flow_final.json flow_route_dirty.json} \
    {setup_slack_ns 3.814 hold_slack_ns 0.173 route_violations 4}

# missing, garbled and disagreeing inputs
expect_failure no_corner_report {no_such_file.rpt flow_final.json flow_route.json} "*missing*"
expect_failure no_final_metrics {flow_corners.rpt no_such_file.json flow_route.json} "*missing*"
expect_failure no_route_metrics {flow_corners.rpt flow_final.json no_such_file.json} "*missing*"
expect_failure one_corner {flow_one_corner.rpt flow_final.json flow_route.json} "*no hold slack at corner fast*"
expect_failure garbled_corner {flow_garbled.rpt flow_final.json flow_route.json} "*unreadable line*"
expect_failure corner_twice {flow_twice.rpt flow_final.json flow_route.json} "*given twice*"
expect_failure no_hold_metric {flow_corners.rpt flow_final_no_hold.json flow_route.json} "*0 values of finish__timing__hold__ws*"
expect_failure hold_metric_twice {flow_corners.rpt flow_final_twice.json flow_route.json} "*2 values of finish__timing__hold__ws*"
expect_failure disagreeing {flow_corners.rpt flow_final_negative.json flow_route.json} "*worst corner*"
expect_failure garbled_route {flow_corners.rpt flow_final.json flow_route_garbled.json} "*not a number*"
expect_failure other_corners {flow_corners.rpt flow_final.json flow_route.json} "*unreadable line*" {slow typical}

finish
