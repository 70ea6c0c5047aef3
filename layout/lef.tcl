# A drawn top's LEF (make lef): Magic reads build/gds/CELL.gds and writes build/lef/CELL.lef,
# CLASS BLOCK, each pin on its metal in the order of the schematic's .subckt line
# (spice/CELL.spice), everything else an obstruction. Run headless with the kit's magicrc:
#   CELL=gustwake magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl
set cell $env(CELL)
set f [open spice/$cell.spice]
set text [string map {"\n+" " "} [read $f]]
close $f
regexp -line "^\\.subckt $cell (.*)$" $text -> order
gds read build/gds/$cell.gds
load $cell
select top cell
set k 1
foreach p $order {
    port $p index [expr {$k + 1000}]
    incr k
}
set k 1
foreach p $order {
    port $p index $k
    switch -glob -- $p {
        VDD { port $p class inout; port $p use power }
        VSS { port $p class inout; port $p use ground }
        OUT* { port $p class output; port $p use signal }
        default { port $p class input; port $p use signal }
    }
    incr k
}
file mkdir build/lef
lef write build/lef/$cell.lef -hide
quit -noprompt
