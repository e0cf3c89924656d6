# Magic extraction of a flat cell that holds the kit's isolbox, which Magic's
# extraction rules do not know (docs/hv_switch.md, "Extraction of the isolated
# nmos"). Run by python3 -m gunwale.isoextract, which sets in the environment:
#   ISO_GDS    the cell's GDS       ISO_CELL   the cell's name
#   ISO_POINTS "name x y ..."       points (um) on Metal1 whose nets are wanted
# Writes, in the working folder: CELL.ext, CELL_lvs.spice (devices only, for
# LVS), CELL_pex.spice (devices and every wiring capacitance), and prints one
# line "ISONODE name net" per point and "ISODONE" at the end.
crashbackups stop
drc off
gds readonly true
if {[catch {
    gds read $::env(ISO_GDS)
    if {[cellname list exists $::env(ISO_CELL)] eq 0} { error "no cell $::env(ISO_CELL) in the GDS" }
    load $::env(ISO_CELL)
    select top cell
    expand
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh infinite
    ext2spice -o $::env(ISO_CELL)_lvs.spice
    ext2spice cthresh 0
    ext2spice -o $::env(ISO_CELL)_pex.spice
    snap internal
    foreach {name x y} $::env(ISO_POINTS) {
        box position ${x}um ${y}um
        box size 0.01um 0.01um
        select clear
        select area metal1
        puts "ISONODE $name [getnode]"
    }
} problem]} {
    puts "ISOERROR $problem"
} else {
    puts "ISODONE"
}
quit -noprompt
