# One 0.42 um nfet, its diffusion PIPIT_FEOL_LEFT um left of the gate
set left $env(PIPIT_FEOL_LEFT)
set gds $env(PIPIT_FEOL_GDS)
cellname rename (UNNAMED) [file rootname [file tail $gds]]
snap internal
box values [expr {-$left}]um 0um 0.40um 0.42um
paint ndiff
box values 0um -0.13um 0.15um 0.55um
paint poly
gds write $gds
quit -noprompt
