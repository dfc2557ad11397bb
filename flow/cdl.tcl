# Transistor netlist of the routed test logic, through the kit's cell netlists
read_db $::env(FLOW_RESULTS)/6_final.odb
write_cdl -masters $::env(STDCELL)/cdl/sg13g2_stdcell.cdl $::env(CDL_OUT)
