source [file join [file dirname [file normalize [info script]]] build_cell.tcl]
tetra::build_cell r2r_pair_p_max pair pair_p_max
quit -noprompt
