* Hand-written netlist for the rails.py tests
* vdd is a ladder fed at both ends, vss a bridge with parallel resistors, vin two stubs
.subckt case vin en
+ vdd vss
* vdd ladder
Rw1 vdd vdd__a 1
Rw2 vdd__a vdd__b 2
Rw3 vdd__b vdd__c 3
Rw4 vdd__c vdd 4
Rw5 vdd__a vdd__ta 0.5
Rw6 vdd__b vdd__tb 0.25
Rw7 vdd__c vdd__tc 0.2
Rw8 vdd__a vdd__c 1e15
* vss bridge
Rw9 vss vss__a 1
Rw10 vss vss__b 4
Rw11 vss vss__b 4
Rw12 vss__a vss__t 2
Rw13 vss__b vss__t 1
Rw14 vss__a vss__b 1
* vin stubs
Rw15 vin vin__x 1
Rw16 vin__x vin__s1 4
Rw17 vin__x vin__s1 4
Rw18 vin__x vin__s2 1000m
X1 xs1_d xs1_g vdd__ta vdd__ta sg13_hv_pmos w=1u l=1u
X2 xs2_d xs2_g vdd__tb vdd__tb sg13_hv_pmos w=1u l=1u
X8 vdd__b xs3_g vdd__tc vdd__tc sg13_hv_pmos w=1u l=1u
X3 xs3_d xs3_g vdd__tc vdd__tc sg13_hv_pmos w=1u l=1u
X4 xs3_d xs3_g vss__t vss__t sg13_hv_nmos w=1u l=1u
X5 en ab vss__a vss__a sg13_hv_nmos w=1u l=1u
X6 xs1_g en vin__s1 vdd__ta sg13_hv_pmos w=1u l=1u
X7 xs2_g en vin__s2 vss__t sg13_hv_nmos w=1u l=1u
C1 vdd__a vss__a 1e-15
.ends case
