* schematic leaf, replaced by the listed cell
.subckt leaf VDD VSS OUT
.subckt inner A B
rinner A B 1k
.ends
rschematic VDD OUT 1k
.ends
