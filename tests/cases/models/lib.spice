* A small library in the layout of the combined sky130 library
.lib tt
.param corner_factor=1
.include params_tt.spice
.include "devices.spice"
.endl tt

.lib ss
.param corner_factor=1
.include params_ss.spice
.include devices.spice
.endl ss

.lib ff
.param corner_factor=1
.foo bar
.endl ff

.lib fs
.param corner_factor=1
.include open_subckt.spice
.endl fs

.lib sf
.param corner_factor=1
.lib other.spice typical
.endl sf

.lib hh
.param 12
.endl hh
