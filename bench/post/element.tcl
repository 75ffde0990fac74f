source [file join [file dirname [info script]] measure.tcl]

proc element_figures {path} {
    set rows [measure::read_rows $path]
    if {[llength [lindex $rows 0]] != 2} {
        error "element: $path must hold current and voltage columns"
    }
    set currents [measure::column $rows 0]
    set volts [measure::column $rows 1]

    # terms are given per I_F, taken as the sweep's end over 1.4
    set fit [measure::polyfit $currents $volts 3]
    lassign $fit offset r0 quadratic cubic
    if {$r0 <= 0.0} {
        error "element: the fitted resistance is not positive"
    }
    set reference [expr {[tcl::mathfunc::max {*}$currents] / 1.4}]

    return [dict create \
        element_r_mohm [expr {$r0 / 1e6}] \
        element_c2 [expr {$quadratic * $reference / $r0}] \
        element_c3 [expr {$cubic * $reference * $reference / $r0}] \
        element_thd_pct [measure::static_thd [list 0.0 $r0 $quadratic $cubic] 25e-9 20e-9]]
}

measure::main element.tcl {element_figures [file join $folder element.dat]}
