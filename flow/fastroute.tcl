# ---------------------------------------------------------------------------
# fastroute.tcl   global routing layers and capacity
# ---------------------------------------------------------------------------
# Nearly every short of the first detailed routing pass lay on met1 beside
# the pins, so met1 and met2 give up more capacity and horizontal wires
# move to met3.
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2 0.35
set_global_routing_layer_adjustment met3-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
