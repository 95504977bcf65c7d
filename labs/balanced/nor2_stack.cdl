* pc_nor2b drawn as a plain stack (hand-written schematic): both PMOS stacks
* have A next to Y and B next to VDD, as in a conventional NOR2 folded in two.
.SUBCKT pc_nor2b A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP1A Y A p1 VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP1B p1 B VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP2A Y A p2 VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP2B p2 B VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MN1A Y A VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MN1B Y B VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MN2A Y A VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MN2B Y B VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
.ENDS
