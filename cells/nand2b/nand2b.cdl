* pc_nand2b: balanced two-input NAND (hand-written schematic)
* The NMOS stack is cut in the middle and drawn twice: A is on top of stack 1
* (next to Y) and at the bottom of stack 2, B the other way round.  n2, n1 are
* the two stacks' inner nodes, separate nets (named so that KLayout's deep-mode
* matcher pairs the mirror-image stacks; the circuit is the same either way).
.SUBCKT pc_nand2b A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1A Y A n2 VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MN1B n2 B VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MN2B Y B n1 VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MN2A n1 A VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MP1A Y A VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP1B Y B VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP2A Y A VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP2B Y B VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
.ENDS
