# The routed netlist for LVS: fill cells too (the kit's decap/fill hold
# devices or wells), masters from the kit's CDL and our hand-written ones.
read_db $::env(BLOCK_ODB)
write_cdl -include_fillers -masters $::env(BLOCK_MASTERS) $::env(BLOCK_CDL)
