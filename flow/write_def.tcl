# Routed lane logic as DEF

read_db $::env(FLOW_RESULTS)/5_route.odb
write_def $::env(FLOW_RESULTS)/5_route.def
