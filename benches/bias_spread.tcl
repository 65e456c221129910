#!/usr/bin/env tclsh
# spread of the core tail current over fixed mismatch seeds, at the operating point

set root [pwd]
set run_dir $env(SIGNOFF_DIR)

# seed k is the draw of signoff's mismatch sample k, so a seed here can be rerun there
set seeds {}
for {set sample 1} {$sample <= 16} {incr sample} {
    lappend seeds $sample
}
set trims {4 0}

# each seed runs on the corner's header with the kit's mismatch sections in place of its own
set handle [open $env(SIGNOFF_HEADER)]
set header [read $handle]
close $handle
set mismatch {}
foreach line [split $header \n] {
    if {[regexp -nocase {^\.lib\s+\S*corner(MOSlv|MOShv|RES|CAP|HBT)\.lib\s+(\S+)$} $line -> kind section]
            && ![string match *_mismatch $section]} {
        set line "${line}_mismatch"
    }
    regsub -nocase {\s+seed=\S+} $line "" line
    lappend mismatch $line
}
set mismatch [join $mismatch \n]

source [file join $root benches ngspice.tcl]
ngspice_folder $run_dir

proc deck {name title header trims} {
    global env root
    set lines [list $title $header ".include $env(SIGNOFF_NETLIST)" \
        ".include [file join $root benches fixture.spice]" ".param sweep=1" ".control"]
    foreach trim $trims {
        lappend lines "alterparam trim=$trim" reset op \
            "let tail_i = abs(l.xdut.xinductor_i.lp#branch + l.xdut.xinductor_i.ln#branch)" \
            "let tail_q = abs(l.xdut.xinductor_q.lp#branch + l.xdut.xinductor_q.ln#branch)" \
            "echo \"tail_i_trim${trim} = \$&tail_i\"" "echo \"tail_q_trim${trim} = \$&tail_q\""
    }
    lappend lines .endc .end
    set handle [open $name.sp w]
    puts $handle [join $lines \n]
    close $handle
    return $name
}

# the tail currents of each run as a row of a table, one ngspice at a time, because the
# corners run side by side
proc tabulate {table name key trims} {
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        puts stderr "ngspice failed on $name.sp: $message"
        exit 1
    }
    set text [ngspice_log $name]
    set row [list $key]
    foreach trim $trims {
        foreach core {i q} {
            if {![regexp -line "^tail_${core}_trim$trim = (\\S+)$" $text -> value]} {
                puts stderr "$name: no tail_${core}_trim$trim"
                exit 1
            }
            lappend row $value
        }
    }
    puts $table $row
}

proc columns {handle key trims} {
    set columns {}
    foreach trim $trims {
        lappend columns tail_i_trim$trim tail_q_trim$trim
    }
    puts $handle "$key $columns"
}

set table [open tails.txt w]
columns $table seed $trims
foreach seed $seeds {
    set name [deck seed$seed "bias_spread, mismatch seed $seed" "$mismatch\n.option seed=$seed" $trims]
    tabulate $table $name $seed $trims
}
close $table

# the corner's own models, for the nominal current of each code
set codes {0 4 7}
set table [open nominal.txt w]
columns $table seed $codes
tabulate $table [deck nominal "bias_spread, no mismatch" $header $codes] 0 $codes
close $table

cd $root
if {[catch {exec python3 [file join $root benches post.py] bias_spread 2>@1} output]} {
    puts stderr "bias spread failed: $output"
    exit 1
}
puts $output
