source [file join [file dirname [info script]] measure.tcl]

namespace eval replica {
    # replica in the deck (subcircuit, device), chain device it copies, compared fields
    variable pairs {
        element_replica xmn   boomr_element xmn      all
        element_replica xmnb  boomr_element xmnb     all
        element_replica xmpd  boomr_element xmpd     all
        element_replica xmo   boomr_mepr    xmo[1-8] all
        {} xreference1        boomr_mepr    xmr      all
        {} xreference10       boomr_mepr    xmr      all
        {} xreplica_n         boomr_element xmn      {model l}
        {} xreplica_nb        boomr_element xmnb     {model l}
        {} xreplica_pd        boomr_element xmpd     {model l}
        {} xreplica_pair      boomr_element xmp[12]  {model l}
        {} xreplica_mirror    boomr_mepr    xmo[1-8] {model l}
        {} xreplica_ref       boomr_mepr    xmr      {model l}
    }
}

# SPICE DEVICES
# Subcircuit instances of a netlist or deck, as cell -> device -> {model NAME
# params {KEY VALUE ...}}, with "" for the top level. Names are lower case and
# the control section is skipped.
proc replica::devices {path} {
    set lines {}
    set number 0
    foreach line [split [measure::read_text $path] \n] {
        incr number
        if {[string match +* $line]} {
            if {[llength $lines] == 0} {
                error "replica: $path line $number continues nothing"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    set devices [dict create]
    set cell ""
    set control 0
    foreach entry $lines {
        lassign $entry number line
        set line [string tolower [string trim $line]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {$control} {
            if {[string match .endc* $line]} {set control 0}
            continue
        }
        if {[string match .control* $line]} {
            set control 1
            continue
        }
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
            if {$cell ne ""} {
                error "replica: $path line $number opens $name inside $cell"
            }
            set cell $name
            continue
        }
        if {[string match .ends* $line]} {
            if {$cell eq ""} {
                error "replica: $path line $number closes no subcircuit"
            }
            set cell ""
            continue
        }
        if {[string index $line 0] ne "x"} continue

        if {[regexp -all {'} $line] % 2} {
            error "replica: $path line $number has an unpaired quote"
        }
        set tokens [regexp -all -inline {[^\s=']+='[^']*'|[^\s=']+=[^\s']+|\S+} $line]
        set first [lsearch -regexp $tokens {=}]
        if {$first < 0} {
            set first [llength $tokens]
        }
        if {$first < 3} {
            error "replica: $path line $number has no nodes and model"
        }
        set params [dict create]
        foreach token [lrange $tokens $first end] {
            if {![regexp {^([a-z_][a-z0-9_]*)=(.+)$} $token -> key value]} {
                error "replica: $path line $number: '$token' is not a parameter"
            }
            dict set params $key [string map {' "" " " ""} $value]
        }
        set name [lindex $tokens 0]
        if {[dict exists $devices $cell $name]} {
            error "replica: $path line $number repeats $name"
        }
        dict set devices $cell $name [dict create model [lindex $tokens [expr {$first - 1}]] params $params]
    }
    if {$cell ne ""} {
        error "replica: $path ends inside $cell"
    }
    return $devices
}

# Differences of a copy from its original in the named fields ("all" is the
# model and every parameter), one line each.
proc replica::differences {copy original fields} {
    set found {}
    if {$fields eq "all"} {
        set fields [lsort -unique [concat model [dict keys [dict get $copy params]] \
            [dict keys [dict get $original params]]]]
    }
    foreach field $fields {
        if {$field eq "model"} {
            set mine [dict get $copy model]
            set theirs [dict get $original model]
        } else {
            set mine [expr {[dict exists $copy params $field] ? [dict get $copy params $field] : "(none)"}]
            set theirs [expr {[dict exists $original params $field] ? [dict get $original params $field] : "(none)"}]
        }
        if {[string is double -strict $mine] && [string is double -strict $theirs]} {
            if {$mine == $theirs} continue
        } elseif {$mine eq $theirs} {
            continue
        }
        lappend found "$field $mine against $theirs"
    }
    return $found
}

# Compares every replica of the deck with the chain devices it copies and
# returns the number of comparisons. Any difference or missing device fails.
proc replica::check {deck netlist} {
    variable pairs
    set copies [devices $deck]
    set originals [devices $netlist]

    set errors {}
    set count 0
    foreach {cell name source pattern fields} $pairs {
        set where [expr {$cell eq "" ? $name : "$cell/$name"}]
        if {![dict exists $copies $cell $name]} {
            lappend errors "replica $where is not in $deck"
            continue
        }
        if {![dict exists $originals $source]} {
            lappend errors "cell $source is not in $netlist"
            continue
        }
        set matched 0
        dict for {device original} [dict get $originals $source] {
            if {![string match $pattern $device]} continue
            incr matched
            incr count
            foreach difference [differences [dict get $copies $cell $name] $original $fields] {
                lappend errors "replica $where differs from $source/$device: $difference"
            }
        }
        if {$matched == 0} {
            lappend errors "no device $pattern in $source of $netlist"
        }
    }
    if {[llength $errors]} {
        error [join $errors \n]
    }
    return $count
}

measure::main bias.tcl {list replicas_checked [replica::check [file join $folder run.sp] build/netlist/boomr_mepr.spice]}
