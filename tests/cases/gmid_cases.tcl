# gm/ID table cases

# Run as tclsh tests/cases/gmid_cases.tcl to write the gmid_*.txt cases beside
# this file. Every column of gmid_linear.txt is linear in L, VGS and VDS, so a
# linear lookup between its grid points must return the formula's value exactly.

set folder [file dirname [file normalize [info script]]]
set header "# L_um VGS_V VDS_V ID/W_A/um gm/ID_1/V gds/ID_1/V fT_Hz Cgg/W_F/um Cgd/W_F/um Vth_V"
set first "# amblo gmid -dev sg13_lv_nmos -L 0.13:0.5 form, written by tests/cases/gmid_cases.tcl: gm/ID = 20 - 10 VGS + VDS + 2 L"

# Make the rows
set rows {}
foreach length {0.13 0.5} {
    foreach vds {0.025 0.3 1.32} {
        foreach vgs {0.0 0.6 1.32} {
            lappend rows [format "%g %.2f %s %.5e %.5e %.5e %.5e %.5e %.5e %.5f" $length $vgs $vds \
                [expr {1e-6 * (1 + $vgs + 0.1 * $vds)}] \
                [expr {20 - 10 * $vgs + $vds + 2 * $length}] \
                [expr {1 + $vds}] \
                [expr {1e9 * (1 + 10 * $vgs)}] \
                [expr {1e-15 * (1 + $length)}] \
                [expr {1e-16 * (1 + $vds)}] \
                [expr {0.4 + 0.1 * $length}]]
        }
    }
}

# Write one case
proc case {name lines} {
    set channel [open [file join $::folder $name] w]
    if {[llength $lines] > 0} {
        puts $channel [join $lines \n]
    }
    close $channel
    puts "gmid_cases: wrote $name"
}

case gmid_linear.txt [list $first $header {*}$rows]

# Put a word in place of a number
set garbled $rows
lset garbled 4 3 abc
case gmid_garbled.txt [list $first $header {*}$garbled]

# Drop one row
case gmid_missing_row.txt [list $first $header {*}[lreplace $rows 7 7]]

# Swap two rows
set swapped $rows
lset swapped 1 [lindex $rows 2]
lset swapped 2 [lindex $rows 1]
case gmid_out_of_order.txt [list $first $header {*}$swapped]

# Leave out the command line
case gmid_no_command.txt [list "# a table written by tests/cases/gmid_cases.tcl that names no command" $header {*}$rows]

case gmid_empty.txt {}
