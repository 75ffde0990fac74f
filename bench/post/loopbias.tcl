source [file join [file dirname [info script]] loop.tcl]

set loopbias_cases {
    1_chain30 1_chain100 1_chain200 1_chain300 1_chain500 1_chain1000 1_chain3000 1_chain10000
    10_chain100 10_chain1000 10_chain10000 1_ota10 1_ota30
}

proc loopbias_figures {folder} {
    global loopbias_cases
    set figures {}
    foreach case $loopbias_cases {
        lassign [split $case _] range scale
        set prefix [file join $folder loopbias_$case]
        lassign [loop_gain ${prefix}_v.dat ${prefix}_i.dat] freqs reals imags
        lappend figures pm${range}_${scale}_deg [measure::phase_margin $freqs $reals $imags]
    }
    return $figures
}

measure::main loopbias.tcl {loopbias_figures $folder}
