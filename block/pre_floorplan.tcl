# Power pins first: dont_touch instances are skipped by later global_connect
# calls, so they must be connected before they are protected.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# The ring and our cells are drawn by hand: the resizer must not buffer,
# resize or remove them (a buffer in the ring changes its cycle, and our cells
# have no drive-strength family to swap with).
set_dont_touch [get_cells {ring_* obs_*}]
set_dont_touch [get_nets {c0 c1 c2 n0 nc2}]
