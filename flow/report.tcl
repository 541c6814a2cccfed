# Traga flow figures

proc flow_read {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# read one number from a flat metrics file
proc flow_metric {path key} {
    set pattern "\"[string map {. \\.} $key]\"\\s*:\\s*(\[^,\\s\}\]+)"
    set matches [regexp -all -inline $pattern [flow_read $path]]
    if {[llength $matches] != 2} {
        error "$path: [expr {[llength $matches] / 2}] values of $key, expected one"
    }
    set value [lindex $matches 1]
    if {![string is double -strict $value]} {
        error "$path: $key is '$value', not a number"
    }
    return $value
}

# worst setup and hold slack over the corners, from lines 'corner setup|hold slack_ns'
proc flow_corner_slacks {path corners} {
    foreach line [split [flow_read $path] "\n"] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s+(\S+)$} $line -> corner check slack]
            || $corner ni $corners || $check ni {setup hold}
            || ![string is double -strict $slack]} {
            error "$path: unreadable line '$line'"
        }
        if {[info exists slacks($corner,$check)]} {
            error "$path: $check slack at corner $corner given twice"
        }
        set slacks($corner,$check) $slack
    }
    set worst {}
    foreach check {setup hold} {
        foreach corner $corners {
            if {![info exists slacks($corner,$check)]} {
                error "$path: no $check slack at corner $corner"
            }
            if {![dict exists $worst $check] || $slacks($corner,$check) < [dict get $worst $check]} {
                dict set worst $check $slacks($corner,$check)
            }
        }
    }
    return $worst
}

# setup and hold slack, worst of the corners, and routing violations
# The flow's own worst slack over all corners must agree with the worst of the
# corner report, which shows that both corners were timed on the routed design.
proc flow_figures {corner_report final_metrics route_metrics {corners {slow fast}}} {
    set worst [flow_corner_slacks $corner_report $corners]
    foreach {check key} {setup finish__timing__setup__ws hold finish__timing__hold__ws} {
        set overall [flow_metric $final_metrics $key]
        if {abs($overall - [dict get $worst $check]) > 0.002} {
            error "$final_metrics: $key is $overall ns, but the worst corner in $corner_report gives [dict get $worst $check] ns"
        }
    }
    set violations [flow_metric $route_metrics detailedroute__route__drc_errors]
    if {![string is integer -strict $violations] || $violations < 0} {
        error "$route_metrics: '$violations' is no count of violations"
    }
    return [list \
        setup_slack_ns [format %.3f [dict get $worst setup]] \
        hold_slack_ns [format %.3f [dict get $worst hold]] \
        route_violations $violations]
}
