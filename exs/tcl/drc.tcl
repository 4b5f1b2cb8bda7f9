# Magic full DRC of one top cell, flattened so errors inside subcells count too.
# env: GDS (file), TOP (cell). Prints "DRC_TOTAL <tiles>" and "DRC_RULE <boxes> : <why>" lines.
gds read $::env(GDS)
set top $::env(TOP)
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    puts "DRC_ERROR top cell $top not in $::env(GDS)"
    quit -noprompt
}
load $top
flatten ${top}_drcflat
load ${top}_drcflat
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup   ;# required in batch mode, or counts can be incomplete
puts "DRC_TOTAL [drc list count total]"
foreach {why boxes} [drc listall why] { puts "DRC_RULE [llength $boxes] : $why" }
quit -noprompt
