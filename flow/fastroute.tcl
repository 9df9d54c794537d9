# Global routing layers

# Leave more of Metal2 free for pin access, which saves the detailed router an iteration
set_global_routing_layer_adjustment Metal2-Metal5 0.3
set_global_routing_layer_adjustment Metal2 0.4

set_routing_layers -signal Metal2-Metal5
