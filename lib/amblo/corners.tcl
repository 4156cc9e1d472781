# Corner reader

namespace eval ::amblo::corners {
    # The processes and temperatures that the gm/ID tables need, and the
    # supply and temperature ends of the rows, all come from the limits file,
    # so that amblo and signoff always use the same corners.

    # Parse one TOML value of the subset that the limits file uses
    proc value {text where} {
        set text [string trim $text]
        if {[regexp {^"([^"\\]*)"$} $text -> inner]} {
            return [list string $inner]
        }
        if {$text in {true false}} {
            return [list bool [expr {$text eq "true"}]]
        }
        if {[regexp {^[+-]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]} {
            return [list number $text]
        }
        if {[string index $text 0] eq "\[" && [string index $text end] eq "\]"} {
            set items {}
            foreach part [split_top [string range $text 1 end-1] $where] {
                lappend items [value $part $where]
            }
            return [list array $items]
        }
        if {[string index $text 0] eq "\{" && [string index $text end] eq "\}"} {
            set table [dict create]
            foreach part [split_top [string range $text 1 end-1] $where] {
                if {![regexp {^\s*([A-Za-z0-9_]+)\s*=\s*(.+)$} $part -> key rest]} {
                    error "$where: can't read '$part' in an inline table"
                }
                dict set table $key [value $rest $where]
            }
            return [list table $table]
        }
        error "$where: can't read the value '$text'"
    }

    # Split a list body at commas outside brackets and quotes
    proc split_top {text where} {
        set parts {}
        set depth 0
        set quoted 0
        set current ""
        foreach character [split $text ""] {
            if {$character eq "\"" } {
                set quoted [expr {!$quoted}]
            } elseif {!$quoted && $character in {[ \{}} {
                incr depth
            } elseif {!$quoted && $character in {] \}}} {
                incr depth -1
            }
            if {$character eq "," && $depth == 0 && !$quoted} {
                lappend parts $current
                set current ""
            } else {
                append current $character
            }
        }
        if {$depth != 0 || $quoted} {
            error "$where: unbalanced brackets or quotes"
        }
        if {[string trim $current] ne ""} {
            lappend parts $current
        }
        return $parts
    }

    # Turn a typed value into a plain Tcl value
    proc plain {typed} {
        lassign $typed type payload
        switch $type {
            array {
                set result {}
                foreach item $payload {
                    lappend result [plain $item]
                }
                return $result
            }
            table {
                set result [dict create]
                dict for {key item} $payload {
                    dict set result $key [plain $item]
                }
                return $result
            }
            default {
                return $payload
            }
        }
    }

    # Drop a comment that starts outside a string
    proc strip_comment {line} {
        set quoted 0
        set index 0
        foreach character [split $line ""] {
            if {$character eq "\""} {
                set quoted [expr {!$quoted}]
            } elseif {$character eq "#" && !$quoted} {
                return [string range $line 0 [expr {$index - 1}]]
            }
            incr index
        }
        return $line
    }

    # Read a limits file into top-level keys and arrays of tables
    # The reader takes one key a line and refuses every line it can't read,
    # so a change of form in the file stops amblo instead of losing a corner.
    proc read_file {path} {
        if {![file isfile $path]} {
            error "amblo: limits file $path not found"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel

        set top [dict create]
        set arrays [dict create]
        set current ""
        set number 0
        foreach line [split $text \n] {
            incr number
            set where "amblo: $path line $number"
            set line [string trim [strip_comment $line]]
            if {$line eq ""} {
                continue
            }

            # Start a table of an array
            if {[regexp {^\[\[\s*([A-Za-z0-9_]+)\s*\]\]$} $line -> name]} {
                dict lappend arrays $name [dict create]
                set current $name
                continue
            }
            if {[string index $line 0] eq "\["} {
                error "$where: can't read the table header '$line'"
            }

            # Read a key and its value
            if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.+)$} $line -> key rest]} {
                error "$where: can't read '$line'"
            }
            set parsed [plain [value $rest $where]]
            if {$current eq ""} {
                if {[dict exists $top $key]} {
                    error "$where: $key is given twice"
                }
                dict set top $key $parsed
            } else {
                set tables [dict get $arrays $current]
                set last [lindex $tables end]
                if {[dict exists $last $key]} {
                    error "$where: $key is given twice in this \[\[$current\]\]"
                }
                dict set last $key $parsed
                lset tables end $last
                dict set arrays $current $tables
            }
        }
        return [dict create top $top arrays $arrays]
    }

    # Check that a value is a plain number
    proc number {value what} {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "amblo: $what is '$value', not a number"
        }
        return $value
    }

    # Read the corners and the rows' supply and temperature ends
    proc load {path} {
        set parsed [read_file $path]
        set arrays [dict get $parsed arrays]
        if {![dict exists $arrays corner] || [llength [dict get $arrays corner]] == 0} {
            error "amblo: limits file $path has no \[\[corner\]\]"
        }

        # Corners in file order
        set corners {}
        set names {}
        foreach table [dict get $arrays corner] {
            foreach key {name process vdd temp} {
                if {![dict exists $table $key]} {
                    error "amblo: limits file $path: a \[\[corner\]\] has no $key"
                }
            }
            set name [dict get $table name]
            if {$name in $names} {
                error "amblo: limits file $path: corner $name is given twice"
            }
            lappend names $name
            set process [dict get $table process]
            if {$process ni {tt ss ff sf fs}} {
                error "amblo: limits file $path: corner $name has process '$process', expected tt, ss, ff, sf or fs"
            }
            set corner [dict create name $name process $process \
                vdd [number [dict get $table vdd] "vdd of corner $name"] \
                temp [number [dict get $table temp] "temp of corner $name"] \
                res typ cap typ params {}]
            foreach key {res cap params} {
                if {[dict exists $table $key]} {
                    dict set corner $key [dict get $table $key]
                }
            }
            lappend corners $corner
        }

        # Supply and temperature ends from every row's at list
        set supplies {}
        set temperatures {}
        if {[dict exists $arrays spec]} {
            foreach row [dict get $arrays spec] {
                if {![dict exists $row at]} {
                    continue
                }
                set at [dict get $row at]
                set row_name [expr {[dict exists $row name] ? [dict get $row name] : "?"}]
                foreach {key target} {vdd supplies temp temperatures} {
                    if {![dict exists $at $key]} {
                        continue
                    }
                    foreach item [dict get $at $key] {
                        set item [number $item "at $key of row $row_name"]
                        if {[lsearch -real [set $target] $item] < 0} {
                            lappend $target $item
                        }
                    }
                }
            }
        }
        return [dict create path $path corners $corners \
            supplies [lsort -real $supplies] temperatures [lsort -real $temperatures]]
    }

    # Return one corner by name
    proc corner {limits name} {
        foreach corner [dict get $limits corners] {
            if {[dict get $corner name] eq $name} {
                return $corner
            }
        }
        error "amblo: no corner '$name' in [dict get $limits path], which has [join [names $limits] {, }]"
    }

    # List the corner names
    proc names {limits} {
        set result {}
        foreach corner [dict get $limits corners] {
            lappend result [dict get $corner name]
        }
        return $result
    }

    # Write a point's key
    proc key {corner vdd temp} {
        return [format "%s %g %g" $corner $vdd $temp]
    }

    # Expand the corners into points of (corner, vdd, temp)
    # Each corner comes first at its own supply and temperature, then at every
    # supply end with every temperature end. An own point that equals an end
    # point stays in the list, so the list always has a corner's 1 + 4 points,
    # and distinct returns the keys without repeats.
    proc points {limits} {
        set result {}
        foreach corner [dict get $limits corners] {
            set name [dict get $corner name]
            lappend result [dict create corner $name vdd [dict get $corner vdd] \
                temp [dict get $corner temp] source own \
                key [key $name [dict get $corner vdd] [dict get $corner temp]]]
            foreach vdd [dict get $limits supplies] {
                foreach temp [dict get $limits temperatures] {
                    lappend result [dict create corner $name vdd $vdd temp $temp \
                        source end key [key $name $vdd $temp]]
                }
            }
        }
        return $result
    }

    # Return the distinct keys of the points, in order
    proc distinct {points} {
        set seen [dict create]
        set result {}
        foreach point $points {
            set key [dict get $point key]
            if {![dict exists $seen $key]} {
                dict set seen $key 1
                lappend result $key
            }
        }
        return $result
    }

    # Return the processes and temperatures that the tables need
    # Every process is taken at every temperature that a corner or a row names.
    proc table_corners {limits} {
        set processes {}
        set temperatures [dict get $limits temperatures]
        foreach corner [dict get $limits corners] {
            set process [dict get $corner process]
            if {$process ni $processes} {
                lappend processes $process
            }
            set temp [dict get $corner temp]
            if {[lsearch -real $temperatures $temp] < 0} {
                lappend temperatures $temp
            }
        }
        set result {}
        foreach process $processes {
            foreach temp [lsort -real $temperatures] {
                lappend result [list $process $temp]
            }
        }
        return $result
    }

    # Name a table corner, as tt_27 or ss_m40
    proc table_name {process temp} {
        set temp [format %g $temp]
        if {[string index $temp 0] eq "-"} {
            set temp m[string range $temp 1 end]
        }
        return ${process}_$temp
    }
}
