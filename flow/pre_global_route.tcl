# Met1 also carries the rails and the landing of every pin. With its global route capacity cut to 40%, about
# a fifth of the horizontal wiring moves to met3, and the detailed router's first iteration ends with nearly
# half as many met1 shorts.
set_global_routing_layer_adjustment met1 0.6
