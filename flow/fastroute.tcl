# Global routing: Metal2..Metal5 as in the platform, with 30 % of each layer's
# capacity held back (the platform gives 5 %), so that detailed routing meets
# fewer congested cells.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
