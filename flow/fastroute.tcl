# ----------------------------------------------------------------------------
# fastroute.tcl: global routing layers and capacity
# ----------------------------------------------------------------------------

source $::env(PLATFORM_DIR)/fastroute.tcl

# Global routing keeps 30% of every layer's tracks back, which leaves the
# detailed router room to converge in a few iterations.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
