* hvn1 with gate and drain swapped
.subckt hvn1 D G S B
M1 G D S B sg13_hv_nmos w=2u l=0.5u ng=1
.ends hvn1
