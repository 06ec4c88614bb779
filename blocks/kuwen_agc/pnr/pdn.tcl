# Power grid of the kuwen_agc macro. Its own supply nets, DVDD and DVSS, kept apart from the
# analog ones up to the tile's DVDD/DVSS pins: digital switching current never shares a rail with
# the summing nodes' references. met1 rails along the rows, met4 stripes over them (the pins the
# tile connects to, at the north and south edges); met5 is left free for the tile.
add_global_connection -net {DVDD} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {DVDD} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {DVSS} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {DVSS} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name {CORE} -power {DVDD} -ground {DVSS}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met4}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {27.140} -offset {13.570} -extend_to_boundary
add_pdn_connect -grid {grid} -layers {met1 met4}
