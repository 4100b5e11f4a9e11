.subckt doctia IN OUT GL HOLD ACQ SETTLED VDD VSS
xpre IN TIAO TIAO GL AMB VB3 VDD VSS pretia
xamb IN TIAO TIAO GL HOLD ACQ AMB SETTLED VB5 VDD VSS ambient
xpost TIAO OUT OUT VB0 VB1 VB2 VDD VSS postamp
xref IB VDD VSS bias_ref
xdist IB VB0 VB1 VB2 VB3 VB5 VDD VSS bias_dist
.ends

.include pretia.spice
.include ambient.spice
.include postamp.spice
.include bias_ref.spice
.include bias_dist.spice
