* hvn1 in the simulator form, which the deck does not read as a device
.subckt hvn1 D G S B
XM1 D G S B sg13_hv_nmos w=2u l=0.5u ng=1
.ends hvn1
