* top level that includes its leaf
.include leaf.spice
.subckt top VDD VSS OUT
xleaf VDD VSS OUT leaf
.ends
