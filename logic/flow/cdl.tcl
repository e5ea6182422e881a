# The routed block's netlist for LVS: the instances of 6_final.odb as CDL, pin order from the platform's CDL
read_db $::env(NAPLO_ODB)
write_cdl -masters $::env(NAPLO_MASTERS) $::env(NAPLO_CDL)
