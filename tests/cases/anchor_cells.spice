* Energy anchors: ideal switches and a bare capacitor, no device models.

* 20 fF on X, charged from VPWR while CLK is high and emptied to VGND while
* it is low; the thresholds leave a dead band so both switches are never on.
.subckt pipit_anchor_switch CLK VGND VPWR X
S1 VPWR X CLK VGND anchor_close_high
S2 X VGND VGND CLK anchor_close_low
.model anchor_close_high sw vt=1.2 vh=0.05 ron=1k roff=1e12
.model anchor_close_low sw vt=-0.6 vh=0.05 ron=1k roff=1e12
.ends

* 20 fF where a cell's CLK pin sits
.subckt pipit_anchor_pin CLK VGND VPWR
C1 CLK VGND 20f
.ends
