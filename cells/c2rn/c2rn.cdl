* pc_c2rn: C-element with active-low reset, Q = RN.(A.B + Q.(A + B)), no keeper
* (hand-written schematic).  X is the state node (!Q); r joins the reset NMOS
* to the majority network; nm/nk and pm/pk are the networks' inner nodes.
.SUBCKT pc_c2rn A B RN Q VDD VSS
*.PININFO A:I B:I RN:I Q:O VDD:B VSS:B
MNR r RN VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MNA X A nm VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MNB nm B r VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MNQ nm Q r VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MNB2 X B nk VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MNQ2 nk Q r VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MPR X RN VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MPA X A pm VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MPB pm B VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MPQ pm Q VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MPB2 X B pk VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MPQ2 pk Q VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MNI Q X VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MPI Q X VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
.ENDS
