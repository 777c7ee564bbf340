* hvn1 drawn with the thin-oxide model
.subckt hvn1 D G S B
M1 D G S B sg13_lv_nmos w=2u l=0.5u ng=1
.ends hvn1
