# Magic extraction of one cell. Env: GDS, TOP, MODE=lvs|sim|rc, optional PORTS (a file with just
# the cell's .subckt, so port order follows the schematic). Writes <TOP>_<MODE>.spice in the cwd.
# Never use "extract no all": it also switches off capacitance, coupling and adjust.
set top $::env(TOP)
set mode $::env(MODE)
gds read $::env(GDS)
if {[lsearch [cellname list allcells] $top] < 0} {
    puts "EXS_ERROR top cell $top not in $::env(GDS)"
    quit -noprompt
}
load $top
select top cell
if {[info exists ::env(PORTS)] && $::env(PORTS) ne ""} { readspice $::env(PORTS) }

extract do local
switch $mode {
    lvs {
        extract no capacitance; extract no coupling; extract no resistance; extract no adjust
        extract all
        ext2spice lvs
    }
    sim {
        extract do capacitance; extract do coupling; extract do adjust; extract no resistance
        extract all
        ext2spice lvs; ext2spice cthresh 0
    }
    rc {
        extract do capacitance; extract do coupling; extract do adjust; extract do resistance
        extract all
        ext2sim labels on; ext2sim
        extresist tolerance 10; extresist all
        ext2spice lvs; ext2spice cthresh 0; ext2spice extresist on
    }
    default {
        puts "EXS_ERROR unknown MODE $mode (lvs|sim|rc)"
        quit -noprompt
    }
}
ext2spice -o ${top}_${mode}.spice
puts "EXS_DONE ${top}_${mode}.spice"
quit -noprompt
