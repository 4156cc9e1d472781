# Layout patterns, GDS fix and generator

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib pattern.tcl]

set scratch [file join $root build tests layout]
file delete -force $scratch
file mkdir $scratch

# Return the error of a script, or its result
proc outcome {script} {
    catch {uplevel 1 $script} message
    return $message
}

# Count each name in a list
proc tally {names} {
    set counts [dict create]
    foreach name $names {
        dict incr counts $name
    }
    return [lsort -stride 2 -index 0 $counts]
}

# Return each device's mean position over some rows, as offsets from the centre
proc centroids {rows} {
    set sums [dict create]
    set counts [dict create]
    set height [llength $rows]
    set y 0
    foreach row $rows {
        set width [llength $row]
        set x 0
        foreach name $row {
            dict lappend sums $name [list [expr {$x - ($width - 1) / 2.0}] [expr {$y - ($height - 1) / 2.0}]]
            incr x
        }
        incr y
    }
    set result {}
    foreach name [lsort [dict keys $sums]] {
        set sx 0.0
        set sy 0.0
        foreach point [dict get $sums $name] {
            set sx [expr {$sx + [lindex $point 0]}]
            set sy [expr {$sy + [lindex $point 1]}]
        }
        set count [llength [dict get $sums $name]]
        lappend result $name [format %.3f [expr {$sx / $count}]] [format %.3f [expr {$sy / $count}]]
    }
    return $result
}

puts "layout.test: patterns"

test layout-spread-even {two devices alternate} -body {
    ::layout::pattern::spread {a 2 b 2}
} -result {a b a b}

test layout-spread-unequal {a small count is spread, not bunched, in either order} -body {
    list [::layout::pattern::spread {a 1 b 3}] [::layout::pattern::spread {b 3 a 1}]
} -result {{b a b b} {b a b b}}

test layout-row-abba {a pair of two fingers each is ABBA} -body {
    ::layout::pattern::row {{a 2 b 2}}
} -result {a b b a}

test layout-row-nested {groups nest from the ends inwards and every row is symmetric} -body {
    set row [::layout::pattern::row {{a 2 b 2} {c 4 d 4}}]
    list $row [expr {$row eq [lreverse $row]}]
} -result {{a b c d c d d c d c b a} 1}

test layout-row-unequal {unequal counts in either order keep their counts and symmetry} -body {
    set first [::layout::pattern::row {{a 2 b 6}}]
    set second [::layout::pattern::row {{b 6 a 2}}]
    list [tally $first] [expr {$first eq [lreverse $first]}] \
        [tally $second] [expr {$second eq [lreverse $second]}]
} -result {{a 2 b 6} 1 {a 2 b 6} 1}

test layout-row-odd {an odd count puts one finger at the centre} -body {
    ::layout::pattern::row {{a 3 b 2}}
} -result {a b a b a}

test layout-row-singles {single fingers pair off at mirrored places} -body {
    ::layout::pattern::row {{a 1 b 1} {c 2 d 2}}
} -result {a c d d c b}

test layout-row-one {a single device of one finger is a row of one} -body {
    ::layout::pattern::row {{a 1}}
} -result {a}

test layout-row-garbled {a count that is no count is refused} -body {
    outcome {::layout::pattern::row {{a x}}}
} -result {layout: finger count 'x' of a is not a count}

test layout-row-negative {a negative count is refused} -body {
    outcome {::layout::pattern::row {{a -2}}}
} -result {layout: finger count '-2' of a is not a count}

test layout-rows-centroid {two rows put every even device at the common centre} -body {
    set rows [::layout::pattern::rows {{p 2 q 2 r 2 s 4} {m 8 n 8}}]
    list [expr {[lindex $rows 1] eq [lreverse [lindex $rows 0]]}] [centroids $rows]
} -result {1 {m 0.000 0.000 n 0.000 0.000 p 0.000 0.000 q 0.000 0.000 r 0.000 0.000 s 0.000 0.000}}

test layout-rows-odd {an odd device loses its second-row finger nearest the centre to a dummy} -body {
    set rows [::layout::pattern::rows {{a 3 b 4}}]
    list $rows [tally [concat {*}$rows]]
} -result {{{a b b a} {dummy b b a}} {a 3 b 4 dummy 1}}

test layout-rows-halved {halving one side of a pair still gives equal rows with every finger} -body {
    set rows [::layout::pattern::rows {{m 4 n 8}}]
    list [llength [lindex $rows 0]] [llength [lindex $rows 1]] [tally [concat {*}$rows]]
} -result {6 6 {m 4 n 8}}

test layout-rows-garbled {two rows refuse a garbled count} -body {
    outcome {::layout::pattern::rows {{a 2.5}}}
} -result {layout: finger count '2.5' of a is not a count}

puts "layout.test: GDS fix"

set python ""
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python [auto_execok $env(PYTHON_EXE)]
}

# Write a GDS with an rppd-like body, its heads and a pSD piece
proc resistor {path heads gap} {
    set script [file join [file dirname $path] make.py]
    set channel [open $script w]
    puts $channel [string map [list @PATH@ $path @HEADS@ $heads @GAP@ $gap] {
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("r")
box = lambda a, b, c, d: db.DBox(a, b, c, d)
top.shapes(layout.layer(128, 0)).insert(box(-0.25, -5, 0.25, 5))
if @HEADS@:
    top.shapes(layout.layer(5, 0)).insert(box(-0.25, -5.43, 0.25, -5))
    top.shapes(layout.layer(5, 0)).insert(box(-0.25, 5, 0.25, 5.43))
top.shapes(layout.layer(14, 0)).insert(box(0.43 + @GAP@, -2, 2, 2))
layout.write("@PATH@")
}]
    close $channel
    exec $::python $script
}

# Run the fix and return its exit status and the layers it wrote
proc fixed {source target} {
    set status [catch {exec $::python [file join $::root layout fix_gds.py] $source $target 2>@1} output]
    set layers {}
    if {!$status} {
        set probe [file join [file dirname $target] probe.py]
        set channel [open $probe w]
        puts $channel [string map [list @PATH@ $target] {
import klayout.db as db
layout = db.Layout()
layout.read("@PATH@")
top = layout.top_cell()
for pair in ((111, 0), (14, 0)):
    region = db.Region(top.begin_shapes_rec(layout.layer(*pair)))
    region.merge()
    print(f"{pair[0]}/{pair[1]} {region.count()} {region.bbox()}")
}]
        close $channel
        set layers [exec $::python $probe]
    }
    return [list $status $output $layers]
}

test layout-fix-python {the GDS fix has a Python with KLayout} -body {
    expr {$python ne ""}
} -result 1

test layout-fix-covers {EXTBlock and pSD cover body and heads, and a pSD 0.2 um away merges} -body {
    resistor [file join $scratch near.gds] 1 0.2
    lassign [fixed [file join $scratch near.gds] [file join $scratch near_fixed.gds]] status output layers
    list $status $layers
} -result {0 {111/0 1 (-430,-5610;430,5610)
14/0 1 (-430,-5610;2000,5610)}}

test layout-fix-apart {a pSD piece past the spacing rule stays apart} -body {
    resistor [file join $scratch apart.gds] 1 0.4
    lassign [fixed [file join $scratch apart.gds] [file join $scratch apart_fixed.gds]] status output layers
    list $status [lindex [split $layers \n] 1]
} -result {0 {14/0 2 (-430,-5610;2000,5610)}}

test layout-fix-headless {a body without its poly heads fails} -body {
    resistor [file join $scratch headless.gds] 0 0.2
    lassign [fixed [file join $scratch headless.gds] [file join $scratch headless_fixed.gds]] status output layers
    list $status [string match "*does not have exactly two poly heads*" $output] \
        [file exists [file join $scratch headless_fixed.gds]]
} -result {1 1 0}

test layout-fix-missing {a missing input fails} -body {
    lassign [fixed [file join $scratch absent.gds] [file join $scratch absent_fixed.gds]] status output layers
    list $status [file exists [file join $scratch absent_fixed.gds]]
} -result {1 0}

puts "layout.test: generator"

# Copy what the generator reads into a fresh tree, with an edit of one design file
proc tree {name edit {file sizes.tcl}} {
    set base [file join $::scratch $name]
    file mkdir $base
    foreach part {layout lib design} {
        file copy -force [file join $::root $part] $base
    }
    set path [file join $base design $file]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    lassign $edit pattern replacement
    puts -nonewline $channel [regsub -line -all $pattern $text $replacement]
    close $channel
    return $base
}

# Build one cell's layout in a tree and return the exit status, the log and the GDS's presence
proc build {base {cell cp}} {
    set status [catch {exec make -C $base -f layout/Makefile build/gds/$cell.gds 2>@1} output]
    list $status $output [file exists [file join $base build gds $cell.gds]]
}

test layout-build-tools {the build has magic and make} -body {
    list [expr {[auto_execok magic] ne ""}] [expr {[auto_execok make] ne ""}]
} -result {1 1}

test layout-build-odd {an odd finger count of mn_dn_src still builds} -body {
    set base [tree odd {{^(dict set sizes cp mn_dn_src +\{.* ng )[0-9]+} {\13}}]
    lassign [build $base] status output present
    list $status $present [regexp {row dummy .*mn_dn_src } $output]
} -result {0 1 1}

test layout-build-missing {a missing sizes entry stops the build and leaves no GDS} -body {
    set base [tree missing {{^dict set sizes cp mn_dn_cas_rep .*$} {}}]
    lassign [build $base] status output present
    list $status $present [string match "*has no entry for cp mn_dn_cas_rep*" $output]
} -result {1 0 1}

test layout-build-small {a size under the kit's minimum stops the build and leaves no GDS} -body {
    set base [tree small {{^(dict set sizes cp mn_dn_sw +\{w [0-9.]+ l )[0-9.]+} {\10.12}}]
    lassign [build $base] status output present
    list $status $present [string match "*mn_dn_sw l = 0.12 is below the kit minimum 0.13*" $output]
} -result {1 0 1}

puts "layout.test: filter generator"

test layout-lpf-build {the filter builds from design/loop.tcl with its units and resistor} -body {
    set base [tree lpf {{^$} {}} loop.tcl]
    lassign [build $base lpf] status output present
    list $status $present [regexp {c1 is 8 unit\(s\)} $output] [regexp {c2 is 1 unit\(s\)} $output] \
        [regexp {r1 is 1 um by 8.395 um} $output]
} -result {0 1 1 1 1}

test layout-lpf-missing {a filter without its resistor entry stops the build and leaves no GDS} -body {
    set base [tree lpf_missing {{^dict set sizes lpf r1 .*$} {}} loop.tcl]
    lassign [build $base lpf] status output present
    list $status $present [string match "*has no entry for lpf r1*" $output]
} -result {1 0 1}

test layout-lpf-oblong {oblong MIM units are refused} -body {
    set base [tree lpf_oblong {{^(dict set sizes lpf c2 \{w [0-9.]+ l )[0-9.]+} {\140}} loop.tcl]
    lassign [build $base lpf] status output present
    list $status $present [string match "*c2 units are * um by 40 um, the array takes square units*" $output]
} -result {1 0 1}

test layout-lpf-row {a C2 that fills the bottom row is refused} -body {
    set base [tree lpf_row {{^(dict set sizes lpf c2 \{w [0-9.]+ l [0-9.]+ m )[0-9]+} {\15}} loop.tcl]
    lassign [build $base lpf] status output present
    list $status $present [string match "*C2 fills the bottom row*" $output]
} -result {1 0 1}

cleanupTests
