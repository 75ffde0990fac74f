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

measure::main pairlength.tcl {pairlength_figures $folder}
