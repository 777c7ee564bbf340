* hvn1 one grid step too narrow
.subckt hvn1 D G S B
M1 D G S B sg13_hv_nmos w=1.999u l=0.5u ng=1
.ends hvn1
