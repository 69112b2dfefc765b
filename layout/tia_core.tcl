# tia_core layout

# shared drawing procedures and the amplifier
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] amplifier.tcl]
set output build/layout/tia_core

# start the cell
puts "tia_core: placing and wiring the amplifier"
file mkdir build/layout
cellname rename (UNNAMED) tia_core
load tia_core
drc off
amplifier {} {in out vc vbp vbc vbn vbls vgl vdd vss}

# write the cell
select top cell
set bounds [box values]
puts [format "tia_core: %.2f um by %.2f um" \
    [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}] [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]]
gds write $output.gds
puts "tia_core: wrote $output.gds"
quit -noprompt
