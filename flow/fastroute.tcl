# Global routing layers

# Leave more of Metal2 free, since its pins and rails crowd the detailed router there
set_global_routing_layer_adjustment Metal2-Metal5 0.3
set_global_routing_layer_adjustment Metal2 0.4

set_routing_layers -signal Metal2-Metal5
