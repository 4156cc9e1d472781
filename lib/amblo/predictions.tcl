# Predictions by point

namespace eval ::amblo::predictions {
    # Read a predictions file in a safe interpreter
    proc load {path} {
        if {![file isfile $path]} {
            error "amblo: predictions file $path not found"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set child [interp create -safe]
        try {
            if {[catch {$child eval $text} message]} {
                error "amblo: predictions file $path does not load: $message"
            }
            if {![$child eval {info exists predictions}]} {
                error "amblo: predictions file $path does not set the variable predictions"
            }
            set predictions [$child eval {set predictions}]
        } finally {
            interp delete $child
        }
        if {[catch {dict size $predictions}]} {
            error "amblo: predictions file $path: predictions is not a dict"
        }
        return [dict create path $path predictions $predictions]
    }

    # Return one point's predictions, failing on a point that has none
    proc get {loaded corner vdd temp} {
        set key [::amblo::corners::key $corner $vdd $temp]
        set predictions [dict get $loaded predictions]
        if {![dict exists $predictions $key]} {
            error "amblo: [dict get $loaded path] has no prediction for $key"
        }
        return [dict get $predictions $key]
    }

    # Return the text of a predictions file
    # The header names the command in its first line and says in the others
    # where the figures come from.
    proc text {title command note about predicted} {
        set lines [list "# $note" \
            "# Predictions of the $title at each point, keyed by corner, vdd and temp, written by amblo size $command."]
        foreach line $about {
            lappend lines "# $line"
        }
        lappend lines "" "set predictions \[dict create\]"
        dict for {key figures} $predicted {
            set fields {}
            dict for {name value} $figures {
                lappend fields $name [format %.6g $value]
            }
            lappend lines "dict set predictions {$key} {$fields}"
        }
        return "[join $lines \n]\n"
    }

    # Return one figure of one point
    proc figure {loaded corner vdd temp name} {
        set prediction [get $loaded $corner $vdd $temp]
        if {![dict exists $prediction $name]} {
            error "amblo: [dict get $loaded path] has no $name for [::amblo::corners::key $corner $vdd $temp]"
        }
        return [dict get $prediction $name]
    }
}
