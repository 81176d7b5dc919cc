# Global routing of the logic (FASTROUTE_TCL): signals on Metal2 to Metal5, each layer's
# capacity reduced by 0.3 (with the tracks of make_tracks.tcl, this took routing to a third of
# its time on this kit).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
