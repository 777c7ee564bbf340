* tiq_slice1, extracted by Magic
.subckt tiq_slice1 vin sel selb t vdd vss
X0 vin__label0xt0 selb__label2xt1 g__a_288_230t2 vdd__label5xt6 sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X1 vss__label4xt10 selb__label2xt0 g__a_288_230t4 vss__label4xt9 sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X2 a__a_1622_230t0 g vdd__label5xt7 vdd__label5xt6 sg13_hv_pmos ad=0.2185p pd=1.53u as=0.391p ps=2.98u w=1.15u l=1.25u pre_layout=0
X3 b2__a_3888_1230t1 b1__a_3402_1230t2 vss__label4xt3 vss__label4xt2 sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.45u pre_layout=0
X4 vss__label4xt17 g__a_288_230t5 a__a_1622_230t2 vss__label4xt16 sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1.25u pre_layout=0
X5 g__a_288_230t1 sel__label1xt0 vin__label0xt2 vss__label4xt8 sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X6 vdd__label5xt8 g a__a_1622_230t0 vdd__label5xt6 sg13_hv_pmos ad=0.391p pd=2.98u as=0.2185p ps=1.53u w=1.15u l=1.25u pre_layout=0
X7 a__a_1622_230t1 g__a_288_230t5 vss__label4xt12 vss__label4xt11 sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1.25u pre_layout=0
X8 b2__a_3888_1230t0 b1 vdd__label5xt5 vdd__label5xt4 sg13_hv_pmos ad=0.238p pd=2.08u as=0.238p ps=2.08u w=0.7u l=0.4u pre_layout=0
X9 g__a_288_230t0 sel__label1xt0 vin__label0xt3 vss__label4xt6 sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X10 b1__a_3402_1230t0 a vdd__label5xt1 vdd__label5xt0 sg13_hv_pmos ad=0.238p pd=2.08u as=0.238p ps=2.08u w=0.7u l=0.4u pre_layout=0
X11 g__a_288_230t3 selb__label2xt1 vin__label0xt0 vdd__label5xt6 sg13_hv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X12 a__a_1622_230t2 g__a_288_230t5 vss__label4xt14 vss__label4xt15 sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1.25u pre_layout=0
X13 g__a_288_230t2 selb__label2xt1 vin__label0xt1 vdd__label5xt6 sg13_hv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X14 t__label3xt0 b2__a_3888_1230t2 vss__label4xt1 vss__label4xt0 sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.45u pre_layout=0
X15 vin__label0xt2 sel__label1xt0 g__a_288_230t0 vss__label4xt7 sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X16 a__a_1622_230t3 g__a_288_230t5 vss__label4xt17 vss__label4xt18 sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1.25u pre_layout=0
X17 vss__label4xt14 g__a_288_230t5 a__a_1622_230t1 vss__label4xt13 sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1.25u pre_layout=0
X18 t__label3xt1 b2 vdd__label5xt3 vdd__label5xt2 sg13_hv_pmos ad=0.238p pd=2.08u as=0.238p ps=2.08u w=0.7u l=0.4u pre_layout=0
X19 b1__a_3402_1230t1 a__a_1622_230t4 vss__label4xt5 vss__label4xt4 sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.45u pre_layout=0
Rw0 sel sel__label1xt0 15.0217
Rw1 t t__label3xt0 18.0916
Rw2 t t__label3xt1 9.51421
Rw3 vin__label0xn0 vin__label0xt1 2.6992
Rw4 vin__label0xn0 vin__label0xt0 4.6431
Rw5 vin__label0xn1 vin__label0xt3 2.69937
Rw6 vin__label0xn1 vin__label0xt2 4.64209
Rw7 vin vin__label0xn1 0.775637
Rw8 vin vin__label0xn0 0.775104
Rw9 selb selb__label2xt1 15.0217
Rw10 selb selb__label2xt0 34.6709
Rw11 vdd__label5xt0 vdd__label5xt6 0.00200159
Rw12 vdd__label5xt0 vdd__label5xt4 0.00200015
Rw13 vdd__label5xt0 vdd__label5xt1 6786.1
Rw14 vdd__label5xn1 vdd__label5xn5 2.18419
Rw15 vdd__label5xn1 vdd__label5xt0 1.26147
Rw16 vdd__label5xn1 vdd__label5xt6 1.26226
Rw17 vdd__label5xn1 vdd__label5xt8 80.7731
Rw18 vdd__label5xn1 vdd__label5xt7 541.479
Rw19 vdd__label5xn1 vdd__label5xn8 4.68816
Rw20 vdd__label5xn1 vdd__label5xt1 381.712
Rw21 vdd__label5xn1 vdd__label5xt4 2023.45
Rw22 vdd__label5xn5 vdd__label5xt6 2.7599
Rw23 vdd__label5xn5 vdd__label5xt7 6.38793
Rw24 vdd__label5xn5 vdd__label5xt8 22.9451
Rw25 vdd__label5xt4 vdd__label5xt5 436.02
Rw26 vdd__label5xn8 vdd__label5xt1 10.1467
Rw27 vdd__label5xn8 vdd__label5xt4 7.52468
Rw28 vdd__label5xn8 vdd__label5xt0 14.0604
Rw29 vdd__label5xn8 vdd__label5xt2 5.77349
Rw30 vdd__label5xn8 vdd__label5xt3 11.6223
Rw31 vdd__label5xn8 vdd__label5xt5 10.2954
Rw32 vdd__label5xt2 vdd__label5xt4 0.00200013
Rw33 vdd__label5xt2 vdd__label5xt3 77.207
Rw34 vdd__label5xt2 vdd__label5xt5 152.054
Rw35 vdd vdd__label5xn1 1.2512
Rw36 vdd vdd__label5xt8 9.67362
Rw37 vdd vdd__label5xn5 1.08763
Rw38 vdd vdd__label5xt7 200.229
Rw39 vdd vdd__label5xn8 1.18524
Rw40 vdd vdd__label5xt1 96.503
Rw41 vdd vdd__label5xt4 511.561
Rw42 vdd vdd__label5xt0 511.561
Rw43 vdd__label5xt3 vdd__label5xt4 373.848
Rw44 vdd__label5xt3 vdd__label5xt5 302.367
Rw45 vdd__label5xt1 vdd__label5xt4 6786.1
Rw46 vdd__label5xt7 vdd__label5xt8 4224.1
Rw47 vss__label4xn0 vss__label4xt10 17.1449
Rw48 vss__label4xn0 vss__label4xt8 48.0952
Rw49 vss__label4xn0 vss__label4xt9 27.6554
Rw50 vss__label4xn0 vss__label4xt7 68.8145
Rw51 vss__label4xn0 vss__label4xt6 27.6648
Rw52 vss__label4xn0 vss__label4xn6 8.90263
Rw53 vss__label4xn0 vss__label4xt11 2.13701e+07
Rw54 vss__label4xn0 vss__label4xt12 14.4329
Rw55 vss__label4xn0 vss__label4xt14 53.0852
Rw56 vss__label4xn6 vss__label4xt15 15.1068
Rw57 vss__label4xn6 vss__label4xt16 52.1515
Rw58 vss__label4xn6 vss__label4xt13 52.1512
Rw59 vss__label4xn6 vss__label4xt11 69.9872
Rw60 vss__label4xn6 vss__label4xt18 69.9869
Rw61 vss__label4xn6 vss__label4xt10 40.1105
Rw62 vss__label4xn6 vss__label4xt9 201918
Rw63 vss__label4xn6 vss__label4xt17 36.314
Rw64 vss__label4xn6 vss__label4xt14 27.5654
Rw65 vss__label4xn6 vss__label4xt4 206325
Rw66 vss__label4xn6 vss__label4xt12 17.8569
Rw67 vss__label4xn6 vss__label4xt5 271.942
Rw68 vss__label4xt16 vss__label4xt18 9.20441e+06
Rw69 vss__label4xt15 vss__label4xt16 1.31943e+07
Rw70 vss__label4xt11 vss__label4xt13 9.20425e+06
Rw71 vss__label4xt11 vss__label4xt9 5.44396e+09
Rw72 vss__label4xn18 vss__label4xt4 15.1088
Rw73 vss__label4xn18 vss__label4xt2 223125
Rw74 vss__label4xn18 vss__label4xn23 573.293
Rw75 vss__label4xn18 vss__label4xn30 5.20315
Rw76 vss__label4xn18 vss__label4xn6 59.8117
Rw77 vss__label4xn18 vss__label4xt18 2.09608e+07
Rw78 vss__label4xn18 vss__label4xt5 278.343
Rw79 vss__label4xn18 vss__label4xt17 171.407
Rw80 vss__label4xn23 vss__label4xn30 3.50177
Rw81 vss__label4xn23 vss__label4xt2 15.1087
Rw82 vss__label4xn23 vss__label4xt4 226775
Rw83 vss__label4xn23 vss__label4xt0 649.941
Rw84 vss__label4xn23 vss__label4xt1 709.349
Rw85 vss__label4xn23 vss__label4xt5 10232.5
Rw86 vss__label4xn23 vss__label4xn6 2492.46
Rw87 vss__label4xn23 vss__label4xt17 6593.32
Rw88 vss__label4xt2 vss__label4xt4 6.01835e+07
Rw89 vss__label4xt0 vss__label4xt2 1.0974e+06
Rw90 vss__label4xt0 vss__label4xt1 776.43
Rw91 vss vss__label4xn6 1.01679
Rw92 vss vss__label4xt17 5.19565
Rw93 vss vss__label4xt14 4.72726
Rw94 vss vss__label4xt12 8.88177
Rw95 vss vss__label4xn0 4.57134
Rw96 vss vss__label4xt10 20.3647
Rw97 vss vss__label4xn18 16.8144
Rw98 vss vss__label4xt5 70.5676
Rw99 vss vss__label4xn23 646.779
Rw100 vss vss__label4xn30 1.86736
Rw101 vss__label4xn30 vss__label4xt3 17.339
Rw102 vss__label4xn30 vss__label4xt1 18.6706
Rw103 vss__label4xn30 vss__label4xt0 20.0251
Rw104 vss__label4xn30 vss__label4xt2 300575
Rw105 vss__label4xn30 vss__label4xt5 29.5428
Rw106 vss__label4xn30 vss__label4xn6 7.19615
Rw107 vss__label4xn30 vss__label4xt17 19.036
Rw108 vss__label4xt10 vss__label4xt12 64.2968
Rw109 vss__label4xt10 vss__label4xt14 236.487
Rw110 vss__label4xt12 vss__label4xt14 103.141
Rw111 vss__label4xt17 vss__label4xt5 719.371
Rw112 vss__label4xt1 vss__label4xt2 1.16542e+07
Rw113 vss__label4xt6 vss__label4xt7 58465.4
Rw114 vss__label4xt7 vss__label4xt8 39171.6
Rw115 vss__label4xt8 vss__label4xt9 1.86506e+06
Rw116 vss__label4xt13 vss__label4xt15 2.82963e+06
Rw117 vss__label4xt18 vss__label4xt4 5.56278e+09
Rw118 b2__a_3888_1230n1 b2__a_3888_1230t1 18.0455
Rw119 b2__a_3888_1230n1 b2__a_3888_1230t0 9.48923
Rw120 b2__a_3888_1230n0 b2__a_3888_1230n1 0.491269
Rw121 b2__a_3888_1230n0 b2__a_3888_1230t2 15.8001
Rw122 b2 b2__a_3888_1230n0 15.7155
Rw123 b1__a_3402_1230n1 b1__a_3402_1230t1 18.0455
Rw124 b1__a_3402_1230n1 b1__a_3402_1230t0 9.48923
Rw125 b1__a_3402_1230n0 b1__a_3402_1230n1 0.491269
Rw126 b1__a_3402_1230n0 b1__a_3402_1230t2 15.8001
Rw127 b1 b1__a_3402_1230n0 15.7155
Rw128 a__a_1622_230n2 a__a_1622_230t2 3.41917
Rw129 a__a_1622_230n2 a__a_1622_230t1 5.52339
Rw130 a__a_1622_230n2 a__a_1622_230t0 10.5189
Rw131 a__a_1622_230n2 a__a_1622_230t3 14.4062
Rw132 a__a_1622_230n0 a__a_1622_230t4 15.8001
Rw133 a__a_1622_230n0 a__a_1622_230t3 5.1295
Rw134 a__a_1622_230n0 a__a_1622_230n2 2.06917
Rw135 a__a_1622_230t0 a__a_1622_230t1 26.0673
Rw136 a a__a_1622_230n0 15.7155
Rw137 g__a_288_230t1 g__a_288_230t3 52.5183
Rw138 g__a_288_230n2 g__a_288_230t0 3.41917
Rw139 g__a_288_230n2 g__a_288_230t2 3.41881
Rw140 g__a_288_230n2 g__a_288_230t1 10.8
Rw141 g__a_288_230n2 g__a_288_230n3 1.27068
Rw142 g__a_288_230n2 g__a_288_230t3 10.7913
Rw143 g__a_288_230n3 g__a_288_230t4 6.54328
Rw144 g__a_288_230n3 g__a_288_230t5 16.8308
Rw145 g__a_288_230n3 g__a_288_230t1 6.18402
Rw146 g__a_288_230n3 g__a_288_230t3 6.17903
Rw147 g g__a_288_230n3 17.2299
Rw148 g g__a_288_230t5 310.177
Cw0 a__a_1622_230n0 b1__a_3402_1230n0 4.80125e-17
Cw1 a__a_1622_230n0 g__a_288_230n2 2.04463e-16
Cw2 a__a_1622_230n0 selb__label2xt0 4.675e-19
Cw3 a__a_1622_230n0 vdd__label5xn5 2.0361e-16
Cw4 a__a_1622_230n0 vss 2.28628e-16
Cw5 a__a_1622_230n2 b1__a_3402_1230n1 4.80125e-17
Cw6 a__a_1622_230n2 g__a_288_230t5 2.04463e-16
Cw7 a__a_1622_230n2 selb__label2xt1 4.675e-19
Cw8 a__a_1622_230n2 vdd__label5xt4 2.0361e-16
Cw9 a__a_1622_230n2 vss 2.28628e-16
Cw10 a__a_1622_230t0 b1__a_3402_1230n1 4.80125e-17
Cw11 a__a_1622_230t0 g__a_288_230t5 2.04463e-16
Cw12 a__a_1622_230t0 selb__label2xt1 4.675e-19
Cw13 a__a_1622_230t0 vdd__label5xt6 2.0361e-16
Cw14 a__a_1622_230t0 vss 2.28628e-16
Cw15 a__a_1622_230t3 b1__a_3402_1230t2 4.80125e-17
Cw16 a__a_1622_230t3 g__a_288_230t5 2.04463e-16
Cw17 a__a_1622_230t3 selb__label2xt1 4.675e-19
Cw18 a__a_1622_230t3 vdd__label5xt6 2.0361e-16
Cw19 a__a_1622_230t3 vss 2.28628e-16
Cw20 b1__a_3402_1230n0 b2__a_3888_1230n0 4.85225e-17
Cw21 b1__a_3402_1230n0 vdd__label5xn5 1.29915e-16
Cw22 b1__a_3402_1230n0 vss 1.30705e-16
Cw23 b1__a_3402_1230n1 b2__a_3888_1230n1 9.7045e-17
Cw24 b1__a_3402_1230n1 vdd__label5xt4 1.29915e-16
Cw25 b1__a_3402_1230n1 vdd__label5xt6 1.29915e-16
Cw26 b1__a_3402_1230n1 vss 2.6141e-16
Cw27 b1__a_3402_1230t2 b2__a_3888_1230t2 4.85225e-17
Cw28 b1__a_3402_1230t2 vdd__label5xt6 1.29915e-16
Cw29 b1__a_3402_1230t2 vss 1.30705e-16
Cw30 b2__a_3888_1230n0 t__label3xt0 4.59575e-17
Cw31 b2__a_3888_1230n0 vdd__label5xn5 1.28515e-16
Cw32 b2__a_3888_1230n0 vss 1.3452e-16
Cw33 b2__a_3888_1230n1 t__label3xt0 4.59575e-17
Cw34 b2__a_3888_1230n1 t__label3xt1 4.59575e-17
Cw35 b2__a_3888_1230n1 vdd__label5xt4 1.28515e-16
Cw36 b2__a_3888_1230n1 vdd__label5xt6 1.28515e-16
Cw37 b2__a_3888_1230n1 vss 2.6904e-16
Cw38 b2__a_3888_1230t2 t__label3xt1 4.59575e-17
Cw39 b2__a_3888_1230t2 vdd__label5xt6 1.28515e-16
Cw40 b2__a_3888_1230t2 vss 1.3452e-16
Cw41 g__a_288_230n2 sel__label1xt0 5.21475e-17
Cw42 g__a_288_230n2 selb__label2xt0 1.50245e-16
Cw43 g__a_288_230n2 vdd__label5xn5 3.61325e-16
Cw44 g__a_288_230n2 vin__label0xn0 2.35278e-16
Cw45 g__a_288_230n2 vss 7.9675e-16
Cw46 g__a_288_230t5 sel__label1xt0 1.56443e-16
Cw47 g__a_288_230t5 selb__label2xt1 4.50735e-16
Cw48 g__a_288_230t5 vdd__label5xt4 3.61325e-16
Cw49 g__a_288_230t5 vdd__label5xt6 7.2265e-16
Cw50 g__a_288_230t5 vin__label0xn1 2.35278e-16
Cw51 g__a_288_230t5 vin__label0xt1 2.35278e-16
Cw52 g__a_288_230t5 vin__label0xt2 2.35278e-16
Cw53 g__a_288_230t5 vss 2.39025e-15
Cw54 sel__label1xt0 selb__label2xt0 2.5075e-17
Cw55 sel__label1xt0 selb__label2xt1 7.5225e-17
Cw56 sel__label1xt0 vdd__label5xn5 7.32e-18
Cw57 sel__label1xt0 vdd__label5xt4 7.32e-18
Cw58 sel__label1xt0 vdd__label5xt6 1.464e-17
Cw59 sel__label1xt0 vin__label0xn0 7.05825e-17
Cw60 sel__label1xt0 vin__label0xn1 7.05825e-17
Cw61 sel__label1xt0 vin__label0xt1 7.05825e-17
Cw62 sel__label1xt0 vin__label0xt2 7.05825e-17
Cw63 sel__label1xt0 vss 6.577e-16
Cw64 selb__label2xt0 vdd__label5xn5 1.68448e-16
Cw65 selb__label2xt0 vin__label0xn0 8.52125e-17
Cw66 selb__label2xt0 vss 1.49988e-16
Cw67 selb__label2xt1 vdd__label5xt4 1.68448e-16
Cw68 selb__label2xt1 vdd__label5xt6 3.36895e-16
Cw69 selb__label2xt1 vin__label0xn1 8.52125e-17
Cw70 selb__label2xt1 vin__label0xt1 8.52125e-17
Cw71 selb__label2xt1 vin__label0xt2 8.52125e-17
Cw72 selb__label2xt1 vss 4.49963e-16
Cw73 t__label3xt0 vdd__label5xn5 3.47425e-17
Cw74 t__label3xt0 vdd__label5xt4 3.47425e-17
Cw75 t__label3xt0 vss 1.37455e-16
Cw76 t__label3xt1 vdd__label5xt6 6.9485e-17
Cw77 t__label3xt1 vss 1.37455e-16
Cw78 vdd__label5xn5 vin__label0xn0 1.01505e-16
Cw79 vdd__label5xn5 vss 2.1722e-16
Cw80 vdd__label5xt4 vin__label0xn1 1.01505e-16
Cw81 vdd__label5xt4 vss 2.1722e-16
Cw82 vdd__label5xt6 vin__label0xt1 1.01505e-16
Cw83 vdd__label5xt6 vin__label0xt2 1.01505e-16
Cw84 vdd__label5xt6 vss 4.3444e-16
Cw85 vin__label0xn0 vss 1.416e-16
Cw86 vin__label0xn1 vss 1.416e-16
Cw87 vin__label0xt1 vss 1.416e-16
Cw88 vin__label0xt2 vss 1.416e-16
.ends tiq_slice1
