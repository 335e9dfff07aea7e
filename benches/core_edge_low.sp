vco_core_low alone at the bottom of its band, vtune 1.1 V

.param ltank=5.37n vtune_set=1.1 code=18 sel_set=0
xdut col coil emit base vtune vfix 0 vco_core_low
xswitch vbias sel en base base_idle en_low en_high vdd 0 band_switch
xbuffer col vdd en_low en_high isink out vdd 0 ef_buffer
.include core_edge.inc
.end
