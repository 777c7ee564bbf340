* hvn_w4p4_l0p45_f2: hand-edited netlist for the netlist check

.subckt hvn_w4p4_l0p45_f2 d g s b
XM1 d g s b sg13_hv_nmos w=4.4u l=0.45u ng=2
.ends hvn_w4p4_l0p45_f2
