# shared by the command benches that run ngspice themselves

# the kit's .spiceinit in the run folder, one thread a run
proc ngspice_folder {folder} {
    global env
    cd $folder
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] .spiceinit
    set init [open .spiceinit a]
    puts $init "set num_threads=1"
    close $init
    set env(PDK) ihp-sg13g2
}

# the text of a run's log; exits on an error that ngspice wrote there
proc ngspice_log {name} {
    set handle [open $name.log]
    set text [read $handle]
    close $handle
    if {[regexp -nocase -line {^.*(\yerror\y|timestep too small|aborted).*$} $text line]} {
        puts stderr "$name: $line"
        exit 1
    }
    return $text
}

# the maximum step of a sweep run, as fixture.spice sets it for the decks that .tran themselves
proc sweep_step {root} {
    set handle [open [file join $root benches fixture.spice]]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.param sweep_step=(\S+)$} $text -> step]} {
        puts stderr "fixture.spice sets no sweep_step"
        exit 1
    }
    return $step
}
