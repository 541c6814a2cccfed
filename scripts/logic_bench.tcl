#!/usr/bin/env tclsh
# Traga decoder bench and reset test

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/logic_bench.tcl OUT_DIR"
    exit 2
}
set out [file normalize [lindex $argv 0]]
file mkdir $out

# compile and run one testbench, and pass on its figure
# vvp runs from the project's root because the model opens its parameter file by a relative path.
proc run_bench {name figure sources} {
    global out
    set image [file join $out $name.vvp]
    puts "compiling $name"
    if {[catch {exec -ignorestderr iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        puts stderr "error: $name does not compile:\n$message"
        exit 1
    }
    puts "running $name"
    if {[catch {exec vvp -n $image 2>@1} output]} {
        puts $output
        puts stderr "error: $name stopped with an error"
        exit 1
    }
    set log [open [file join $out $name.log] w]
    puts $log $output
    close $log
    set found [regexp -all -line -inline "^$figure = (\\d+)$" $output]
    if {[llength $found] != 2} {
        puts $output
        puts stderr "error: $name printed [expr {[llength $found] / 2}] lines '$figure = N', expected one"
        exit 1
    }
    foreach line [split $output "\n"] {
        if {![string match "$figure = *" $line]} {
            puts "  $line"
        }
    }
    puts "$figure = [lindex $found 1]"
}

run_bench logic_bench failures {rtl/traga_decoder.sv model/traga_model.sv rtl/traga_decoder_tb.sv}
run_bench logic_reset reset_unknowns {rtl/traga_decoder.sv rtl/traga_decoder_reset_tb.sv}
