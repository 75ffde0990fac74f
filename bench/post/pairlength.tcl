source [file join [file dirname [info script]] element.tcl]

set pairlength_variants {210x035 300x05 600x1 300x1}

proc pairlength_figures {folder} {
    global pairlength_variants
    set figures {}
    foreach name $pairlength_variants {
        set terms [element_figures [file join $folder pairlength_$name.dat]]
        lappend figures thd_${name}_pct [dict get $terms element_thd_pct]
    }
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq "pairlength.tcl"} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "pairlength: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {pairlength_figures $env(SIGNOFF_DIR)} figures]} {
        puts stderr $figures
        exit 1
    }
    foreach {name value} $figures {
        measure::print $name $value
    }
}
