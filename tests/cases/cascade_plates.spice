* two plates of unequal value on two ports, the second written from ground
.subckt cascade_plates__wide a gnd
C0 a gnd 20e-15
.ends cascade_plates__wide

.subckt cascade_plates__narrow a gnd
C0 gnd a 5e-15
.ends cascade_plates__narrow

.subckt cascade_plates p1 p2 vss
Xwide p1 vss cascade_plates__wide
Xnarrow p2 vss cascade_plates__narrow
.ends cascade_plates
