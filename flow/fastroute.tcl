# ----------------------------------------------------------------------------
# fastroute.tcl    global routing layers of dll_control
# ----------------------------------------------------------------------------
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.25

# M2 holds the pin access of every cell. With the global routes kept mostly
# off M2, the detailed router's first pass leaves 470 markers instead of 721
# (flow bench), and fewer passes follow.
set_global_routing_layer_adjustment M2 0.8

set_routing_layers -clock  $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
