# Mirrored logic cells

# A mirrored cell is a logic cell whose right half is the mirror image of its
# left half about the cell's centre line, so that each net of one half has
# the same wiring as its partner in the other. The rows are drawn by
# ::layout::floor::tier as in ::layout::logic::build, but the track ranks and
# trunk columns are chosen for each pair of partner nets together.
namespace eval ::layout::mirror {
    variable pitch 0.5
    variable overhang 0.15
    variable shortest 1.0
    variable spacing 0.6
    variable narrow 0.58
    variable tolerance 1e-6
}

# Return a coordinate as a key that survives rounding
proc ::layout::mirror::key {x} {
    return [format %.4f $x]
}

# Return a net's partner, or the net itself
proc ::layout::mirror::partner {pairs net} {
    if {[dict exists $pairs $net]} {
        return [dict get $pairs $net]
    }
    return $net
}

# Append a landing to a net in a table of channels
proc ::layout::mirror::add {name channel net x} {
    upvar 1 $name table
    set xs {}
    if {[dict exists $table $channel $net]} {
        set xs [dict get $table $channel $net]
    }
    lappend xs $x
    dict set table $channel $net $xs
}

# Return a sorted list of keys for a set of coordinates
proc ::layout::mirror::keys {xs} {
    set result {}
    foreach x $xs {
        lappend result [key $x]
    }
    return [lsort -unique -real $result]
}

# Make a narrow MOS unit whose drain and source carry no Metal2
#
# Below 0.58 um of width the kit's generator puts the drain and source vias so
# low that their Metal2 comes 0.1 um from the gate via's. Such a unit is drawn
# without those vias, and ::layout::mirror::contact adds them higher up.
proc ::layout::mirror::narrow_unit {kind w l} {
    set key [list $kind $w $l bottom]
    if {[dict exists $::layout::device::units $key]} {
        return [dict get $::layout::device::units $key]
    }

    # Fill the shared cache so that every row takes this unit
    set unit [::layout::device::mos $kind $w $l bottom 0]
    dict set unit narrow 1
    dict set ::layout::device::units $key $unit
    return $unit
}

# Join a narrow unit's drain or source contact to its strap
#
# Put the via 0.3 um above the diffusion's bottom, where the strap starts, in
# Metal1 that gives it endcaps on all sides. Give its Metal2 at least 0.75 um
# of length, which the deck's 0.144 um2 minimum area asks for when the net's
# track is the lowest.
proc ::layout::mirror::contact {x diffusion} {
    set y [expr {$diffusion + 0.3}]
    set bottom [expr {$y - 0.145}]
    ::layout::draw::rect m1 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$y + 0.145}]
    ::layout::draw::via via1 $x $y
    ::layout::draw::vwire m2 $x $bottom [expr {$bottom + 0.75}]
}

# Return one tier's elements with their centres, and its right edge
# This follows the placement of ::layout::floor::tier for MOS rows.
proc ::layout::mirror::place {tier devices x0} {
    set gap $::layout::floor::gap
    set rowgap $::layout::floor::rowgap
    set margin $::layout::floor::margin
    set rail [dict get $tier rail]
    set placed {}
    set cursor [expr {$x0 + $margin}]
    set wellright $x0
    foreach row [dict get $tier rows] {
        set line {}
        foreach element [::layout::floor::elements $row $devices $rail] {
            if {[dict get $element type] ne "mos"} {
                error "layout: a mirrored cell holds MOS devices only"
            }
            set unit [dict get $element unit]
            set width [dict get $unit width]
            set centre [expr {$cursor + $width / 2.0}]
            dict set element centre $centre
            dict set element dx [expr {$centre - [dict get $unit centre]}]
            lappend line $element
            set wellright [expr {$cursor + $width + $margin}]
            set cursor [expr {$cursor + $width + $gap}]
        }
        lappend placed $line
        set cursor [expr {$cursor - $gap + $rowgap}]
    }
    return [dict create rows $placed wellright $wellright right [expr {$cursor - $rowgap + $margin}]]
}

# Return each channel's landings of a placed tier, net by net
proc ::layout::mirror::landings {placement rail x0} {
    set gate [dict create]
    set sd [dict create]
    foreach line [dict get $placement rows] {
        foreach element $line {
            lassign [dict get $element nets] drain input source
            set unit [dict get $element unit]
            set dx [dict get $element dx]
            dict lappend sd $drain [expr {[dict get $unit drain] + $dx}]
            dict lappend sd $source [expr {[dict get $unit source] + $dx}]
            dict lappend gate $input [dict get $element centre]
        }
    }
    set wellright [dict get $placement wellright]
    dict lappend gate $rail [expr {$x0 + 0.35}] [expr {$wellright - 0.35}]
    return [dict create gate $gate sd $sd]
}

# Give partner devices the orientation that mirrors their landings
#
# A device of the right half lands its drain on the right contact when that
# mirrors its partner's drain on the left one, so its drain and source are
# swapped. Return the devices with those swaps made.
proc ::layout::mirror::orient {devices devicepairs pairs} {
    dict for {left right} $devicepairs {
        foreach name [list $left $right] {
            if {![dict exists $devices $name]} {
                error "layout: mirrored device $name is not in the cell"
            }
        }
        lassign [dict get $devices $left] kind terminals parameters
        lassign $terminals drain gate source bulk
        lassign [dict get $devices $right] otherkind otherterminals otherparameters
        lassign $otherterminals otherdrain othergate othersource otherbulk
        if {$kind ne $otherkind || $parameters ne $otherparameters} {
            error "layout: $left and $right differ in kind or size"
        }
        if {[partner $pairs $gate] ne $othergate || [partner $pairs $bulk] ne $otherbulk} {
            error "layout: $right's gate or bulk is not the partner of $left's"
        }
        set across [expr {[partner $pairs $drain] eq $othersource && [partner $pairs $source] eq $otherdrain}]
        set along [expr {[partner $pairs $drain] eq $otherdrain && [partner $pairs $source] eq $othersource}]
        if {$across} {
            continue
        }
        if {!$along} {
            error "layout: $right's drain and source are not the partners of $left's"
        }
        dict set devices $right [list $otherkind \
            [list $othersource $othergate $otherdrain $otherbulk] $otherparameters]
    }
    return $devices
}

# Add a device for each dummy named after the unit it copies
# A name dummy:DEVICE in a row is a finger of DEVICE's unit with every
# terminal on the tier's rail.
proc ::layout::mirror::dummies {devices tiers} {
    foreach tier $tiers {
        set rail [dict get $tier rail]
        foreach row [dict get $tier rows] {
            foreach name [dict get $row sequence] {
                if {![string match dummy:* $name]} {
                    continue
                }
                set model [string range $name 6 end]
                if {![dict exists $devices $model]} {
                    error "layout: $name copies $model, which the cell does not have"
                }
                lassign [dict get $devices $model] kind terminals parameters
                dict set devices $name [list $kind [list $rail $rail $rail $rail] $parameters]
            }
        }
    }
    return $devices
}

# Check that each row is its own mirror image about the centre
proc ::layout::mirror::check_rows {placements centre devicepairs} {
    variable tolerance
    set partners [dict create]
    dict for {left right} $devicepairs {
        dict set partners $left $right
        dict set partners $right $left
    }
    set found [dict create]
    foreach placement $placements {
        foreach line [dict get $placement rows] {
            set count [llength $line]
            for {set i 0} {$i < $count} {incr i} {
                set element [lindex $line $i]
                set image [lindex $line end-$i]
                set name [dict get $element name]
                set other [dict get $image name]
                if {abs([dict get $element centre] + [dict get $image centre] - 2.0 * $centre) > $tolerance
                        || abs([dict get $element unit width] - [dict get $image unit width]) > $tolerance} {
                    error "layout: $name and $other do not mirror about x = $centre"
                }
                if {[dict exists $partners $name]} {
                    if {[dict get $partners $name] ne $other} {
                        error "layout: $name faces $other, not its partner [dict get $partners $name]"
                    }
                    dict set found $name 1
                } elseif {[string match dummy:* $name] && [string range $name 6 end] ne $other} {
                    error "layout: $name faces $other, not the device it copies"
                }
            }
        }
    }
    foreach name [dict keys $partners] {
        if {![dict exists $found $name]} {
            error "layout: mirrored device $name is in no row"
        }
    }
}

# Return the landings that a net lacks against its partner's mirror image
#
# Each net of a pair, and each net that is its own partner, gets its
# partner's landings mirrored about the centre. Those it has no device at are
# recorded without a strap, so that partner tracks reach equally far.
proc ::layout::mirror::complete {channel centre pairs symmetric} {
    set extra [dict create]
    dict for {net xs} $channel {
        set other [partner $pairs $net]
        if {$other eq $net && $net ni $symmetric} {
            continue
        }
        if {![dict exists $channel $other]} {
            error "layout: $net has a track where its partner $other has none"
        }
        set own [keys $xs]
        foreach x [dict get $channel $other] {
            set image [expr {2.0 * $centre - $x}]
            if {[key $image] ni $own} {
                dict lappend extra $net $image
                lappend own [key $image]
            }
        }
    }
    return $extra
}

# Return the landings that bring a short partner track to the least length
#
# The route library lengthens a short track to the right. A net of the right
# half is lengthened to the left instead, and a net that is its own partner
# about both ends, so that short tracks mirror too.
proc ::layout::mirror::lengthen {xs net centre pairs symmetric} {
    variable overhang
    variable shortest
    set left [expr {[tcl::mathfunc::min {*}$xs] - $overhang}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + $overhang}]
    if {$right - $left >= $shortest} {
        return {}
    }
    if {$net in $symmetric} {
        set half [expr {$shortest / 2.0 - $overhang}]
        return [list [expr {$centre - $half}] [expr {$centre + $half}]]
    }
    if {[dict exists $pairs $net]} {
        return [list [expr {$left + $shortest - $overhang}]]
    }
    if {$net in [dict values $pairs]} {
        return [list [expr {$right - $shortest + $overhang}]]
    }
    return {}
}

# Give trunk columns about the centre, partners at mirrored columns
#
# Columns stand at whole pitches from the centre. A net in centre gets the
# middle column, each pair the nearest pair of mirrored free columns to the
# middle of the left net's landings, and any other net the nearest free
# column to the middle of its own.
proc ::layout::mirror::columns {landings spanning pairs centrenets centre left right} {
    variable pitch
    set taken [dict create]
    set columns [dict create]

    # Centre the centre nets
    foreach net $centrenets {
        if {$net ni $spanning} {
            continue
        }
        if {[dict exists $taken 0]} {
            error "layout: $net can't have the centre column, another net has it"
        }
        dict set taken 0 1
        dict set columns $net $centre
    }

    # Check that partners both need a trunk or neither does
    dict for {net other} $pairs {
        if {($net in $spanning) != ($other in $spanning)} {
            error "layout: only one of $net and $other needs a trunk"
        }
    }

    # Place pairs, then the others, each group from the left
    set pairorder {}
    set otherorder {}
    foreach net $spanning {
        if {[dict exists $columns $net] || $net in [dict values $pairs]} {
            continue
        }
        set xs [dict get $landings $net]
        set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set slot [expr {round(($middle - $centre) / $pitch)}]
        if {[dict exists $pairs $net]} {
            lappend pairorder [list $net $slot]
        } else {
            lappend otherorder [list $net $slot]
        }
    }
    foreach group [list $pairorder $otherorder] {
        foreach entry [lsort -integer -index 1 $group] {
            lassign $entry net slot
            set paired [dict exists $pairs $net]
            set found ""
            for {set step 0} {$step < 1000 && $found eq ""} {incr step} {
                foreach candidate [list [expr {$slot + $step}] [expr {$slot - $step}]] {
                    set wanted [list $candidate]
                    if {$paired} {
                        if {$candidate == 0} {
                            continue
                        }
                        lappend wanted [expr {-$candidate}]
                    }
                    set free 1
                    foreach column $wanted {
                        set x [expr {$centre + $column * $pitch}]
                        if {[dict exists $taken $column] || $x <= $left || $x >= $right} {
                            set free 0
                        }
                    }
                    if {$free} {
                        set found $wanted
                        break
                    }
                }
            }
            if {$found eq ""} {
                error "layout: no free column for the trunk of $net"
            }
            set names [list $net]
            if {$paired} {
                lappend names [dict get $pairs $net]
            }
            foreach column $found name $names {
                dict set taken $column 1
                dict set columns $name [expr {$centre + $column * $pitch}]
            }
        }
    }
    return $columns
}

# Give a channel's nets track ranks, partners together
#
# Spans are taken from the left, as in ::layout::logic::ranks, but a pair
# takes the lowest rank where both its spans fit, so that partners share a
# height.
proc ::layout::mirror::ranks {spans pairs} {
    variable spacing
    variable tolerance
    set items {}
    dict for {net span} $spans {
        if {[dict exists $pairs $net]} {
            set other [dict get $pairs $net]
            lappend items [list [lindex $span 0] [list $net $other] [list $span [dict get $spans $other]]]
        } elseif {$net ni [dict values $pairs]} {
            lappend items [list [lindex $span 0] [list $net] [list $span]]
        }
    }
    set occupied {}
    set result [dict create]
    foreach item [lsort -real -index 0 $items] {
        lassign $item start nets intervals
        if {[llength $intervals] == 2} {
            lassign $intervals first second
            if {[lindex $first 1] + $spacing > [lindex $second 0] + $tolerance
                    && [lindex $second 1] + $spacing > [lindex $first 0] + $tolerance} {
                error "layout: [join $nets { and }] come too close to share a track height"
            }
        }
        set chosen -1
        for {set rank 0} {$rank < [llength $occupied] && $chosen < 0} {incr rank} {
            set fits 1
            foreach interval $intervals {
                lassign $interval left right
                foreach taken [lindex $occupied $rank] {
                    lassign $taken takenleft takenright
                    if {$takenright + $spacing > $left + $tolerance && $right + $spacing > $takenleft + $tolerance} {
                        set fits 0
                    }
                }
            }
            if {$fits} {
                set chosen $rank
            }
        }
        if {$chosen < 0} {
            set chosen [llength $occupied]
            lappend occupied {}
        }
        foreach interval $intervals {
            lset occupied $chosen [linsert [lindex $occupied $chosen] end $interval]
        }
        foreach net $nets {
            dict set result $net $chosen
        }
    }
    return $result
}

# Move the ranks that hold some nets next to the devices
#
# A pair whose one net lands on devices that the other half lacks has straps
# that its partner lacks. They are shortest when the pair's track is the
# highest in a gate channel or the lowest in a drain-source one. Ranks only
# change places, so nets that shared a rank still do.
proc ::layout::mirror::settle {ranks near channel} {
    set count 0
    set held [dict create]
    dict for {net rank} $ranks {
        set count [expr {max($count, $rank + 1)}]
        if {$net in $near} {
            dict set held $rank 1
        }
    }
    set order {}
    for {set rank 0} {$rank < $count} {incr rank} {
        if {![dict exists $held $rank]} {
            lappend order $rank
        }
    }
    set moved [lsort -integer [dict keys $held]]
    if {$channel eq "gate"} {
        set order [concat $order $moved]
    } else {
        set order [concat $moved $order]
    }
    set result [dict create]
    dict for {net rank} $ranks {
        dict set result $net [lsearch -exact $order $rank]
    }
    return $result
}

# Place the tiers centred on the widest and return their plans
#
# Each plan holds the tier's origin, placement and landings by channel.
proc ::layout::mirror::plan {tiers devices} {
    variable tolerance
    set widths {}
    foreach tier $tiers {
        lappend widths [dict get [place $tier $devices 0.0] wellright]
    }
    set widest [tcl::mathfunc::max {*}$widths]
    set centre [expr {$widest / 2.0}]
    if {abs($centre / 0.005 - round($centre / 0.005)) > $tolerance} {
        error "layout: the centre x = $centre is off the 5 nm grid, so no trunk can stand on it"
    }
    set plans {}
    foreach tier $tiers width $widths {
        set x0 [::layout::draw::snap [expr {($widest - $width) / 2.0}]]
        if {abs($x0 - ($widest - $width) / 2.0) > $tolerance} {
            error "layout: a tier [format %.3f $width] um wide can't be centred on the 5 nm grid"
        }
        set placement [place $tier $devices $x0]
        set landings [landings $placement [dict get $tier rail] $x0]
        lappend plans [dict create x0 $x0 placement $placement \
            gate [dict get $landings gate] sd [dict get $landings sd] \
            right [dict get $placement right]]
    }
    return [list $centre $plans]
}

# Return each tier's spans and ranks, and the landings added to each channel
proc ::layout::mirror::tracks {plans extras columns centre pairs symmetric} {
    variable overhang
    variable shortest
    set result {}
    foreach plan $plans extra $extras {
        set entry [dict create]
        foreach channel {gate sd} {
            set near {}
            foreach net [dict keys [dict get $extra $channel]] {
                if {[partner $pairs $net] ne $net} {
                    lappend near $net
                }
            }
            set spans [dict create]
            dict for {net xs} [dict get $plan $channel] {
                if {[dict exists $columns $net]} {
                    lappend xs [dict get $columns $net]
                }
                foreach x [lengthen $xs $net $centre $pairs $symmetric] {
                    lappend xs $x
                    add extra $channel $net $x
                }
                set left [expr {[tcl::mathfunc::min {*}$xs] - $overhang}]
                set right [expr {max([tcl::mathfunc::max {*}$xs] + $overhang, $left + $shortest)}]
                dict set spans $net [list $left $right]
            }
            dict set entry $channel spans $spans
            dict set entry $channel ranks [settle [ranks $spans $pairs] $near $channel]
        }
        dict set entry extra $extra
        lappend result $entry
    }
    return $result
}

# Check that partners have mirrored tracks and trunks, and count the pairs
proc ::layout::mirror::verify {tracks columns centre pairs} {
    variable tolerance
    dict for {net other} $pairs {
        foreach tier $tracks {
            foreach channel {gate sd} {
                set spans [dict get $tier $channel spans]
                if {![dict exists $spans $net]} {
                    continue
                }
                lassign [dict get $spans $net] left right
                lassign [dict get $spans $other] otherleft otherright
                set ranks [dict get $tier $channel ranks]
                if {[dict get $ranks $net] != [dict get $ranks $other]
                        || abs($left + $otherright - 2.0 * $centre) > $tolerance
                        || abs($right + $otherleft - 2.0 * $centre) > $tolerance} {
                    error "layout: the $channel tracks of $net and $other do not mirror"
                }
            }
        }
        if {[dict exists $columns $net]
                && abs([dict get $columns $net] + [dict get $columns $other] - 2.0 * $centre) > $tolerance} {
            error "layout: the trunks of $net and $other do not mirror"
        }
    }
    return [dict size $pairs]
}

# Draw a mirrored logic cell from its tiers and write its views
#
# Options: nets, a dict of each net of the left half and its partner on the
# right; devices, the same for devices; symmetric, the nets that are their
# own partners; centre, the nets whose trunk takes the centre column.
proc ::layout::mirror::build {root cell ports tiers options} {
    variable narrow
    set pairs [dict get $options nets]
    set symmetric [dict get $options symmetric]

    puts "layout: reading design/$cell.tcl"
    set devices [::layout::logic::devices $root $cell]
    ::layout::logic::check_rows $devices $tiers
    set devices [dummies $devices $tiers]
    set devices [orient $devices [dict get $options devices] $pairs]

    load $cell -quiet
    ::layout::route::reset

    # Make the narrow units before any row asks for them
    dict for {name device} $devices {
        lassign $device kind terminals parameters
        if {[dict get $parameters w] < $narrow} {
            narrow_unit $kind [dict get $parameters w] [dict get $parameters l]
        }
    }

    # Place the tiers and check the rows
    lassign [plan $tiers $devices] centre plans
    puts [format "layout: mirroring about x = %.3f" $centre]
    set placements {}
    set right 0.0
    foreach plan $plans {
        lappend placements [dict get $plan placement]
        set right [expr {max($right, [dict get $plan right])}]
    }
    check_rows $placements $centre [dict get $options devices]

    # Mirror each net's landings into its partner's
    set extras {}
    set added 0
    set completed {}
    foreach plan $plans {
        set extra [dict create]
        foreach channel {gate sd} {
            set found [complete [dict get $plan $channel] $centre $pairs $symmetric]
            dict set extra $channel $found
            dict for {net xs} $found {
                foreach x $xs {
                    add plan $channel $net $x
                    incr added
                }
            }
        }
        lappend extras $extra
        lappend completed $plan
    }
    set plans $completed
    puts "layout: $added landings without a strap mirror a partner's"

    # Find the nets that need a trunk and give them columns
    lassign [::layout::logic::spanning $plans $ports] all spanning
    set columns [columns $all $spanning $pairs [dict get $options centre] $centre 0.0 $right]

    # Rank the tracks and check the pairs
    set tracks [tracks $plans $extras $columns $centre $pairs $symmetric]
    puts "layout: [verify $tracks $columns $centre $pairs] net pairs have mirrored tracks and trunks"

    # Stack the tiers with their tracks
    set y 0.0
    set index 0
    foreach tier $tiers plan $plans tiertracks $tracks {
        incr index
        dict set tier ranks [dict create \
            gate [dict get $tiertracks gate ranks] sd [dict get $tiertracks sd ranks]]
        set extent [::layout::floor::tier $index $tier $devices [dict get $plan x0] $y]
        set y [dict get $extent top]

        # Record the landings that have no strap
        foreach channel {gate sd} {
            dict for {net xs} [dict get $tiertracks extra $channel] {
                foreach x $xs {
                    ::layout::route::land t$index.$channel $net $x
                }
            }
        }

        # Join the narrow units to their straps
        foreach line [dict get $plan placement rows] {
            foreach element $line {
                set unit [dict get $element unit]
                if {[dict exists $unit narrow]} {
                    foreach end {drain source} {
                        contact [expr {[dict get $unit $end] + [dict get $element dx]}] [dict get $extent diffusion]
                    }
                }
            }
        }
    }
    set top $y

    ::layout::logic::finish $root $cell $ports $columns $spanning $top
}
