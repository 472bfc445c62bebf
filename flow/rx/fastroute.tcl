# Global routing capacity
# M2 and M3 carry the pin access of the channel's cells, so the global routes
# are kept mostly off them and detailed routing starts with fewer violations.
set_global_routing_layer_adjustment M2 0.8
set_global_routing_layer_adjustment M3 0.6
set_global_routing_layer_adjustment M4-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
