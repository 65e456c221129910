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
foreach net $unnamed {
    if {![dict exists $magic_name $net]} {
        fail "net $net of Magic's netlist has no schematic name"
    }
}

# write
file mkdir [file dirname $output_file]
set out [open $output_file w]
puts $out "* qvco, schematic devices with the wiring capacitance of Magic's extraction"
puts $out "* generated by scripts/qvco_extracted.tcl from the cells and $magic_file"
puts $out ".subckt qvco $ports(qvco)"
foreach device $devices {
    lassign $device name nets model params
    puts $out [join [concat $name $nets $model $params] " "]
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
