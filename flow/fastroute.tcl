# Detailed routing met 8,700 to 9,600 violations after its first pass, most of them shorts on met1,
# while global routing left met3 and met4 under 7 % used. Less of met1 and met2 is offered to it.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.2
set_global_routing_layer_adjustment met1 0.6
set_global_routing_layer_adjustment met2 0.35

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
