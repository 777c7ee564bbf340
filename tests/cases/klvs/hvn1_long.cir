* hvn1 one grid step too long
.subckt hvn1 D G S B
M1 D G S B sg13_hv_nmos w=2u l=0.501u ng=1
.ends hvn1
