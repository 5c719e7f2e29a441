# OBRIN: the kit's standard cells extracted from its own GDS by Magic, with
# every parasitic capacitance (cthresh 0), one SPICE subcircuit a cell.
# Run in the output folder by magic -dnull -noconsole -rcfile <kit magicrc>;
# OBRIN_GDS names the library GDS, OBRIN_CELLS the cells (space-separated).
gds readonly true
gds flatten true
gds read $env(OBRIN_GDS)
foreach cell $env(OBRIN_CELLS) {
    load $cell
    select top cell
    extract style ngspice()
    extract do local
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist off
    ext2spice -o $cell.spice
    puts "OBRIN extracted $cell"
}
quit -noprompt
