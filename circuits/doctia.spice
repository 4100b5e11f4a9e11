.subckt doctia IN OUT GL VDD VSS
xpre IN TIAO TIAO GL VB3 VDD VSS pretia
xpost TIAO OUT OUT VB0 VB1 VB2 VDD VSS postamp
xref IB VDD VSS bias_ref
xdist IB VB0 VB1 VB2 VB3 VDD VSS bias_dist
.ends

.include pretia.spice
.include postamp.spice
.include bias_ref.spice
.include bias_dist.spice
