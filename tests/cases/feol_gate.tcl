# One nfet of 0.42 by 0.15 um, for the tests of layout/feol_check.tcl: its
# diffusion reaches PIPIT_FEOL_LEFT um left of the gate and 0.25 um right of
# it. Magic writes the GDS to PIPIT_FEOL_GDS; its top cell is the file's name.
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
