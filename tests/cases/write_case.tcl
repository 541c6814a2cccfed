# Traga case writer

# write a case file under the generator's header
proc write_case {name lines} {
    global header
    set handle [open $name w]
    puts $handle $header
    foreach line $lines {
        puts $handle $line
    }
    close $handle
    puts "wrote $name"
}
