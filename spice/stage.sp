* stage: folded-cascode OTA around the double-sampling capacitors

.subckt stage vdda vss col vrefs vthr az hh hl lgo lr gain ib mux out
xota vdda vss vrefs sum out ib ota
xsampler vdda vss col sum out vrefs vthr az hh hl lgo gain mux lr sampler
.ends stage
