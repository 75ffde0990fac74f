# NETLIST OF A RUN
# signoff writes the cells of every bench run into its cells.spice, each under a
# comment line that names the cell and says "extracted by Magic" for a drawn
# cell simulated as its extraction. The netlist of a run is named from those
# lines, because signoff's own netlist column reads "schematic" for both.
proc cells_netlist {paths} {
    if {[llength $paths] == 0} {
        error "netlist: no cells.spice to name the netlist from"
    }
    set extracted {}
    foreach path $paths {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {![regexp {(?n)^\* The cells of bench } $text]} {
            error "netlist: $path does not start as signoff's cells.spice"
        }
        foreach {whole cell} [regexp -all -inline {(?n)^\* (\S+), extracted by Magic$} $text] {
            if {$cell ni $extracted} {lappend extracted $cell}
        }
    }
    if {[llength $extracted] == 0} {return schematic}
    return "[join [lsort $extracted] {, }] extracted, the rest schematic"
}

# every corner and sample of one bench in a signoff run folder
proc bench_cells {folder bench} {
    glob -nocomplain -types f [file join $folder spec $bench * cells.spice] \
        [file join $folder spec $bench * * cells.spice]
}
