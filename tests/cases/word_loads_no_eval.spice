* small array netlist for the load generator's tests
.subckt peatag_core PRE PREB EVAL CAPTUREM VSS
cpre PRE VSS 12f
cpre_feed PRE VSS 5f
cpreb PREB VSS 22.1f
ccapturem CAPTUREM VSS 17f
.ends
