* hvn_w2_l1_f1 with its device 0.2 um wider than drawn

.subckt hvn_w2_l1_f1 d g s b
M1 d g s b sg13_hv_nmos w=2.2u l=1u ng=1
.ends hvn_w2_l1_f1
