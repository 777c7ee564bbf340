* hvn_w2_l1_f1 cut off inside its device line

.subckt hvn_w2_l1_f1 d g s b
M1 d g s b sg13_hv_nmos w=2u l=
+++ ))) ((
