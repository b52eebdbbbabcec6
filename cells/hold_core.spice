.subckt hold_core VDD VSS bn t5 cbias_hi ilive iheld p1 guard
* Three cells, one a file (hold_mirror.spice, hold_node.spice, hold_amp.spice), so that a stability
* bench can break the programming loop at the pair's gate (bn2) and the guard loop at MP2's gate (g2).
xmir VDD VSS bn bn2 t5 ilive iheld hold_mirror
xnode VSS bn1 bn2 hold_node
xamp VDD VSS bn bn2 bn1 cbias_hi p1 guard g2 g2 hold_amp
.ends hold_core
