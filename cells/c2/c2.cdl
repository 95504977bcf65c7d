* pc_c2: two-input Muller C-element with weak keeper (hand-written schematic)
* X is the state node (!Q); nb/pb are the inner nodes of the series stacks.
.SUBCKT pc_c2 A B Q VDD VSS
*.PININFO A:I B:I Q:O VDD:B VSS:B
MNB nb B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNA X A nb VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPB pb B VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MPA X A pb VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MNK X Q VSS VSS sg13_lv_nmos m=1 w=150.00n l=800.00n ng=1
MPK X Q VDD VDD sg13_lv_pmos m=1 w=150.00n l=800.00n ng=1
MNI Q X VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPI Q X VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
.ENDS
