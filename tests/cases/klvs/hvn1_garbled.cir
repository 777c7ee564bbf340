this is not a netlist
.subckt hvn1 D G
M1 D G S B sg13_hv_nmos w=2u l=
+++ ))) ((
