# Device sizes

namespace eval ::amblo::sizes {
    variable origin "the sizes"

    # Read a sizes file in a safe interpreter
    proc load {path} {
        variable origin
        if {![file isfile $path]} {
            error "amblo: sizes file $path not found"
        }

        set channel [open $path r]
        set text [read $channel]
        close $channel

        set child [interp create -safe]
        try {
            if {[catch {$child eval $text} message]} {
                error "amblo: sizes file $path does not load: $message"
            }
            if {![$child eval {info exists sizes}]} {
                error "amblo: sizes file $path does not set the variable sizes"
            }
            set sizes [$child eval {set sizes}]
        } finally {
            interp delete $child
        }

        # Check the shape cell -> device -> parameters
        if {[catch {dict size $sizes}]} {
            error "amblo: sizes file $path: sizes is not a dict"
        }
        dict for {cell devices} $sizes {
            if {[catch {dict size $devices}]} {
                error "amblo: sizes file $path: entry $cell is not a dict of devices"
            }
            dict for {name parameters} $devices {
                if {[catch {dict size $parameters}]} {
                    error "amblo: sizes file $path: entry $cell $name is not a dict of parameters"
                }
            }
        }

        set origin $path
        return $sizes
    }

    # Return one device's checked parameters
    proc device {sizes cell name kind {source ""}} {
        variable origin
        if {$source eq ""} {
            set source $origin
        }
        set facts [::amblo::kit::device $kind]

        if {![dict exists $sizes $cell $name]} {
            error "$source has no entry for $cell $name"
        }
        set given [dict get $sizes $cell $name]
        set minimum [dict get $facts minimum]
        set integers [dict get $facts integers]

        # Fill the keys that the kind lets an entry leave out
        if {[dict exists $facts defaults]} {
            dict for {key value} [dict get $facts defaults] {
                if {![dict exists $given $key]} {
                    dict set given $key $value
                }
            }
        }

        # Take plain decimals only, so that NaN, Inf and hex are refused
        set decimal {^[+-]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][+-]?[0-9]+)?$}

        # Refuse keys the kind does not have
        foreach key [dict keys $given] {
            if {![dict exists $minimum $key]} {
                error "$source: $cell $name ($kind) has unknown key $key, expected [join [dict keys $minimum] {, }]"
            }
        }

        # Check each key against the kit
        set checked [dict create]
        dict for {key least} $minimum {
            if {![dict exists $given $key]} {
                error "$source: $cell $name has no $key (kit minimum $least)"
            }
            set value [dict get $given $key]
            if {$key in $integers} {
                if {![regexp {^[0-9]+$} $value]} {
                    error "$source: $cell $name $key = '$value' is not an integer (kit minimum $least)"
                }
            } elseif {![regexp $decimal $value]} {
                error "$source: $cell $name $key = '$value' is not a number (kit minimum $least)"
            }

            # Allow a rounding error far below the 5 nm layout grid
            if {$value < $least - 1e-9} {
                error "$source: $cell $name $key = $value is below the kit minimum $least"
            }
            dict set checked $key $value
        }
        return $checked
    }

    # Check every device of a cell
    proc cell {sizes cell {source ""}} {
        set result {}
        foreach entry [::amblo::topology::cell $cell devices] {
            lassign $entry name kind terminals
            set facts [::amblo::kit::device $kind]
            set count [dict get $facts terminals]
            if {[llength $terminals] != $count} {
                error "amblo: topology of $cell gives $name [llength $terminals] terminals, $kind has $count"
            }
            set parameters [device $sizes $cell $name $kind $source]
            lappend result [list $name $kind $terminals $parameters]
        }
        return $result
    }
}
