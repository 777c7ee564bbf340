* hvn2 with the width of one finger given as w
.subckt hvn2 D G S B
M1 D G S B sg13_hv_nmos w=1u l=0.5u ng=2
.ends hvn2
