vco_core_high alone at the top of its band, vtune 0.1 V

.param ltank=4.46n vtune_set=0.1 code=21 sel_set=1
xdut col coil emit base vtune vfix 0 vco_core_high
xswitch vbias sel en base_idle base en_low en_high vdd 0 band_switch
xbuffer vdd col en_low en_high isink out vdd 0 ef_buffer
.include core_edge.inc
.end
