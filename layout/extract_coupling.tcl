# Flat extraction with coupling capacitance, read by scripts/pair_coupling.py.
# Magic writes its .ext files into the current folder, so the script works inside build/ext.
set cell $env(CELL)
set root [pwd]
file mkdir build/ext
if {[catch {gds read $root/build/gds/$cell.gds} message] || [lsearch [cellname list allcells] $cell] < 0} {
    puts stderr "extract: no cell $cell in build/gds/$cell.gds"
    exit 1
}
cd $root/build/ext
load $cell
flatten ${cell}_flat
load ${cell}_flat
select top cell
extract do capacitance
extract do coupling
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $cell.cap.spice
quit -noprompt
