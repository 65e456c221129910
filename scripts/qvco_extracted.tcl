#!/usr/bin/env tclsh
# usage: tclsh scripts/qvco_extracted.tcl ?magic_netlist? ?output?

set magic_file [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/extracted/qvco.spice"}]
set output_file [expr {[llength $argv] > 1 ? [lindex $argv 1] : "build/qvco_extracted.spice"}]
set cell_files {cells/qvco.spice cells/oscillator.spice cells/core.spice cells/varactor.spice cells/band_bank.spice}

proc fail {message} {
    puts stderr "qvco_extracted.tcl: $message"
    exit 1
}

proc read_lines {path {fold 1}} {
    if {[catch {open $path r} handle]} {
        fail "cannot read $path"
    }
    set lines {}
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne "" && [string index $line 0] ne "*"} {
            lappend lines [expr {$fold ? [string tolower $line] : $line}]
        }
    }
    close $handle
    return $lines
}

# schematic subcircuits
foreach path $cell_files {
    set name ""
    foreach line [read_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            .subckt {
                set name [lindex $words 1]
                set ports($name) [lrange $words 2 end]
                set body($name) {}
            }
            .ends {set name ""}
            default {
                if {$name ne ""} {lappend body($name) $words}
            }
        }
    }
}
if {![info exists body(qvco)]} {
    fail "no qvco subcircuit in the cells"
}

# flatten, with x1/n named x1_n as in signoff's netlists
proc flatten {cell prefix mapping} {
    global ports body devices
    foreach words $body($cell) {
        set name [lindex $words 0]
        if {[string index $name 0] ne "x"} {
            fail "$cell holds $name, which is no subcircuit or kit device"
        }
        set fields [lrange $words 1 end]
        set params {}
        while {[string first = [lindex $fields end]] >= 0} {
            set params [linsert $params 0 [lindex $fields end]]
            set fields [lrange $fields 0 end-1]
        }
        set model [lindex $fields end]
        set nets {}
        foreach net [lrange $fields 0 end-1] {
            if {[dict exists $mapping $net]} {
                lappend nets [dict get $mapping $net]
            } else {
                lappend nets $prefix$net
            }
        }
        if {[info exists body($model)]} {
            if {[llength $nets] != [llength $ports($model)]} {
                fail "$prefix$name gives [llength $nets] nets to $model"
            }
            set inner {}
            foreach port $ports($model) net $nets {
                dict set inner $port $net
            }
            flatten $model $prefix${name}_ $inner
        } else {
            lappend devices [list $prefix$name $nets $model $params]
        }
    }
}
set devices {}
set top {}
foreach port $ports(qvco) {
    dict set top $port $port
}
flatten qvco "" $top

# capacitors of Magic's netlist
set capacitors {}
set magic_devices {}
foreach line [read_lines $magic_file 0] {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {[string match cw* $first] || [string match rfloat* $first]} {
        lappend capacitors $words
    } elseif {[string index $first 0] eq "x"} {
        lappend magic_devices $words
    }
}
if {[llength $capacitors] == 0} {
    fail "$magic_file holds no wiring capacitance"
}

# Magic leaves the nets of interchangeable bank units unnamed. Each switch joins one
# unit's a and b nets, and the cap to the tank's tp plate tells a from b.
set unnamed {}
foreach words $magic_devices {
    foreach net [lrange $words 1 end] {
        if {[string match net_* $net] && [lsearch -exact $unnamed $net] < 0} {
            lappend unnamed $net
        }
    }
}
set rename {}
set magic_name {}
set pairs {}
foreach words $magic_devices {
    lassign $words name drain gate source
    if {[lindex $words 5] ne "sg13_lv_nmos" || ![string match band* $gate]} continue
    if {![string match net_* $drain] || ![string match net_* $source]} continue
    set key [lsort [list $drain $source]]
    if {[lsearch -exact $pairs [list $key $gate]] < 0} {
        lappend pairs [list $key $gate]
    }
}
foreach words $magic_devices {
    if {[lindex $words end-2] ne "cap_cmim" && [lindex $words 3] ne "cap_cmim"} continue
    lassign $words name top_plate bottom_plate
    if {[regexp {^([iq])_tp$} $top_plate -> core] && [string match net_* $bottom_plate]} {
        set side($bottom_plate) a
        set core_of($bottom_plate) $core
    }
    if {[regexp {^([iq])_tn$} $bottom_plate -> core] && [string match net_* $top_plate]} {
        set side($top_plate) b
        set core_of($top_plate) $core
    }
}
foreach entry $pairs {
    lassign $entry key gate
    lassign $key first second
    if {![info exists side($first)] || ![info exists side($second)] || $side($first) eq $side($second)} {
        fail "bank nets $first and $second are no unit's a and b"
    }
    set core $core_of($first)
    set bit [string range $gate 4 end]
    # the next free unit of that bit in that core, in the order of the schematic
    set unit ""
    foreach device $devices {
        lassign $device name nets model
        if {$model ne "sg13_lv_nmos" || [lindex $nets 1] ne $gate} continue
        if {![regexp "^xosc_${core}_xbank_a(\\d+)\$" [lindex $nets 0] -> index]} continue
        if {![dict exists $rename [lindex $nets 0]]} {
            set unit $index
            break
        }
    }
    if {$unit eq ""} {
        fail "no free unit of bit $bit in core $core for $first and $second"
    }
    foreach net $key {
        set schematic_net xosc_${core}_xbank_$side($net)$unit
        dict set rename $schematic_net $net
        dict set magic_name $net $schematic_net
    }
}

# the inner node of a resistor chain takes the name of the schematic node that joins two
# rppd between the same two named nets
proc chain_ends {net resistors} {
    set ends {}
    foreach resistor $resistors {
        lassign $resistor first second
        if {$first eq $net} {lappend ends $second}
        if {$second eq $net} {lappend ends $first}
    }
    return [lsort $ends]
}
set magic_resistors {}
foreach words $magic_devices {
    if {[lindex $words 4] ne "rppd"} continue
    set ends {}
    foreach net [lrange $words 1 2] {
        lappend ends [expr {[dict exists $magic_name $net] ? [dict get $magic_name $net] : $net}]
    }
    lappend magic_resistors $ends
}
set schematic_resistors {}
set schematic_nets {}
set chain_node {}
foreach device $devices {
    lassign $device name nets model
    if {$model ne "rppd"} continue
    lappend schematic_resistors [lrange $nets 0 1]
    lappend schematic_nets {*}[lrange $nets 0 1]
}
foreach net [lsort -unique $schematic_nets] {
    set ends [chain_ends $net $schematic_resistors]
    if {[llength $ends] == 2} {dict set chain_node $ends $net}
}
foreach net $unnamed {
    if {[dict exists $magic_name $net]} continue
    set ends [chain_ends $net $magic_resistors]
    if {[llength $ends] == 2 && [dict exists $chain_node $ends]} {
        dict set magic_name $net [dict get $chain_node $ends]
        dict unset chain_node $ends
    }
}
foreach net $unnamed {
    if {![dict exists $magic_name $net]} {
        fail "net $net of Magic's netlist has no schematic name"
    }
}

# Magic's MOS fingers, summed for each model, gate and pair of source and drain nets
# (a line with m stands for m fingers alike)
proc si {value} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([-+.0-9e]+)([fpnum]?)$} [string tolower $value] -> number unit]} {
        fail "cannot read the number $value"
    }
    return [expr {$unit eq "" ? $number : $number * [dict get $scale $unit]}]
}
proc parameters {fields defaults} {
    foreach field $fields {
        lassign [split [string tolower $field] =] key value
        dict set defaults $key $value
    }
    return $defaults
}
# a MOS's key, and which of its pair of nets, 0 or 1, each of its ends d and s is on
proc finger_key {model drain gate source} {
    set pair [lsort [list $drain $source]]
    return [list [list $model $gate $pair] [expr {$drain eq [lindex $pair 0] ? {d 0 s 1} : {d 1 s 0}}]]
}
proc add {sums key value} {
    upvar $sums sum
    set sum($key) [expr {[info exists sum($key)] ? $sum($key) + $value : $value}]
}
foreach words $magic_devices {
    set model [lindex $words 5]
    if {![string match sg13_lv_?mos $model]} continue
    set nets {}
    foreach net [lrange $words 1 3] {
        lappend nets [expr {[dict exists $magic_name $net] ? [dict get $magic_name $net] : $net}]
    }
    lassign [finger_key $model {*}$nets] key slot
    set p [parameters [lrange $words 6 end] {m 1 as 0 ad 0 ps 0 pd 0}]
    set m [dict get $p m]
    add fingers $key $m
    add finger_width $key [expr {$m * [si [dict get $p w]]}]
    set finger_length($key) [si [dict get $p l]]
    foreach end {d s} {
        add finger_area $key,[dict get $slot $end] [expr {$m * [si [dict get $p a$end]]}]
        add finger_perimeter $key,[dict get $slot $end] [expr {$m * [si [dict get $p p$end]]}]
    }
}

# Each MOS is written as its fingers in one line, w/ng with ng=1 and m=ng, pre_layout=0 and
# each finger's share of Magic's diffusion, as Magic's netlist simulates them. With ng>1 the kit
# divides the outer fringe capacitance by ng, and pre_layout=1 sets its overlap and charge
# length in its place, which put the block 0.35 to 0.78% above Magic's netlist. The line keeps
# one mismatch draw, as ng does, but the kit's 4 nm width draw then falls on one finger's width.
proc finger_line {name nets model params} {
    global fingers finger_area finger_perimeter finger_width finger_length used
    lassign [finger_key $model {*}[lrange $nets 0 2]] key slot
    set p [parameters $params {ng 1}]
    if {[dict size $p] != 3} {
        fail "$name has parameters other than w, l and ng: $params"
    }
    set ng [dict get $p ng]
    if {![info exists fingers($key)]} {
        fail "Magic's netlist has no finger of $name"
    }
    if {[info exists used($key)]} {
        fail "$name and $used($key) share gate, source and drain"
    }
    set used($key) $name
    set w [si [dict get $p w]]
    if {$fingers($key) != $ng || abs($finger_width($key) - $w) > 1e-3 * $w
            || abs($finger_length($key) - [si [dict get $p l]]) > 1e-9} {
        fail "Magic gives $name $fingers($key) fingers, [expr {$finger_width($key) * 1e6}] um wide in all, for ng=$ng w=[dict get $p w]"
    }
    set share [list w=[format %.6gu [expr {$w / $ng * 1e6}]] l=[dict get $p l] ng=1 m=$ng pre_layout=0]
    foreach end {s d} {
        lappend share a$end=[format %.6gp [expr {$finger_area($key,[dict get $slot $end]) / $ng * 1e12}]]
    }
    foreach end {s d} {
        lappend share p$end=[format %.6gu [expr {$finger_perimeter($key,[dict get $slot $end]) / $ng * 1e6}]]
    }
    return [join [concat $name $nets $model $share] " "]
}

# write
file mkdir [file dirname $output_file]
set out [open $output_file w]
puts $out "* qvco, schematic devices with the wiring capacitance of Magic's extraction"
puts $out "* generated by scripts/qvco_extracted.tcl from the cells and $magic_file"
puts $out ".subckt qvco $ports(qvco)"
foreach device $devices {
    lassign $device name nets model params
    if {[string match sg13_lv_?mos $model]} {
        puts $out [finger_line $name $nets $model $params]
    } else {
        puts $out [join [concat $name $nets $model $params] " "]
    }
}
foreach words $capacitors {
    set fields {}
    foreach field $words {
        if {[dict exists $magic_name $field]} {
            set field [dict get $magic_name $field]
        }
        lappend fields $field
    }
    puts $out [join $fields " "]
}
puts $out ".ends qvco"
close $out
puts "[llength $devices] devices, [llength $capacitors] capacitors and floating nets, [dict size $magic_name] nets renamed"
