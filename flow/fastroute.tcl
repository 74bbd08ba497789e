set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

# Metal2 and Metal3 carry the pin access, so the global route sends more of the wiring to Metal4 and Metal5
set_global_routing_layer_adjustment Metal2 0.7
set_global_routing_layer_adjustment Metal3 0.5

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
