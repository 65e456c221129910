#!/usr/bin/env tclsh
# search band and vtune for 6.2 GHz, then report the buffer swing there

set root [pwd]
set run_dir $env(SIGNOFF_DIR)
set target 6.2e9
set tolerance 30e6
set stop 6e-9
set window [list [expr {$stop - 3e-9}] $stop]
set most_runs 8
source [file join $root benches ngspice.tcl]
set step_max [sweep_step $root]

# first guesses, corrected from each run; the frequency falls as vtune rises
set band_step 150e6
set tuning_slope -250e6

# ngspice reads its settings from the folder it runs in, one thread a run
set init [open [file join $run_dir .spiceinit] w]
puts $init "set num_threads=1"
puts $init "set ng_nomodcheck"
foreach model {mosvar psp103 psp103_nqs r3_cmc} {
    puts $init "osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi $model.osdi]"
}
close $init

proc simulate {band vtune} {
    global root run_dir stop env runs step_max
    incr runs
    set name [file join $run_dir "search$runs"]
    set deck [open $name.sp w]
    puts $deck "buffer search run $runs, band $band, vtune $vtune"
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck ".include [file join $root benches fixture.spice]"
    puts $deck ".option method=gear reltol=1e-4"
    puts $deck ".param sweep=1 band=$band vtune=$vtune"
    puts $deck ".control"
    puts $deck "save \$probes"
    puts $deck "tran 2p $stop 0 $step_max"
    puts $deck "wrdata $name.txt \$probes"
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
    cd $run_dir
    set failed [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $root
    if {$failed} {
        puts stderr "ngspice failed on $name.sp: $message"
        exit 1
    }
    foreach core {i q} {
        measure bias $name.txt [list l.xdut.xinductor_$core.lp#branch l.xdut.xinductor_$core.ln#branch] 2e-3
    }
    return [measure frequency $name.txt {v(xdut.i_tp) v(xdut.i_tn)} 0.2]
}

proc measure {what file signal floor} {
    global root window
    set script [file join $root scripts vcomeasure.py]
    set range [list --window {*}$window]
    if {$what eq "bias"} {
        set range {}
    }
    if {[catch {exec python3 $script $what $file {*}$range --floor $floor --signal {*}$signal} output]} {
        puts stderr "measurement failed: $output"
        exit 1
    }
    regexp {=\s*(\S+)} $output -> value
    return $value
}

proc clip {value} {
    expr {min(1.2, max(0.0, $value))}
}

set runs 0
set band 0
set vtune 0.6
set frequency [expr {[simulate $band $vtune] * 1e9}]

# band whose middle lies nearest the target
set guess [expr {min(7, max(0, round(($frequency - $target) / $band_step)))}]
if {$guess != $band} {
    set previous $frequency
    set frequency [expr {[simulate $guess $vtune] * 1e9}]
    set band_step [expr {($previous - $frequency) / ($guess - $band)}]
    set band $guess
}

# secant on vtune, stepping the band once vtune has run out at one end
while {abs($frequency - $target) > $tolerance} {
    if {$runs >= $most_runs} {
        puts stderr "no band and vtune within [expr {$tolerance / 1e6}] MHz of 6.2 GHz after $runs runs"
        exit 1
    }
    set previous_band $band
    set next [clip [expr {$vtune + ($target - $frequency) / $tuning_slope}]]
    if {$next == $vtune} {
        if {$frequency < $target && $band > 0} {
            incr band -1
        } elseif {$frequency > $target && $band < 7} {
            incr band
        } else {
            puts stderr "6.2 GHz lies outside every band, nearest [expr {$frequency / 1e9}] GHz at band $band"
            exit 1
        }
        set next 0.6
    }
    set result [expr {[simulate $band $next] * 1e9}]
    if {$band == $previous_band} {
        set slope [expr {($result - $frequency) / ($next - $vtune)}]
        if {$slope < -20e6} { set tuning_slope $slope }
    }
    set vtune $next
    set frequency $result
}

set file [file join $run_dir "search$runs.txt"]
set swing_i [measure amplitude $file {v(i_p) v(i_n)} 0.1]
set swing_q [measure amplitude $file {v(q_p) v(q_n)} 0.1]
puts "out_vpp = [expr {min($swing_i, $swing_q)}]"
puts "freq_ghz = [expr {$frequency / 1e9}]"
puts "band_code = $band"
puts "vtune_v = $vtune"
