vco_core_low alone at the bottom of its band, vtune 1.1 V

.param ltank=5.27n vtune_set=1.1
xdut col coil emit base vtune vfix 0 vco_core_low
.include core_edge.inc
.end
