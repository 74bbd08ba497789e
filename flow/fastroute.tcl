set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

# Metal2 also carries the pin access, so the global route sends more of the vertical wiring to Metal4
set_global_routing_layer_adjustment Metal2 0.5

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
