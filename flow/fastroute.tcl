# ==============================================================================
# fastroute.tcl: global routing layers and capacity
# ==============================================================================

# Metal2 and Metal3 carry the pin access. With 0.3 on every layer the
# detailed router met 2,841 violations after its first pass and Metal4 and
# Metal5 stayed almost empty. Less global capacity on Metal2 and Metal3 moves
# long wires up: 1,921 violations after the first pass, and the whole flow
# took 1,094 CPU s against 1,454 s.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_global_routing_layer_adjustment Metal2 0.6
set_global_routing_layer_adjustment Metal3 0.45
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
