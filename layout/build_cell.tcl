set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir devices.tcl]
source [file join $layout_dir pair.tcl]

proc tetra::fail {message} {
    puts stderr "layout: $message"
    exit 1
}

proc tetra::build_cell {cell family entry} {
    set params_file build/r2r_opamp/params.tcl
    set final build/gds/$cell.gds
    # Written under another name first, so a failed run leaves no GDS behind
    set partial build/gds/$cell.partial.gds
    file delete -force $final $partial

    if {![file exists $params_file]} {
        tetra::fail "$params_file is missing (run make params)"
    }
    if {[catch {uplevel #0 [list source $params_file]} message]} {
        tetra::fail "$params_file: $message"
    }
    if {![info exists ::$entry]} {
        tetra::fail "$cell: the sizing has no entry \[$entry\]"
    }
    set params [dict merge [${family}::defaults] [set ::$entry]]
    set errors [${family}::check "\[$entry\]" $params]
    if {[llength $errors]} {
        tetra::fail "$cell can't be drawn: [join $errors {; }]"
    }

    file mkdir build/gds
    cellname create $cell
    load $cell
    if {[catch {${family}::draw $params} message]} {
        tetra::fail "$cell: drawing stopped: $message"
    }
    select top cell
    expand
    if {[catch {gds write $partial} message] || ![file exists $partial]} {
        file delete -force $partial
        tetra::fail "$cell: GDS write failed"
    }
    file rename -force $partial $final
    puts "layout: wrote $final"
}
