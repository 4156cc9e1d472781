# amblo package index

package ifneeded amblo 0.1 [list source [file join $dir amblo.tcl]]
