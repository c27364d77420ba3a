# tclsh tests/cases/pair_check.tcl ROOT PARAMS...
# Prints the pair generator's w_max of each device, then "ok" or one line a reason.
set root [lindex $argv 0]
source [file join $root layout devices.tcl]
source [file join $root layout pair.tcl]

foreach device {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5} {
    puts "w_max $device [pair::w_max $device]"
}
set errors [pair::check case [dict merge [pair::defaults] [lrange $argv 1 end]]]
if {[llength $errors]} {
    puts [join $errors "\n"]
} else {
    puts ok
}
