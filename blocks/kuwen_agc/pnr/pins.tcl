# Pins of the kuwen_agc macro, placed by hand so that the macro's outline and pins do not move
# when the logic changes (the tile routes to them). Every signal pin on the NORTH edge, met2
# (vertical), 6 met2 tracks (2.76 um) apart, centred on the edge; from west to east first those
# the analog chain drives or reads (comparators, slicer, detector reset, the two stages' gain
# codes), then the tile's own (clock, reset, wake code and threshold, wake, monitor outputs).
# The tile turns the macro so that this edge faces the chain. Supplies (DVDD, DVSS) are the met4
# stripes of pdn.tcl, apart from the analog supplies.
set chain_pins {slice lvl_hi lvl_lo comp_clk det_rst}
for {set i 0} {$i < 6} {incr i} { lappend chain_pins "g1\[$i\]" }
for {set i 0} {$i < 6} {incr i} { lappend chain_pins "g2\[$i\]" }
set tile_pins {clk rst_n}
for {set i 0} {$i < 16} {incr i} { lappend tile_pins "wake_code\[$i\]" }
for {set i 0} {$i < 5} {incr i} { lappend tile_pins "wake_thr\[$i\]" }
lappend tile_pins wake bit_stb bit_val
for {set i 0} {$i < 5} {incr i} { lappend tile_pins "gain_idx\[$i\]" }

# die 155.48 x 97.92 um (config.mk DIE_AREA); met2 tracks at 0.23 + n 0.46 um
set pin_x0 13.11
set pin_pitch 2.76
set die_top 97.92
set i 0
foreach p [concat $chain_pins $tile_pins] {
  place_pin -pin_name $p -layer met2 -location [list [expr {$pin_x0 + $i * $pin_pitch}] $die_top] \
    -pin_size {0.14 0.96} -force_to_die_boundary
  incr i
}
