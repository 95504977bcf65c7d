* pc_nor2b: balanced two-input NOR (hand-written schematic)
* The PMOS stack is cut in the middle and drawn twice: A is next to Y in
* stack 1 and next to VDD in stack 2, B the other way round.  p1, p2 are the
* two stacks' inner nodes, separate nets.
.SUBCKT pc_nor2b A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP1A Y A p1 VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP1B p1 B VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP2B Y B p2 VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP2A p2 A VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MN1A Y A VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MN1B Y B VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MN2A Y A VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MN2B Y B VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
.ENDS
