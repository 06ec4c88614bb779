# Pins of the kuwen_agc macro: every signal pin on the NORTH edge (met2, vertical), in this order
# from west to east: first those the analog chain drives or reads (comparators, slicer, detector
# reset, the two stages' gain codes), then the tile's own (clock, reset, wake code and threshold,
# wake and the monitor outputs). The tile turns the macro so that this edge faces the chain.
# Supplies (DVDD, DVSS) are the met4 stripes, separate from the analog supplies.
set chain_pins {slice lvl_hi lvl_lo comp_clk det_rst}
for {set i 0} {$i < 6} {incr i} { lappend chain_pins "g1\[$i\]" }
for {set i 0} {$i < 6} {incr i} { lappend chain_pins "g2\[$i\]" }
set tile_pins {clk rst_n}
for {set i 0} {$i < 16} {incr i} { lappend tile_pins "wake_code\[$i\]" }
for {set i 0} {$i < 5} {incr i} { lappend tile_pins "wake_thr\[$i\]" }
lappend tile_pins wake bit_stb bit_val
for {set i 0} {$i < 5} {incr i} { lappend tile_pins "gain_idx\[$i\]" }
set_io_pin_constraint -region top:* -pin_names [concat $chain_pins $tile_pins] -group -order
