# M2 carries the pin access of every cell, so the global router is given 40% of its tracks
# against 75% on the other layers. Its routes then move to M3 and M4, and the detailed router
# starts with fewer conflicts at the pins.
set_global_routing_layer_adjustment M2 0.6
