* strobe_tree: 400 um Metal3 strobe pair, 1 um wide, 0.088 ohm/sq and 0.2 fF/um (wire estimate, four sections)
.subckt strobe_tree buf_p buf_n ck_p ck_n vss
Cw_p0 buf_p vss 10f
Rw_p1 buf_p tree_p1 8.8
Cw_p1 tree_p1 vss 20f
Rw_p2 tree_p1 tree_p2 8.8
Cw_p2 tree_p2 vss 20f
Rw_p3 tree_p2 tree_p3 8.8
Cw_p3 tree_p3 vss 20f
Rw_p4 tree_p3 ck_p 8.8
Cw_p4 ck_p vss 10f
Cw_n0 buf_n vss 10f
Rw_n1 buf_n tree_n1 8.8
Cw_n1 tree_n1 vss 20f
Rw_n2 tree_n1 tree_n2 8.8
Cw_n2 tree_n2 vss 20f
Rw_n3 tree_n2 tree_n3 8.8
Cw_n3 tree_n3 vss 20f
Rw_n4 tree_n3 ck_n 8.8
Cw_n4 ck_n vss 10f
.ends strobe_tree
