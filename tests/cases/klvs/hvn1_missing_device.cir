* hvn1 without its transistor
.subckt hvn1 D G S B
.ends hvn1
