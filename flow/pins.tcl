# Sequencer pins, in the block's own um
# The digital pins sit on the east edge, which is the macro's. The enables leave from the south edge
# above mixer_analog's enable lines, and LO_EN at the east end, where its line runs down the macro's edge.

place_pin -pin_name PD -layer met3 -location {38.64 37.74} -pin_size {0.8 0.3} -force_to_die_boundary
place_pin -pin_name CLK -layer met3 -location {38.64 24.14} -pin_size {0.8 0.3} -force_to_die_boundary
place_pin -pin_name READY -layer met3 -location {38.64 10.54} -pin_size {0.8 0.3} -force_to_die_boundary

place_pin -pin_name BIAS_EN -layer met2 -location {20.47 0} -pin_size {0.28 0.8} -force_to_die_boundary
place_pin -pin_name IF_EN -layer met2 -location {25.07 0} -pin_size {0.28 0.8} -force_to_die_boundary
place_pin -pin_name LO_EN -layer met2 -location {37.95 0} -pin_size {0.28 0.8} -force_to_die_boundary
