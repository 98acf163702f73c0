# ----------------------------------------------------------------------
# fastroute.tcl  global routing layers and capacities of luazi_ctrl
# ----------------------------------------------------------------------

# M2 holds the cells' pin access, so global routing is left one M2 track
# in each routing cell. The other layers keep the platform's 25% derating.
set_global_routing_layer_adjustment M2 0.95
set_global_routing_layer_adjustment M3-$::env(MAX_ROUTING_LAYER) 0.25

set_routing_layers -clock  $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
