#!/usr/bin/env tclsh
# Traga model fit and comparison

set root [file dirname [file dirname [file normalize [info script]]]]

set started {}

# stop the tools this script started, then fail
proc fail {message} {
    global started
    foreach name $started {
        if {[file exists $name.pid] && ![file exists $name.status]} {
            set handle [open $name.pid r]
            set pid [string trim [read $handle]]
            close $handle
            catch {exec kill $pid}
        }
    }
    puts stderr "model: $message"
    exit 1
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc number {path word} {
    if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
        fail "$path: '$word' is not a finite number"
    }
    return $word
}

# read rows that begin with a keyword, each with a fixed count of numbers
# Blank lines and '#' comments are skipped, and any other line fails.
proc read_rows {path keywords} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path r]
    set rows {}
    set line_number 0
    while {[gets $handle line] >= 0} {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        if {![dict exists $keywords $keyword]} {
            close $handle
            fail "$path line $line_number: unknown row '$line'"
        }
        if {[llength $words] != [dict get $keywords $keyword] + 1} {
            close $handle
            fail "$path line $line_number: expected [dict get $keywords $keyword] numbers after $keyword, found '$line'"
        }
        foreach word [lrange $words 1 end] {
            number "$path line $line_number" $word
        }
        lappend rows $words
    }
    close $handle
    return $rows
}

proc range_code {path range code} {
    if {$range ni {0 1} || $code != int($code) || $code < 0 || $code > 15 || ($code == 15 && $range != 1)} {
        fail "$path: no range $range and code $code"
    }
    return [expr {int($range)}],[expr {int($code)}]
}

# complex helpers on {re im}
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} {
        fail "division by a zero gate voltage"
    }
    list [expr {($ar * $br + $ai * $bi) / $denominator}] [expr {($ai * $br - $ar * $bi) / $denominator}]
}
proc cabs {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

proc wrap_degrees {angle} {
    while {$angle > 180.0} {
        set angle [expr {$angle - 360.0}]
    }
    while {$angle <= -180.0} {
        set angle [expr {$angle + 360.0}]
    }
    return $angle
}

# block table: output STATE G C TAIL_MA, block RANGE CODE GATE_RE GATE_IM DRAIN_RE DRAIN_IM TAIL_MA BIAS_MA
# Returns a dict with gate, gm, tail and bias per range,code and the output admittance per state.
proc read_blocks {path} {
    set blocks {}
    foreach row [read_rows $path {output 4 block 8}] {
        if {[lindex $row 0] eq "output"} {
            lassign $row - state conductance capacitance tail
            if {$state ni {0 1 2} || [dict exists $blocks output,$state]} {
                fail "$path: output state $state unknown or repeated"
            }
            if {$capacitance <= 0 || $conductance < 0} {
                fail "$path: output admittance of state $state is not a capacitance with loss"
            }
            dict set blocks output,$state [list $conductance $capacitance $tail]
            continue
        }
        lassign $row - range code gate_re gate_im drain_re drain_im tail bias
        set key [range_code $path $range $code]
        if {$code == 15 || [dict exists $blocks gate,$key]} {
            fail "$path: code $code of range $range repeated or out of range"
        }
        if {$tail <= 0} {
            fail "$path: tail current of range $range code $code is $tail mA"
        }
        set gate [list $gate_re $gate_im]
        dict set blocks gate,$key $gate
        dict set blocks gm,$key [cdiv [list $drain_re $drain_im] $gate]
        dict set blocks tail,$key $tail
        dict set blocks bias,$key $bias
    }
    foreach state {0 1 2} {
        if {![dict exists $blocks output,$state]} {
            fail "$path: no output admittance for state $state"
        }
    }
    foreach range {1 0} {
        for {set code 0} {$code <= 14} {incr code} {
            if {![dict exists $blocks gate,$range,$code]} {
                fail "$path: code $code of range $range is missing"
            }
        }
    }
    return $blocks
}

# Output admittance per code. The part that the selected cell adds grows with its
# tail current, so each code takes the mute admittance plus the top code's share
# scaled by its own tail.
proc output_admittance {blocks range code} {
    lassign [dict get $blocks output,2] mute_g mute_c
    lassign [dict get $blocks output,$range] top_g top_c top_tail
    set share [expr {[dict get $blocks tail,$range,$code] / $top_tail}]
    list [expr {$mute_g + ($top_g - $mute_g) * $share}] [expr {$mute_c + ($top_c - $mute_c) * $share}]
}

# load networks for benches/model_load.sp, one per range and code
proc write_load_networks {blocks path} {
    set handle [open $path w]
    puts $handle "* Load networks with the array's output admittance, generated by model/fit.tcl"
    foreach range {1 0} {
        for {set code 0} {$code <= 14} {incr code} {
            lassign [output_admittance $blocks $range $code] conductance capacitance
            set name ${range}_$code
            puts $handle "xload_$name outp_$name outn_$name vdd loadp_$name loadn_$name traga_load"
            if {$conductance > 0} {
                puts $handle [format "rarray_%s outp_%s outn_%s %.6g" $name $name $name [expr {1.0 / $conductance}]]
            }
            puts $handle [format "carray_%s outp_%s outn_%s %.6g" $name $name $name $capacitance]
            puts $handle "idrain_$name outp_$name outn_$name dc 0 ac 0.5"
            puts $handle "rloadp_$name loadp_$name 0 25"
            puts $handle "rloadn_$name loadn_$name 0 25"
        }
    }
    close $handle
}

# load table: load RANGE CODE FREQUENCY Z_RE Z_IM; returns Z_21 per range,code,frequency in MHz
proc read_load {path} {
    set load {}
    foreach row [read_rows $path {load 5}] {
        lassign $row - range code frequency z_re z_im
        set key [range_code $path $range $code],[expr {round($frequency / 1e6)}]
        if {[dict exists $load $key]} {
            fail "$path: range $range code $code repeats $frequency Hz"
        }
        dict set load $key [list $z_re $z_im]
    }
    foreach range {1 0} {
        for {set code 0} {$code <= 14} {incr code} {
            foreach megahertz {1700 1900 2000 2100 2300} {
                if {![dict exists $load $range,$code,$megahertz]} {
                    fail "$path: no Z_21 for range $range code $code at $megahertz MHz"
                }
            }
        }
    }
    return $load
}

# circuit table: circuit RANGE CODE GAIN_DB PHASE_DEG SUPPLY_MA, code 15 being mute
proc read_circuit {path} {
    set circuit {}
    foreach row [read_rows $path {circuit 5}] {
        lassign $row - range code gain phase supply
        set key [range_code $path $range $code]
        if {[dict exists $circuit $key]} {
            fail "$path: code $code of range $range repeated"
        }
        dict set circuit $key [list $gain $phase $supply]
    }
    foreach range {1 0} {
        for {set code 0} {$code <= 14} {incr code} {
            if {![dict exists $circuit $range,$code]} {
                fail "$path: code $code of range $range is missing"
            }
        }
    }
    if {![dict exists $circuit 1,15]} {
        fail "$path: no mute row"
    }
    return $circuit
}

# Third-order coefficient from the two-tone table: tone PIN_DBM FREQUENCY GATE_V LOAD_V.
# For i = a1 v - a3 v^3 and two tones of gate amplitude A, each tone's current is
# a1 A - 9/4 a3 A^3 and each product's 3/4 a3 A^3. Currents are load voltages over
# |Z_21| at their own frequency. Returns a3/a1 in 1/V^2 per level, lowest level first.
proc third_order {path load range code} {
    set levels {}
    foreach row [read_rows $path {tone 4}] {
        lassign $row - level frequency gate_v load_v
        set megahertz [expr {round($frequency / 1e6)}]
        if {$megahertz ni {1700 1900 2100 2300}} {
            fail "$path: $frequency Hz is neither a tone nor a product"
        }
        if {[dict exists $levels $level,$megahertz]} {
            fail "$path: $frequency Hz repeated at $level dBm"
        }
        set current [expr {$load_v / [cabs [dict get $load $range,$code,$megahertz]]}]
        dict set levels $level,$megahertz [list $gate_v $current]
    }
    set ratios {}
    foreach level [lsort -real -unique [lmap key [dict keys $levels] {lindex [split $key ,] 0}]] {
        foreach megahertz {1700 1900 2100 2300} {
            if {![dict exists $levels $level,$megahertz]} {
                fail "$path: no $megahertz MHz at $level dBm"
            }
        }
        set gate [expr {([lindex [dict get $levels $level,1900] 0] + [lindex [dict get $levels $level,2100] 0]) / 2.0}]
        set tone [expr {([lindex [dict get $levels $level,1900] 1] + [lindex [dict get $levels $level,2100] 1]) / 2.0}]
        set product [expr {([lindex [dict get $levels $level,1700] 1] + [lindex [dict get $levels $level,2300] 1]) / 2.0}]
        if {$gate <= 0 || $tone <= 0 || $product <= 0} {
            fail "$path: no tone or product at $level dBm"
        }
        lappend ratios [expr {4.0 / 3.0 * $product / (($tone + 3.0 * $product) * $gate * $gate)}]
    }
    if {[llength $ratios] < 2} {
        fail "$path: the two-tone run needs two levels"
    }
    return $ratios
}

# kappa of a parameter file (the typical fit, for the other corners)
proc read_kappa {path} {
    foreach row [read_rows $path {kappa 1 mute 3 cell 11}] {
        if {[lindex $row 0] eq "kappa"} {
            return [lindex $row 1]
        }
    }
    fail "$path: no kappa row"
}

# Parameter file for the model. a3/a1 of a differential pair is kappa (gm/I)^2 with kappa
# between 1/8 (square law) and 1/3 (weak inversion). Every cell runs at about the same
# current per um, so gm/I and a3/a1 are nearly the same at every code. kappa is fitted at
# the top code of the full range and carried to every code and range through its own gm/I.
proc write_params {path blocks load circuit kappa header} {
    set handle [open $path w]
    foreach line $header {
        puts $handle "# $line"
    }
    puts $handle "# cell: range code H_in (re im), gm in S (re im), Z_21 in ohm (re im), tail mA, bias mA, a3 in A/V^3"
    puts $handle [format "kappa %.6g" $kappa]
    lassign [dict get $circuit 1,15] gain phase supply
    puts $handle [format "mute %.6f %.6f %.6f" $gain $phase $supply]
    foreach range {1 0} {
        for {set code 0} {$code <= 14} {incr code} {
            set gate [dict get $blocks gate,$range,$code]
            set gm [dict get $blocks gm,$range,$code]
            set z21 [dict get $load $range,$code,2000]
            set tail [dict get $blocks tail,$range,$code]
            set a1 [cabs $gm]
            set a3 [expr {$kappa * pow($a1 / ($tail * 1e-3), 2) * $a1}]
            puts $handle [format "cell %d %d %.8g %.8g %.8g %.8g %.8g %.8g %.8g %.8g %.8g" $range $code \
                {*}$gate {*}$gm {*}$z21 $tail [dict get $blocks bias,$range,$code] $a3]
        }
    }
    close $handle
}

# model table: model RANGE CODE GAIN_DB PHASE_DEG IDD_MA
proc read_model {path} {
    set model {}
    foreach row [read_rows $path {model 5}] {
        lassign $row - range code gain phase supply
        set key [range_code $path $range $code]
        if {[dict exists $model $key]} {
            fail "$path: code $code of range $range repeated"
        }
        dict set model $key [list $gain $phase $supply]
    }
    foreach range {1 0} {
        for {set code 0} {$code <= 14} {incr code} {
            if {![dict exists $model $range,$code]} {
                fail "$path: code $code of range $range is missing"
            }
        }
    }
    return $model
}

# compare model and circuit over 15 codes and 2 ranges
proc compare {model_path circuit_path table_path} {
    set model [read_model $model_path]
    set circuit [read_circuit $circuit_path]
    set handle [open $table_path w]
    puts $handle "# range code gain_model_db gain_circuit_db phase_model_deg phase_circuit_deg idd_model_ma"
    set worst_gain 0.0
    set worst_phase 0.0
    set worst_supply 0.0
    foreach range {1 0} {
        for {set code 0} {$code <= 14} {incr code} {
            lassign [dict get $model $range,$code] model_gain model_phase model_supply
            lassign [dict get $circuit $range,$code] circuit_gain circuit_phase circuit_supply
            puts $handle [format "%d %d %.4f %.4f %.3f %.3f %.4f" $range $code $model_gain $circuit_gain $model_phase $circuit_phase $model_supply]
            set worst_gain [expr {max($worst_gain, abs($model_gain - $circuit_gain))}]
            set worst_phase [expr {max($worst_phase, abs([wrap_degrees [expr {$model_phase - $circuit_phase}]]))}]
            set worst_supply [expr {max($worst_supply, abs($model_supply - $circuit_supply))}]
        }
    }
    close $handle
    figure gain_error_db $worst_gain
    figure phase_error_deg $worst_phase
    figure idd_error_ma $worst_supply
}

# run one tool in the run folder; a failure, an error line or a missing output fails
proc run_tool {name arguments output} {
    puts "model: running $name"
    flush stdout
    file delete -force $output
    set log $name.log
    if {[catch {exec {*}$arguments > $log 2>@1} message]} {
        fail "$name failed ($message), see [file join [pwd] $log]"
    }
    check_tool $name $output
}

# start a tool beside this script; finish_tool waits for it and checks it
proc start_tool {name arguments output} {
    global started
    puts "model: starting $name"
    flush stdout
    file delete -force $output $name.status $name.pid
    exec sh -c {"$@" > "$0.log" 2>&1 & echo $! > "$0.pid"; wait $!; echo $? > "$0.status"} $name {*}$arguments &
    lappend started $name
}

proc finish_tool {name output} {
    while {![file exists $name.status] || [file size $name.status] == 0} {
        after 500
    }
    set handle [open $name.status r]
    set status [string trim [read $handle]]
    close $handle
    if {$status ne "0"} {
        fail "$name failed with status $status, see [file join [pwd] $name.log]"
    }
    check_tool $name $output
}

proc check_tool {name output} {
    set log $name.log
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach pattern {{(?n)^Error} {(?n)^ERROR} {operating point failed} {(?i)timestep too small} {(?n)^FATAL} {(?i)measurement.*failed}} {
        if {[regexp $pattern $text match]} {
            fail "$name: '$match' in [file join [pwd] $log]"
        }
    }
    if {![file exists $output] || [file size $output] == 0} {
        fail "$name wrote no $output"
    }
}

# copy a deck with its part lines set
proc write_part {from to settings} {
    set handle [open $from r]
    set text [read $handle]
    close $handle
    foreach {name value} $settings {
        if {[regsub -line "^set $name = .*\$" $text "set $name = $value" text] != 1} {
            fail "$from holds no single line 'set $name = ...'"
        }
    }
    set handle [open $to w]
    puts -nonewline $handle $text
    close $handle
}

# join the parts' tables in order
proc join_parts {parts to} {
    set handle [open $to w]
    foreach part $parts {
        set input [open $part r]
        puts -nonewline $handle [read $input]
        close $input
    }
    close $handle
}

proc copy_text {from to {transform {}}} {
    if {![file readable $from]} {
        fail "cannot read $from"
    }
    set handle [open $from r]
    set text [read $handle]
    close $handle
    if {$transform ne ""} {
        set text [{*}$transform $text]
    }
    set handle [open $to w]
    puts -nonewline $handle $text
    close $handle
}

# keep the top level of ip/traga.sp without its includes
proc top_level_only {text} {
    if {![regexp -line {^\.subckt traga } $text]} {
        fail "ip/traga.sp holds no .subckt traga"
    }
    set kept {}
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^\s*\.include} $line]} {
            lappend kept $line
        }
    }
    return [join $kept "\n"]
}

# compile the model with a parameter file and print its table
proc run_model {params mode output} {
    global root
    run_tool iverilog_$mode [list iverilog -g2012 -DTRAGA_PARAMS="$params" -o model_$mode.vvp \
        [file join $root model traga_model.sv] [file join $root model traga_model_tb.sv]] model_$mode.vvp
    run_tool model_$mode [list vvp -n model_$mode.vvp +$mode] model_$mode.log
    set handle [open model_$mode.log r]
    set lines [lsearch -all -inline -regexp [split [read $handle] "\n"] {^(model|sweep) }]
    if {[llength $lines] == 0} {
        fail "the model printed no rows in model_$mode.log"
    }
    close $handle
    set handle [open $output w]
    puts $handle [join $lines "\n"]
    close $handle
}

# the whole bench at the corner of the run
proc bench {} {
    global root env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set"
        }
    }
    set corner $env(SIGNOFF_CORNER)
    cd $env(SIGNOFF_DIR)
    puts "model: corner $corner in [pwd]"

    # lay out the run folder
    set handle [open .spiceinit w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $handle "osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi"
    }
    close $handle
    if {[file normalize $env(SIGNOFF_HEADER)] ne [file normalize header.spice]} {
        copy_text $env(SIGNOFF_HEADER) header.spice
    }
    if {[file normalize $env(SIGNOFF_NETLIST)] ne [file normalize cells.spice]} {
        copy_text $env(SIGNOFF_NETLIST) cells.spice
    }
    copy_text [file join $root ip traga.sp] traga_top.sp top_level_only
    foreach deck {load_network.sp selects.sp model_blocks.sp model_load.sp model_circuit.sp model_twotone.sp} {
        copy_text [file join $root benches $deck] $deck
    }

    # block fit and whole circuit in four parts each, and at tt the two-tone run, side by side
    # Each ngspice run keeps one thread. Split by range and by the lower and upper codes,
    # no run takes more than 11 operating points, which sets the time of this bench.
    set low {( 0 1 2 3 4 5 6 7 )}
    set high {( 8 9 10 11 12 13 14 )}
    set parts {}
    foreach {range name} {1 full 0 half} {
        foreach {codes half} [list $low low $high high] {
            set output [expr {$range == 1 && $half eq "low"}]
            set circuit_codes $codes
            if {$range == 1 && $half eq "high"} {
                set circuit_codes {( 8 9 10 11 12 13 14 15 )}
            }
            write_part model_blocks.sp blocks_${name}_$half.sp [list part_output $output \
                part_ranges "( $range )" part_codes $codes part_out blocks_${name}_$half.txt]
            write_part model_circuit.sp circuit_${name}_$half.sp [list \
                part_ranges "( $range )" part_codes $circuit_codes part_out circuit_${name}_$half.txt]
            lappend parts ${name}_$half
        }
    }
    foreach part $parts {
        start_tool blocks_$part [list ngspice -b blocks_$part.sp] blocks_$part.txt
        start_tool circuit_$part [list ngspice -b circuit_$part.sp] circuit_$part.txt
    }
    if {$corner eq "tt"} {
        start_tool twotone {ngspice -b model_twotone.sp} model_twotone.txt
    }

    # fit the blocks
    set tables {}
    foreach part $parts {
        finish_tool blocks_$part blocks_$part.txt
        lappend tables blocks_$part.txt
    }
    join_parts $tables model_blocks.txt
    set blocks [read_blocks model_blocks.txt]
    write_load_networks $blocks model_output.sp
    run_tool load {ngspice -b model_load.sp} model_load.txt
    set load [read_load model_load.txt]

    # whole circuit through the top level
    set tables {}
    foreach part $parts {
        finish_tool circuit_$part circuit_$part.txt
        lappend tables circuit_$part.txt
    }
    join_parts $tables model_circuit.txt
    set circuit [read_circuit model_circuit.txt]

    # third-order term from the typical corner
    if {$corner eq "tt"} {
        finish_tool twotone model_twotone.txt
        set ratios [third_order model_twotone.txt $load 1 14]
        set a1 [cabs [dict get $blocks gm,1,14]]
        set density [expr {$a1 / ([dict get $blocks tail,1,14] * 1e-3)}]
        set kappa [expr {[lindex $ratios 0] / ($density * $density)}]
        figure a3_ratio_low_per_v2 [lindex $ratios 0]
        figure a3_ratio_high_per_v2 [lindex $ratios 1]
        figure kappa $kappa
        set source "kappa from the two-tone run of this corner"
    } else {
        set kappa [read_kappa [file join $root model traga_tt.txt]]
        set source "kappa from the typical fit in model/traga_tt.txt"
    }
    set run [pwd]
    if {[string first $root/ $run] == 0} {
        set run [string range $run [string length $root/] end]
    }
    set header [list \
        "Traga model parameters, generated by model/fit.tcl in the run of signoff bench model in $run" \
        "corner $corner: $env(SIGNOFF_PROCESS), $env(SIGNOFF_VDD) V, $env(SIGNOFF_TEMP) C, with the cells that signoff gives (the array extracted)" \
        $source]
    write_params traga_params.txt $blocks $load $circuit $kappa $header

    # run the model and compare
    run_model traga_params.txt table model_gain.txt
    compare model_gain.txt model_circuit.txt model_table.txt

    # take the model's intercept and compression at the top code of the full range
    # The intercept is judged at the typical corner, whose two-tone run gives kappa.
    if {$corner eq "tt"} {
        run_model traga_params.txt top model_sweep.txt
        source [file join $root model compression.tcl]
        set results [measure_sweeps model_sweep.txt]
        figure oip3_dbm [lindex [dict get $results 1,14] 1]
        figure op1db_model_dbm [lindex [dict get $results 1,14] 0]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        bench {
            bench
        }
        compare {
            if {$argc != 4} {
                fail "usage: fit.tcl compare MODEL CIRCUIT TABLE"
            }
            compare {*}[lrange $argv 1 end]
        }
        params {
            if {$argc != 6} {
                fail "usage: fit.tcl params BLOCKS LOAD CIRCUIT KAPPA OUT"
            }
            lassign [lrange $argv 1 end] blocks_path load_path circuit_path kappa out
            write_params $out [read_blocks $blocks_path] [read_load $load_path] [read_circuit $circuit_path] \
                [number kappa $kappa] [list "Traga model parameters, generated by model/fit.tcl params"]
            puts "model: wrote $out"
        }
        third_order {
            if {$argc != 3} {
                fail "usage: fit.tcl third_order TWOTONE LOAD"
            }
            set ratios [third_order [lindex $argv 1] [read_load [lindex $argv 2]] 1 14]
            figure a3_ratio_low_per_v2 [lindex $ratios 0]
            figure a3_ratio_high_per_v2 [lindex $ratios 1]
        }
        default {
            fail "usage: fit.tcl bench|compare|params|third_order ..."
        }
    }
}
