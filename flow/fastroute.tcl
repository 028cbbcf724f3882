# Global routing layers and capacity adjustments
# met1 carries the rails and every pin's access, so its tracks are derated most, and met3 to met5 least, to
# draw the global routes off met1 and met2
set_global_routing_layer_adjustment met1 $::env(DAPOD_MET1_ADJUSTMENT)
set_global_routing_layer_adjustment met2 $::env(DAPOD_MET2_ADJUSTMENT)
set_global_routing_layer_adjustment met3-met5 $::env(DAPOD_UPPER_ADJUSTMENT)

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
