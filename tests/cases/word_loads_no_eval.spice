* small array netlist for the load generator's tests
.subckt peatag_core PRE PREB EVAL CAPTURE CAPTUREB CAPTUREM CAPTUREMB VSS
cpre PRE VSS 17f
cpreb PREB VSS 22.1f
ccapture CAPTURE VSS 1.7f
ccaptureb CAPTUREB VSS 1.7f
ccapturem CAPTUREM VSS 17f
ccapturemb CAPTUREMB VSS 17f
.ends
.subckt peatag_io CAPTUREM CAPTUREMB VSS
cwirecapture CAPTUREM VSS 6.5f
cwirecaptureb CAPTUREMB VSS 6.5f
.ends
