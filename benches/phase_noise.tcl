#!/usr/bin/env tclsh
# phase noise at 1 MHz, Leeson with the frequency noise of the gates and tails

set root [pwd]
set run_dir $env(SIGNOFF_DIR)
set script [file join $root scripts phasenoise.py]

set band 4
set vtune 0.6
if {[info exists env(SIGNOFF_BAND)]} {
    set band [expr {int($env(SIGNOFF_BAND))}]
}
if {[info exists env(SIGNOFF_VTUNE)]} {
    set vtune $env(SIGNOFF_VTUNE)
}

# vtune steps either side of the point for the gate gain, trim codes for the tail gain
set vtune_step 0.01
set trims {4 5}
set stop 10n

# the extraction flattens qvco, the schematic keeps its levels
set handle [open $env(SIGNOFF_NETLIST)]
set netlist [read $handle]
close $handle
set flat [regexp {xosc_i_xvaractor_gp} $netlist]

proc gates {instance} {
    global flat
    set nets {}
    foreach core {i q} {
        foreach side {gp gn} {
            if {$flat} {
                lappend nets "$instance.xosc_${core}_xvaractor_$side"
            } else {
                lappend nets "$instance.xosc_$core.xvaractor.$side"
            }
        }
    }
    return $nets
}

source [file join $root benches ngspice.tcl]
ngspice_folder $run_dir
set step_max [sweep_step $root]

proc deck {name title lines} {
    global env
    set text [list $title ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" {*}$lines .end]
    set handle [open $name.sp w]
    puts $handle [join $text \n]
    close $handle
    return $name
}

proc fragment {name} {
    global root
    return ".include [file join $root benches $name.spice]"
}

# tank and core, and the low-frequency noise, at the operating point

set point ".param band=$band vtune=$vtune"
set decks {}
lappend decks [deck leeson "phase_noise Leeson estimate of core I of qvco" \
    [list [fragment phase_noise_bias] $point [fragment phase_noise_leeson]]]

set lines [list [fragment phase_noise_bias] $point [fragment phase_noise_lf] "* mean of the four varactor gates"]
set previous 0
foreach net [gates xdut] index {1 2 3 4} {
    set node gate$index
    if {$index == 4} {
        set node gate_mean
    }
    lappend lines "egate$index $node $previous $net 0 0.25"
    set previous $node
}
lappend decks [deck lf "phase_noise low-frequency noise at the varactor gates and the tails" $lines]

# kicked sweep runs of the whole circuit

set sweeps [list \
    [list vtune_low [expr {$vtune - $vtune_step}] 4] \
    [list vtune_high [expr {$vtune + $vtune_step}] 4] \
    [list trim_low $vtune [lindex $trims 0]] \
    [list trim_high $vtune [lindex $trims 1]]]
set gate_probes {}
foreach net [gates xdut.xqvco] {
    lappend gate_probes "v($net)"
}
foreach sweep $sweeps {
    lassign $sweep name level trim
    lappend decks [deck $name "phase_noise sweep run, band $band, vtune $level, trim $trim" [list \
        [fragment fixture] \
        ".param sweep=1 band=$band vtune=$level trim=$trim" \
        ".control" \
        "save \$probes $gate_probes" \
        "tran 2p $stop 0 $step_max" \
        "wrdata $name.txt \$probes $gate_probes" \
        ".endc"]]
}

# two ngspice processes at a time; xargs fails if any of them does
if {[catch {exec xargs -P 2 -I NAME sh -c {ngspice -b NAME.sp > NAME.log 2>&1} << [join $decks \n]} message]} {
    puts stderr "ngspice failed: $message"
    exit 1
}
foreach name $decks {
    set text [ngspice_log $name]
    if {$name eq "leeson"} {
        set leeson $text
    }
}

# the Leeson figures as the deck prints them, then the sum
set pn {}
foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $leeson] {
    puts "$name = $value"
    if {$name eq "pn_dbc_hz"} {
        set pn $value
    }
}
if {$pn eq ""} {
    puts stderr "leeson: no pn_dbc_hz"
    exit 1
}

set command [list python3 $script --leeson $pn \
    --gate-noise lf_gate.txt --tail-noise lf_tail.txt --combined-noise lf_combined.txt 30 \
    --tuning vtune_low.txt vtune_high.txt --trim trim_low.txt trim_high.txt \
    --vtune-step [expr {2 * $vtune_step}] --gates {*}$gate_probes]
if {[catch {exec {*}$command 2>@1} output]} {
    puts stderr "phase noise sum failed: $output"
    exit 1
}
puts $output
