* hvn1 with the body port named VSS
.subckt hvn1 D G S VSS
M1 D G S VSS sg13_hv_nmos w=2u l=0.5u ng=1
.ends hvn1
