# Traga test harness

set passed 0
set failed 0
set missed 0

# Cases named in tests/known_misses fail without failing the run, and stay listed.
set known {}
set listing [file join [file dirname [file normalize [info script]]] known_misses]
if {[file exists $listing]} {
    set handle [open $listing r]
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend known [lindex $line 0]
        }
    }
    close $handle
}

proc record {name good detail} {
    global passed failed missed known
    if {$good} {
        incr passed
        puts "ok      $name"
    } elseif {$name in $known} {
        incr missed
        puts "missed  $name (listed in tests/known_misses): $detail"
    } else {
        incr failed
        puts "FAILED  $name: $detail"
    }
}

# run a command, returning whether it succeeded and its output
proc run {command} {
    set status [catch {exec -ignorestderr {*}$command 2>@1} output]
    return [list [expr {$status == 0}] $output]
}

# expect 'name = value' figures from a command within a relative tolerance
proc expect_command_figures {name command expected {tolerance 1e-3}} {
    lassign [run $command] ran output
    if {!$ran} {
        record $name 0 "failed: $output"
        return
    }
    foreach {figure value} $expected {
        if {![regexp -line "^$figure = (\\S+)$" $output -> got]} {
            record $name 0 "no figure $figure in: $output"
            return
        }
        if {abs($got - $value) > $tolerance * max(1.0, abs($value))} {
            record $name 0 "$figure is $got, expected $value"
            return
        }
    }
    record $name 1 ""
}

# expect a command to refuse its input
proc expect_command_failure {name command} {
    lassign [run $command] ran output
    record $name [expr {!$ran}] "accepted a bad input: $output"
}

# print the totals and end with the status
proc finish {} {
    global passed failed missed
    puts "$passed passed, $failed failed"
    if {$missed > 0} {
        puts "$missed listed misses"
    }
    exit [expr {$failed > 0}]
}
