* pc_nand2b drawn as a plain stack (hand-written schematic): both NMOS stacks
* have A next to Y and B next to VSS, as in a conventional NAND2 folded in two.
.SUBCKT pc_nand2b A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1A Y A n1 VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MN1B n1 B VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MN2A Y A n2 VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MN2B n2 B VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MP1A Y A VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP1B Y B VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP2A Y A VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP2B Y B VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
.ENDS
