# Global routing layers of gayqo_ctrl

# Keep most of met1 for pin access
# With the kit's 0.2 on every layer, global routing put as much wire on met1 as on met2, and detailed
# routing then fought shorts beside the cells' pins. At 0.8 the horizontal wires move up to met3.
set_global_routing_layer_adjustment met1 0.8
set_global_routing_layer_adjustment met2-met5 0.2

# Keep the kit's routing layers
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
