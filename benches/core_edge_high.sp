vco_core_high alone at the top of its band, vtune 0.1 V

.param ltank=4.46n vtune_set=0.1
xdut col coil emit base vtune vfix 0 vco_core_high
.include core_edge.inc
.end
