read_db $::env(FLOW_RESULTS)/6_final.odb
write_cdl -masters [list $::env(CELL_SPICE)] $::env(NETLIST)
