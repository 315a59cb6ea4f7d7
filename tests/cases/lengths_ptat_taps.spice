* res_ptat with taps 1 as signoff extract wrote it, wiring included
* res_ptat, extracted by Magic
.subckt res_ptat A1 A_1 A_2 A_3 A_4 A_5 A_6 A_7 A_8 A_9 A2 VSS
X0 A_5__label7xt0 A_6__label8xt1 VSS__label2xt4 sky130_fd_pr__res_xhigh_po_0p69 l=20.01
X1 A_7__label9xt0 A_6__label8xt0 VSS__label2xt3 sky130_fd_pr__res_xhigh_po_0p69 l=20.01
X2 A_9__label11xt1 A_8__label10xt0 VSS__label2xt13 sky130_fd_pr__res_xhigh_po_0p69 l=20.01
X3 A_9__label11xt0 A2__label1xt0 VSS__label2xt8 sky130_fd_pr__res_xhigh_po_0p69 l=20.01
X4 A_1__label3xt0 A1__label0xt0 VSS__label2xt9 sky130_fd_pr__res_xhigh_po_0p69 l=20.01
X5 A_1__label3xt1 A_2__label4xt1 VSS__label2xt14 sky130_fd_pr__res_xhigh_po_0p69 l=20.01
X6 A_7__label9xt1 A_8__label10xt1 VSS__label2xt15 sky130_fd_pr__res_xhigh_po_0p69 l=20.01
X7 VSS__label2xt11 VSS__label2xt12 VSS__label2xt10 sky130_fd_pr__res_xhigh_po_0p69 l=20.01
X8 A_3__label5xt0 A_2__label4xt0 VSS__label2xt6 sky130_fd_pr__res_xhigh_po_0p69 l=20.01
X9 A_3__label5xt1 A_4__label6xt1 VSS__label2xt7 sky130_fd_pr__res_xhigh_po_0p69 l=20.01
X10 A_5__label7xt1 A_4__label6xt0 VSS__label2xt5 sky130_fd_pr__res_xhigh_po_0p69 l=20.01
X11 VSS__label2xt1 VSS__label2xt2 VSS__label2xt0 sky130_fd_pr__res_xhigh_po_0p69 l=20.01
Rw0 A2 A2__label1xt0 22.3044
Rw1 A_9 A_9__label11xt0 26.6952
Rw2 A_9 A_9__label11xt1 26.6952
Rw3 A_8 A_8__label10xt0 26.7868
Rw4 A_8 A_8__label10xt1 26.7868
Rw5 A_7 A_7__label9xt1 26.6952
Rw6 A_7 A_7__label9xt0 26.6952
Rw7 A_6 A_6__label8xt0 26.7868
Rw8 A_6 A_6__label8xt1 26.7868
Rw9 A_5 A_5__label7xt0 26.6952
Rw10 A_5 A_5__label7xt1 26.6952
Rw11 A_4 A_4__label6xt0 26.7868
Rw12 A_4 A_4__label6xt1 26.7868
Rw13 A_3 A_3__label5xt1 26.6952
Rw14 A_3 A_3__label5xt0 26.6952
Rw15 A_2 A_2__label4xt0 26.7868
Rw16 A_2 A_2__label4xt1 26.7868
Rw17 A1 A1__label0xt0 22.3044
Rw18 A_1 A_1__label3xt1 26.6952
Rw19 A_1 A_1__label3xt0 26.6952
Rw20 VSS__label2xn59 VSS__label2xn761 4.82208
Rw21 VSS__label2xn59 VSS__label2xn756 319.249
Rw22 VSS__label2xn59 VSS__label2xn758 609.934
Rw23 VSS__label2xn59 VSS__label2xt6 861.326
Rw24 VSS__label2xn59 VSS__label2xt5 573.871
Rw25 VSS__label2xn59 VSS__label2xt7 8947.36
Rw26 VSS__label2xn59 VSS__label2xt4 414.221
Rw27 VSS__label2xn59 VSS__label2xt14 620.399
Rw28 VSS__label2xn59 VSS__label2xt9 811.359
Rw29 VSS__label2xn59 VSS__label2xt0 1332
Rw30 VSS__label2xn59 VSS__label2xt1 134.343
Rw31 VSS__label2xn59 VSS__label2xt2 95.9099
Rw32 VSS__label2xn59 VSS__label2xt3 408.884
Rw33 VSS__label2xn59 VSS__label2xt15 414.179
Rw34 VSS__label2xn59 VSS__label2xt13 419.661
Rw35 VSS__label2xn59 VSS__label2xt8 417.123
Rw36 VSS__label2xn59 VSS__label2xt11 46.7035
Rw37 VSS__label2xn59 VSS__label2xt12 33.3426
Rw38 VSS__label2xn59 VSS__label2xt10 248.322
Rw39 VSS VSS__label2xt0 212.51
Rw40 VSS VSS__label2xt1 44.5995
Rw41 VSS VSS__label2xt2 31.8405
Rw42 VSS VSS__label2xt9 557.878
Rw43 VSS VSS__label2xt14 951.925
Rw44 VSS VSS__label2xt6 2332.33
Rw45 VSS VSS__label2xn59 1.14315
Rw46 VSS VSS__label2xn761 181.116
Rw47 VSS VSS__label2xn758 6931.78
Rw48 VSS VSS__label2xt7 16912.3
Rw49 VSS VSS__label2xn288 7.24573
Rw50 VSS VSS__label2xn289 1799.03
Rw51 VSS VSS__label2xn1058 130123
Rw52 VSS VSS__label2xn1062 35304.4
Rw53 VSS VSS__label2xn756 5.11636e+06
Rw54 VSS__label2xn288 VSS__label2xn289 3.96541
Rw55 VSS__label2xn288 VSS__label2xn756 9885.59
Rw56 VSS__label2xn288 VSS__label2xt7 840.7
Rw57 VSS__label2xn288 VSS__label2xn758 6819.77
Rw58 VSS__label2xn288 VSS__label2xt4 427.688
Rw59 VSS__label2xn288 VSS__label2xt6 431.144
Rw60 VSS__label2xn288 VSS__label2xn761 908.105
Rw61 VSS__label2xn288 VSS__label2xn59 11.7665
Rw62 VSS__label2xn288 VSS__label2xt5 951.279
Rw63 VSS__label2xn288 VSS__label2xt14 409.479
Rw64 VSS__label2xn288 VSS__label2xt9 412.113
Rw65 VSS__label2xn288 VSS__label2xt0 255.364
Rw66 VSS__label2xn288 VSS__label2xt1 213634
Rw67 VSS__label2xn288 VSS__label2xt2 152517
Rw68 VSS__label2xn288 VSS__label2xt3 384.845
Rw69 VSS__label2xn288 VSS__label2xt15 380.905
Rw70 VSS__label2xn288 VSS__label2xt13 380.997
Rw71 VSS__label2xn288 VSS__label2xt8 374.398
Rw72 VSS__label2xn288 VSS__label2xt11 202.969
Rw73 VSS__label2xn288 VSS__label2xt12 144.903
Rw74 VSS__label2xn288 VSS__label2xt10 220.702
Rw75 VSS__label2xn289 VSS__label2xn756 170207
Rw76 VSS__label2xn289 VSS__label2xt7 5122.39
Rw77 VSS__label2xn289 VSS__label2xn758 80670.9
Rw78 VSS__label2xn289 VSS__label2xt4 6134.15
Rw79 VSS__label2xn289 VSS__label2xt6 9386.41
Rw80 VSS__label2xn289 VSS__label2xn761 36603.8
Rw81 VSS__label2xn289 VSS__label2xn59 496.137
Rw82 VSS__label2xn289 VSS__label2xt5 5083.18
Rw83 VSS__label2xn289 VSS__label2xt14 38017.7
Rw84 VSS__label2xn289 VSS__label2xt9 82605.4
Rw85 VSS__label2xn289 VSS__label2xt0 62168.4
Rw86 VSS__label2xn289 VSS__label2xt1 4.05715e+07
Rw87 VSS__label2xn289 VSS__label2xt2 2.89648e+07
Rw88 VSS__label2xn289 VSS__label2xt3 12248.5
Rw89 VSS__label2xn289 VSS__label2xt15 15369.9
Rw90 VSS__label2xn289 VSS__label2xt13 16001.9
Rw91 VSS__label2xn289 VSS__label2xt8 15816.2
Rw92 VSS__label2xn289 VSS__label2xt11 8573.07
Rw93 VSS__label2xn289 VSS__label2xt12 6120.49
Rw94 VSS__label2xn289 VSS__label2xt10 9330.94
Rw95 VSS__label2xn1058 VSS__label2xn756 642.768
Rw96 VSS__label2xn1058 VSS__label2xt7 64.0685
Rw97 VSS__label2xn1058 VSS__label2xn1062 498.912
Rw98 VSS__label2xn1058 VSS__label2xn289 6151.06
Rw99 VSS__label2xn1058 VSS__label2xn288 2455.48
Rw100 VSS__label2xn1058 VSS__label2xn59 1447.22
Rw101 VSS__label2xn1058 VSS__label2xn761 26187.8
Rw102 VSS__label2xn1058 VSS__label2xn758 107105
Rw103 VSS__label2xn1058 VSS__label2xt5 123.306
Rw104 VSS__label2xn1058 VSS__label2xt6 15530.6
Rw105 VSS__label2xn1058 VSS__label2xt4 13454.1
Rw106 VSS__label2xn1058 VSS__label2xt14 114237
Rw107 VSS__label2xn1058 VSS__label2xt9 791869
Rw108 VSS__label2xn1058 VSS__label2xt0 2.75311e+06
Rw109 VSS__label2xn1058 VSS__label2xt1 2.68007e+08
Rw110 VSS__label2xn1058 VSS__label2xt2 1.91335e+08
Rw111 VSS__label2xn1058 VSS__label2xt3 94500.1
Rw112 VSS__label2xn1058 VSS__label2xt15 500845
Rw113 VSS__label2xn1058 VSS__label2xt13 1.15886e+06
Rw114 VSS__label2xn1058 VSS__label2xt8 1.39744e+06
Rw115 VSS__label2xn1058 VSS__label2xt11 167639
Rw116 VSS__label2xn1058 VSS__label2xt12 119681
Rw117 VSS__label2xn1058 VSS__label2xt10 856863
Rw118 VSS__label2xn756 VSS__label2xn758 111.55
Rw119 VSS__label2xn756 VSS__label2xt7 753.474
Rw120 VSS__label2xn756 VSS__label2xn761 2243.56
Rw121 VSS__label2xn756 VSS__label2xt5 1676.8
Rw122 VSS__label2xn756 VSS__label2xt6 575296
Rw123 VSS__label2xn756 VSS__label2xt4 7558.25
Rw124 VSS__label2xn756 VSS__label2xt14 4.23633e+06
Rw125 VSS__label2xn756 VSS__label2xt9 2.95248e+07
Rw126 VSS__label2xn756 VSS__label2xt0 1.05673e+08
Rw127 VSS__label2xn756 VSS__label2xt1 9.96812e+09
Rw128 VSS__label2xn756 VSS__label2xt2 7.11645e+09
Rw129 VSS__label2xn756 VSS__label2xt3 50490.2
Rw130 VSS__label2xn756 VSS__label2xt15 216421
Rw131 VSS__label2xn756 VSS__label2xt13 384365
Rw132 VSS__label2xn756 VSS__label2xt8 426021
Rw133 VSS__label2xn756 VSS__label2xt11 48781
Rw134 VSS__label2xn756 VSS__label2xt12 34825.8
Rw135 VSS__label2xn756 VSS__label2xt10 257706
Rw136 VSS__label2xn758 VSS__label2xt7 598.843
Rw137 VSS__label2xn758 VSS__label2xn761 502.518
Rw138 VSS__label2xn758 VSS__label2xt6 708.005
Rw139 VSS__label2xn758 VSS__label2xt5 1.54256e+06
Rw140 VSS__label2xn758 VSS__label2xt4 2.08042e+06
Rw141 VSS__label2xn758 VSS__label2xt14 5293.58
Rw142 VSS__label2xn758 VSS__label2xt9 39921.2
Rw143 VSS__label2xn758 VSS__label2xt0 270488
Rw144 VSS__label2xn758 VSS__label2xt1 853429
Rw145 VSS__label2xn758 VSS__label2xt2 609280
Rw146 VSS__label2xn758 VSS__label2xt3 2.61705e+06
Rw147 VSS__label2xn758 VSS__label2xt15 2.77264e+06
Rw148 VSS__label2xn758 VSS__label2xt13 2.82783e+06
Rw149 VSS__label2xn758 VSS__label2xt8 2.81333e+06
Rw150 VSS__label2xn758 VSS__label2xt11 315051
Rw151 VSS__label2xn758 VSS__label2xt12 224921
Rw152 VSS__label2xn758 VSS__label2xt10 1.67505e+06
Rw153 VSS__label2xn761 VSS__label2xt6 1994.42
Rw154 VSS__label2xn761 VSS__label2xt5 20571.4
Rw155 VSS__label2xn761 VSS__label2xt7 7395.33
Rw156 VSS__label2xn761 VSS__label2xt4 25791.3
Rw157 VSS__label2xn761 VSS__label2xt14 6461.83
Rw158 VSS__label2xn761 VSS__label2xt9 32418.7
Rw159 VSS__label2xn761 VSS__label2xt0 122238
Rw160 VSS__label2xn761 VSS__label2xt1 21299.9
Rw161 VSS__label2xn761 VSS__label2xt2 15206.4
Rw162 VSS__label2xn761 VSS__label2xt3 31149.9
Rw163 VSS__label2xn761 VSS__label2xt15 32723.5
Rw164 VSS__label2xn761 VSS__label2xt13 33332.7
Rw165 VSS__label2xn761 VSS__label2xt8 33155.9
Rw166 VSS__label2xn761 VSS__label2xt11 3712.84
Rw167 VSS__label2xn761 VSS__label2xt12 2650.67
Rw168 VSS__label2xn761 VSS__label2xt10 19740.4
Rw169 VSS__label2xn1062 VSS__label2xn289 368.4
Rw170 VSS__label2xn1062 VSS__label2xn288 330.176
Rw171 VSS__label2xn1062 VSS__label2xn756 22860.5
Rw172 VSS__label2xn1062 VSS__label2xt7 1501.26
Rw173 VSS__label2xn1062 VSS__label2xn758 31539.2
Rw174 VSS__label2xn1062 VSS__label2xt4 2294.76
Rw175 VSS__label2xn1062 VSS__label2xn59 7649.95
Rw176 VSS__label2xn1062 VSS__label2xn761 133919
Rw177 VSS__label2xn1062 VSS__label2xt5 501.434
Rw178 VSS__label2xn1062 VSS__label2xt6 4325.85
Rw179 VSS__label2xn1062 VSS__label2xt14 31803
Rw180 VSS__label2xn1062 VSS__label2xt9 219907
Rw181 VSS__label2xn1062 VSS__label2xt0 754725
Rw182 VSS__label2xn1062 VSS__label2xt1 7.45107e+07
Rw183 VSS__label2xn1062 VSS__label2xt2 5.31947e+07
Rw184 VSS__label2xn1062 VSS__label2xt3 16756.3
Rw185 VSS__label2xn1062 VSS__label2xt15 109627
Rw186 VSS__label2xn1062 VSS__label2xt13 401679
Rw187 VSS__label2xn1062 VSS__label2xt8 617619
Rw188 VSS__label2xn1062 VSS__label2xt11 285901
Rw189 VSS__label2xn1062 VSS__label2xt12 204110
Rw190 VSS__label2xn1062 VSS__label2xt10 394721
Rw191 VSS__label2xt0 VSS__label2xt1 84345.4
Rw192 VSS__label2xt0 VSS__label2xt2 60215.9
Rw193 VSS__label2xt0 VSS__label2xt9 194.672
Rw194 VSS__label2xt0 VSS__label2xt14 6304.35
Rw195 VSS__label2xt0 VSS__label2xt6 42232.9
Rw196 VSS__label2xt0 VSS__label2xt7 373601
Rw197 VSS__label2xt14 VSS__label2xt9 195.689
Rw198 VSS__label2xt14 VSS__label2xt2 103917
Rw199 VSS__label2xt14 VSS__label2xt6 197.131
Rw200 VSS__label2xt14 VSS__label2xt7 11124.7
Rw201 VSS__label2xt6 VSS__label2xt7 214.131
Rw202 VSS__label2xt6 VSS__label2xt9 6799.9
Rw203 VSS__label2xt7 VSS__label2xt9 80670.5
Rw204 VSS__label2xt5 VSS__label2xt8 290016
Rw205 VSS__label2xt4 VSS__label2xt5 201.053
Rw206 VSS__label2xt4 VSS__label2xt8 101165
Rw207 VSS__label2xt3 VSS__label2xt4 196.114
Rw208 VSS__label2xt3 VSS__label2xt8 33045.6
Rw209 VSS__label2xt3 VSS__label2xt5 7534.96
Rw210 VSS__label2xt15 VSS__label2xt8 6169.2
Rw211 VSS__label2xt15 VSS__label2xt3 195.438
Rw212 VSS__label2xt15 VSS__label2xt4 6466.3
Rw213 VSS__label2xt15 VSS__label2xt5 49556
Rw214 VSS__label2xt13 VSS__label2xt8 195.179
Rw215 VSS__label2xt13 VSS__label2xt15 195.73
Rw216 VSS__label2xt13 VSS__label2xt3 6308.4
Rw217 VSS__label2xt13 VSS__label2xt4 37032.7
Rw218 VSS__label2xt13 VSS__label2xt5 184930
Rw219 VSS__label2xt10 VSS__label2xt11 4394.66
Rw220 VSS__label2xt10 VSS__label2xt12 3137.44
Rw221 VSS__label2xt10 VSS__label2xt8 193.658
Rw222 VSS__label2xt10 VSS__label2xt13 5492.2
Rw223 VSS__label2xt10 VSS__label2xt15 22421.5
Rw224 VSS__label2xt10 VSS__label2xt3 47718.1
Rw225 VSS__label2xt10 VSS__label2xt4 79131.4
Rw226 VSS__label2xt10 VSS__label2xt5 187157
Rw227 VSS__label2xt1 VSS__label2xt2 545.538
Rw228 VSS__label2xt1 VSS__label2xt9 92464.2
Rw229 VSS__label2xt1 VSS__label2xt14 145559
Rw230 VSS__label2xt1 VSS__label2xt6 387665
Rw231 VSS__label2xt1 VSS__label2xt7 5.23306e+06
Rw232 VSS__label2xt2 VSS__label2xt9 66012.1
Rw233 VSS__label2xt2 VSS__label2xt6 276762
Rw234 VSS__label2xt2 VSS__label2xt7 3.73598e+06
Rw235 VSS__label2xt11 VSS__label2xt12 301.495
Rw236 VSS__label2xt11 VSS__label2xt8 8460.29
Rw237 VSS__label2xt11 VSS__label2xt13 10196.7
Rw238 VSS__label2xt11 VSS__label2xt15 12527.9
Rw239 VSS__label2xt11 VSS__label2xt3 16214.1
Rw240 VSS__label2xt11 VSS__label2xt4 23053.3
Rw241 VSS__label2xt11 VSS__label2xt5 47089.7
Rw242 VSS__label2xt12 VSS__label2xt8 6039.97
Rw243 VSS__label2xt12 VSS__label2xt13 7279.61
Rw244 VSS__label2xt12 VSS__label2xt15 8943.89
Rw245 VSS__label2xt12 VSS__label2xt3 11575.6
Rw246 VSS__label2xt12 VSS__label2xt4 16458.2
Rw247 VSS__label2xt12 VSS__label2xt5 33618.3
Cw0 A1__label0xt0 A_2__label4xt0 1.59955e-16
Cw1 A1__label0xt0 A_2__label4xt1 1.59955e-16
Cw2 A1__label0xt0 VSS 6.5965e-16
Cw3 A2__label1xt0 A_8__label10xt0 1.59955e-16
Cw4 A2__label1xt0 A_8__label10xt1 1.59955e-16
Cw5 A2__label1xt0 VSS 6.5965e-16
Cw6 A_1__label3xt0 A_3__label5xt0 1.662e-16
Cw7 A_1__label3xt0 VSS 4.7657e-16
Cw8 A_1__label3xt1 A_3__label5xt1 1.662e-16
Cw9 A_1__label3xt1 VSS 4.7657e-16
Cw10 A_2__label4xt0 A_4__label6xt0 1.662e-16
Cw11 A_2__label4xt0 VSS 3.2056e-16
Cw12 A_2__label4xt1 A_4__label6xt1 1.662e-16
Cw13 A_2__label4xt1 VSS 3.2056e-16
Cw14 A_3__label5xt0 A_5__label7xt0 1.662e-16
Cw15 A_3__label5xt0 VSS 3.1616e-16
Cw16 A_3__label5xt1 A_5__label7xt1 1.662e-16
Cw17 A_3__label5xt1 VSS 3.1616e-16
Cw18 A_4__label6xt0 A_6__label8xt0 1.662e-16
Cw19 A_4__label6xt0 VSS 3.16105e-16
Cw20 A_4__label6xt1 A_6__label8xt1 1.662e-16
Cw21 A_4__label6xt1 VSS 3.16105e-16
Cw22 A_5__label7xt0 A_7__label9xt0 1.662e-16
Cw23 A_5__label7xt0 VSS 3.1609e-16
Cw24 A_5__label7xt1 A_7__label9xt1 1.662e-16
Cw25 A_5__label7xt1 VSS 3.1609e-16
Cw26 A_6__label8xt0 A_8__label10xt0 1.662e-16
Cw27 A_6__label8xt0 VSS 3.16105e-16
Cw28 A_6__label8xt1 A_8__label10xt1 1.662e-16
Cw29 A_6__label8xt1 VSS 3.16105e-16
Cw30 A_7__label9xt0 A_9__label11xt0 1.662e-16
Cw31 A_7__label9xt0 VSS 3.1616e-16
Cw32 A_7__label9xt1 A_9__label11xt1 1.662e-16
Cw33 A_7__label9xt1 VSS 3.1616e-16
Cw34 A_8__label10xt0 VSS 3.2056e-16
Cw35 A_8__label10xt1 VSS 3.2056e-16
Cw36 A_9__label11xt0 VSS 4.7657e-16
Cw37 A_9__label11xt1 VSS 4.7657e-16
.ends res_ptat
