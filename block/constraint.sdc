# pc_block is asynchronous: there is no clock, only stated budgets.
current_design pc_block

# 1. Loop cuts.  Every cycle of the three-stage Muller ring (the forward loop
#    and the three backward, acknowledge, loops) passes through one of these
#    arcs: both inputs of the token stage ring_s0 and ring_s1's input B (!c2).
#    OpenSTA levelizes without the SDC and still lists the loops (with its own
#    cut points); block.py checks that each listed loop holds one of these.
set_disable_timing -from A -to Q [get_cells ring_s0]
set_disable_timing -from B -to Q [get_cells ring_s0]
set_disable_timing -from B -to Q [get_cells ring_s1]

# 2. Budgets, on a virtual clock: no clock net exists.  The cut inputs
#    become path ends, so the trip from reset release round the ring to
#    each cut must take under ring_budget; reset in and token/observer out
#    share the budget as combinational I/O.  (Internal start points at the
#    cut outputs are not used: OpenSTA gave their paths no delay.)  The
#    cycle itself is measured by the simulations, see reports/block.md.
set ring_budget 1.5
create_clock -name ring -period $ring_budget
set_output_delay 0 -clock ring [get_pins {ring_s0/A ring_s0/B ring_s1/B}]
set_input_delay 0 -clock ring [all_inputs]
set_output_delay 0 -clock ring [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]
set_load 0.005 [all_outputs]
