* pc_ac2: asymmetric C-element Q = A.B + Q.B, no keeper (hand-written schematic)
* X is the state node (!Q), a complementary gate of A, B and the fed-back Q;
* n joins the NMOS B to the parallel A, Q pair; p joins the PMOS A, Q series.
.SUBCKT pc_ac2 A B Q VDD VSS
*.PININFO A:I B:I Q:O VDD:B VSS:B
MNB X B n VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MNA n A VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MNQ n Q VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MPB X B VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MPA X A p VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MPQ p Q VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MNI Q X VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MPI Q X VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
.ENDS
