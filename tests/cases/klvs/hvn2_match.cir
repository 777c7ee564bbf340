* hvn2 two-finger hv nmos, w is the total width
.subckt hvn2 D G S B
M1 D G S B sg13_hv_nmos w=2u l=0.5u ng=2
.ends hvn2
