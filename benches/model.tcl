#!/usr/bin/env tclsh
# characterise the blocks into the model's tables, run the model, and hold it to the whole circuit

set root [pwd]
set run_dir $env(SIGNOFF_DIR)
set tables [file join $run_dir tables]
set script [file join $root scripts admittance.py]

# ngspice processes side by side, one thread each
set parallel 4
if {[info exists env(MODEL_PARALLEL)]} {
    set parallel $env(MODEL_PARALLEL)
}

set codes {0 1 2 3 4 5 6 7}
set step 2p
source [file join $root benches ngspice.tcl]
set step_max [sweep_step $root]
set sweep_stop 6n
set vtune_points {0 0.3 0.6 0.9 1.2}

# a driven run is steady soon after its 0.5 ns drive ramp; its last 10 periods are read, and the
# two halves must agree, so an unsettled run fails rather than reads
set drive_stop 2.5n

# drive levels around the amplitude estimate (2/pi) I_tail / G_T, which reads about 20% high
set level_shares {0.7 0.95}

file mkdir $tables
cd $run_dir

# ngspice reads its settings from the folder it runs in
set init [open .spiceinit w]
puts $init "set num_threads=1"
puts $init "set ng_nomodcheck"
foreach model {mosvar psp103 psp103_nqs r3_cmc} {
    puts $init "osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi $model.osdi]"
}
close $init

proc fail {message} {
    puts stderr $message
    exit 1
}

proc deck {name lines} {
    global env
    set handle [open $name.sp w]
    puts $handle "model bench, $name"
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle [join $lines \n]
    puts $handle ".end"
    close $handle
    return $name
}

proc fragment {name} {
    global root
    return ".include [file join $root benches $name.spice]"
}

# run queue

proc collect {channel log name} {
    global running failures finished
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "$name: $message"
    }
    close $log
    set handle [open $name.log]
    set text [read $handle]
    close $handle
    if {[regexp -nocase -line {^.*(\yerror\y|timestep too small|aborted).*$} $text line]} {
        lappend failures "$name: $line"
    }
    incr running -1
    set finished $name
}

proc simulate {names} {
    global parallel running failures finished
    set running 0
    set failures {}
    while {[llength $names] > 0 || $running > 0} {
        while {$running < $parallel && [llength $names] > 0} {
            set names [lassign $names name]
            set channel [open "|ngspice -b $name.sp 2>@1" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list collect $channel [open $name.log w] $name]
            incr running
        }
        vwait finished
    }
    if {[llength $failures] > 0} {
        fail "ngspice failed:\n[join $failures \n]"
    }
}

proc measure {args} {
    global script
    if {[catch {exec python3 $script {*}$args 2>@1} output]} {
        fail "measurement failed: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc table {name columns rows} {
    global tables env
    set handle [open [file join $tables $name.tbl] w]
    puts $handle "# corner $env(SIGNOFF_CORNER), vdd $env(SIGNOFF_VDD) V, $env(SIGNOFF_TEMP) C"
    puts $handle [join $columns " "]
    foreach row $rows {
        set values {}
        foreach column $columns {
            lappend values [dict get $row $column]
        }
        puts $handle [join $values " "]
    }
    close $handle
}

# small signal, inductor and bias

set decks {}
lappend decks [deck model_inductor [list [fragment model_inductor]]]
lappend decks [deck model_small [list [fragment model_small]]]
lappend decks [deck model_bias [list [fragment model_bias]]]
simulate $decks

set inductor [measure inductor model_inductor.txt --freq 5.9e9]
table inductor {freq_hz l_h rs_ohm} [list $inductor]

set rows {}
foreach trim $codes {
    set row [measure bias model_bias_on$trim.txt --en 1]
    lappend rows [dict merge [dict create en 1 trim $trim] $row]
}
lappend rows [dict merge [dict create en 0 trim 4] [measure bias model_bias_off.txt --en 0]]
table bias {en trim i_tail_a i_supply_a} $rows
set tail [dict get [lindex $rows 4] i_tail_a]

# drive frequency of each band, and the amplitude estimate from its loss
set rs [dict get $inductor rs_ohm]
set inductance [dict get $inductor l_h]
set rows {}
set estimates {}
foreach code $codes {
    set frequency [dict get [measure resonance model_small$code.txt] freq_hz]
    set drive($code) $frequency
    set loss [dict get [measure loss model_loss$code.txt --freq $frequency] g_tank_s]
    lappend rows [dict create code $code g_tank_s $loss]
    set reactance [expr {2 * acos(-1) * $frequency * $inductance}]
    set total [expr {$loss + $rs / ($rs * $rs + $reactance * $reactance)}]
    lappend estimates [expr {2 / acos(-1) * $tail / $total}]
}
table loss {code g_tank_s} $rows

set levels {}
foreach share $level_shares bound [list [tcl::mathfunc::min {*}$estimates] [tcl::mathfunc::max {*}$estimates]] {
    lappend levels [format %.3f [expr {$share * $bound}]]
}

# driven runs and the whole circuit, in one queue

proc driven {name code vtune amplitude frequency rotation} {
    global step step_max drive_stop
    deck $name [list \
        [fragment model_drive] \
        ".param band=$code vtune=$vtune amplitude=$amplitude drive_freq=$frequency rotation=$rotation" \
        ".control" \
        "save \$drive_probes" \
        "tran $step $drive_stop 0 $step_max" \
        "wrdata $name.txt \$drive_probes" \
        ".endc"]
}

set decks {}
foreach code $codes {
    set decks [linsert $decks 0 [deck model_sweep$code [list \
        [fragment fixture] \
        ".param sweep=1 band=$code vtune=0.6" \
        ".control" \
        "save \$probes" \
        "tran $step $sweep_stop 0 $step_max" \
        "wrdata model_sweep$code.txt \$probes" \
        ".endc"]]]
}
foreach code $codes {
    foreach level $levels index {0 1} {
        foreach rotation {1 -1} side {lag lead} {
            lappend decks [driven model_tank${code}a${index}$side $code 0.6 $level $drive($code) $rotation]
        }
    }
}
foreach vtune $vtune_points {
    if {$vtune == 0.6} {
        continue
    }
    foreach level $levels index {0 1} {
        lappend decks [driven model_varactor${vtune}a$index 4 $vtune $level $drive(4) 1]
    }
}
simulate $decks

set rows {}
foreach code $codes {
    foreach index {0 1} {
        set row [measure tank model_tank${code}a${index}lag.txt model_tank${code}a${index}lead.txt \
            --freq $drive($code)]
        lappend rows [dict merge [dict create code $code] $row]
    }
}
table tank {code amp_v freq_hz c_f g_s yc_s lag_deg} $rows

set rows {}
foreach vtune $vtune_points {
    foreach index {0 1} {
        set reference model_tank4a${index}lag.txt
        set run $reference
        if {$vtune != 0.6} {
            set run model_varactor${vtune}a$index.txt
        }
        set row [measure varactor $run $reference --freq $drive(4)]
        lappend rows [dict merge [dict create vtune_v $vtune] $row]
    }
}
table varactor {vtune_v amp_v dc_f} $rows

set rows {}
foreach index {0 1} {
    lappend rows [measure buffer model_tank4a${index}lag.txt --freq $drive(4)]
}
table buffer {amp_in_v amp_out_v vcm_v} $rows

# the model from its own tables

set model [file join $root model intquadvco.sv]
set top [file join $root benches model_report.sv]
if {[catch {exec iverilog -g2012 -o model.vvp $model $top 2>@1} message]} {
    fail "iverilog failed: $message"
}
if {[catch {exec vvp model.vvp +tables=$tables > model_report.txt 2>@1} message]} {
    fail "the model failed: $message"
}

set sweeps {}
foreach code $codes {
    lappend sweeps model_sweep$code.txt
}
if {[catch {exec python3 $script agreement model_report.txt {*}$sweeps 2>@1} output]} {
    fail "agreement failed: $output"
}
puts "drive_low_v = [lindex $levels 0]"
puts "drive_high_v = [lindex $levels 1]"
puts $output
