* sampler, extracted by Magic
.subckt sampler inp inn vrefp vrefn vcms sump sumn p1 p1e p2e p2dp p2dn vdd vss
X0 xin_bottom s1 xin_pgate vss sky130_fd_pr__nfet_01v8 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 w=1.05 l=0.15
X1 xin_top xin_pgate xin_gate xin_top sky130_fd_pr__pfet_01v8 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 w=1.05 l=0.15
X2 xin_gate vdd xin_guard vss sky130_fd_pr__nfet_01v8_lvt ad=1.218 pd=8.98 as=1.218 ps=8.98 w=4.2 l=0.15
X3 vrefn s2n platep vss sky130_fd_pr__nfet_01v8 ad=1.1049 pd=8.2 as=1.1049 ps=8.2 w=3.81 l=0.15
X4 xip_top xip_gate xip_pgate xip_top sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X5 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.53 w=15.53
X6 xin_pgate xin_gate xin_top xin_top sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X7 xip_bottom s1b vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X8 s2n s2nb vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X9 xin_top xin_bottom sky130_fd_pr__cap_mim_m3_1 l=15.91 w=15.91
X10 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.53 w=15.53
X11 platen s2pb vrefn vdd sky130_fd_pr__pfet_01v8 ad=4.3326 pd=30.46 as=4.3326 ps=30.46 w=14.94 l=0.15
X12 islandp s1e vcms vss sky130_fd_pr__nfet_01v8 ad=1.2905 pd=9.48 as=1.2905 ps=9.48 w=4.45 l=0.15
X13 s1e s1eb vdd vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X14 xip_top xip_bottom sky130_fd_pr__cap_mim_m3_1 l=15.91 w=15.91
X15 vcms s1e islandn vss sky130_fd_pr__nfet_01v8 ad=1.2905 pd=9.48 as=1.2905 ps=9.48 w=4.45 l=0.15
X16 xin_guard s1b vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X17 islandn s2e sumn vss sky130_fd_pr__nfet_01v8 ad=1.2905 pd=9.48 as=1.2905 ps=9.48 w=4.45 l=0.15
X18 vss s1b xin_bottom vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X19 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.53 w=15.53
X20 vrefp s2pb platep vdd sky130_fd_pr__pfet_01v8 ad=4.3326 pd=30.46 as=4.3326 ps=30.46 w=14.94 l=0.15
X21 xip_bottom xip_gate xip_pgate vss sky130_fd_pr__nfet_01v8 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 w=1.05 l=0.15
X22 vdd xip_gate xip_top xip_top sky130_fd_pr__pfet_01v8 ad=2.436 pd=17.38 as=2.436 ps=17.38 w=8.4 l=0.15
X23 s2nb p2dn vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X24 vrefn s2nb platep vdd sky130_fd_pr__pfet_01v8 ad=4.3326 pd=30.46 as=4.3326 ps=30.46 w=14.94 l=0.15
X25 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.53 w=15.53
X26 platen s2n vrefp vss sky130_fd_pr__nfet_01v8 ad=1.1049 pd=8.2 as=1.1049 ps=8.2 w=3.81 l=0.15
X27 s1 s1b vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X28 xip_bottom xip_gate inp vss sky130_fd_pr__nfet_01v8 ad=0.609 pd=4.78 as=0.609 ps=4.78 w=2.1 l=0.15
X29 s1b p1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X30 s2n s2nb vdd vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X31 xip_pgate s1 xip_bottom vss sky130_fd_pr__nfet_01v8 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 w=1.05 l=0.15
X32 s2pb p2dp vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X33 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.53 w=15.53
X34 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.53 w=15.53
X35 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.53 w=15.53
X36 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.53 w=15.53
X37 platen s2p vrefn vss sky130_fd_pr__nfet_01v8 ad=1.1049 pd=8.2 as=1.1049 ps=8.2 w=3.81 l=0.15
X38 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.53 w=15.53
X39 s2p s2pb vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X40 islandn platen sky130_fd_pr__cap_mim_m3_1 l=15.53 w=15.53
X41 xin_pgate xin_gate xin_bottom vss sky130_fd_pr__nfet_01v8 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 w=1.05 l=0.15
X42 s1 s1b vdd vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X43 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.53 w=15.53
X44 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.53 w=15.53
X45 s2eb p2e vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X46 s2pb p2dp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X47 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.53 w=15.53
X48 xin_top xin_gate vdd xin_top sky130_fd_pr__pfet_01v8 ad=2.436 pd=17.38 as=2.436 ps=17.38 w=8.4 l=0.15
X49 xip_pgate s1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 w=1.05 l=0.15
X50 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.53 w=15.53
X51 islandn platen sky130_fd_pr__cap_mim_m3_1 l=15.53 w=15.53
X52 islandp platep sky130_fd_pr__cap_mim_m3_1 l=15.53 w=15.53
X53 islandp platep sky130_fd_pr__cap_mim_m3_1 l=15.53 w=15.53
X54 vss s1b xip_guard vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X55 s1eb p1e vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X56 islandp platep sky130_fd_pr__cap_mim_m3_1 l=15.53 w=15.53
X57 sump s2e islandp vss sky130_fd_pr__nfet_01v8 ad=1.2905 pd=9.48 as=1.2905 ps=9.48 w=4.45 l=0.15
X58 xip_gate xip_pgate xip_top xip_top sky130_fd_pr__pfet_01v8 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 w=1.05 l=0.15
X59 s2p s2pb vdd vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X60 s2e s2eb vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X61 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.53 w=15.53
X62 islandp platep sky130_fd_pr__cap_mim_m3_1 l=15.53 w=15.53
X63 islandn platen sky130_fd_pr__cap_mim_m3_1 l=15.53 w=15.53
X64 s1e s1eb vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X65 islandn platen sky130_fd_pr__cap_mim_m3_1 l=15.53 w=15.53
X66 s2eb p2e vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X67 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.53 w=15.53
X68 inn xin_gate xin_bottom vss sky130_fd_pr__nfet_01v8 ad=0.609 pd=4.78 as=0.609 ps=4.78 w=2.1 l=0.15
X69 platen s2nb vrefp vdd sky130_fd_pr__pfet_01v8 ad=4.3326 pd=30.46 as=4.3326 ps=30.46 w=14.94 l=0.15
X70 s2nb p2dn vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X71 vdd s1 xin_pgate vdd sky130_fd_pr__pfet_01v8 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 w=1.05 l=0.15
X72 inp xip_gate platep vss sky130_fd_pr__nfet_01v8 ad=1.218 pd=8.98 as=1.218 ps=8.98 w=4.2 l=0.15
X73 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.53 w=15.53
X74 xip_guard vdd xip_gate vss sky130_fd_pr__nfet_01v8_lvt ad=1.218 pd=8.98 as=1.218 ps=8.98 w=4.2 l=0.15
X75 s1eb p1e vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X76 platen xin_gate inn vss sky130_fd_pr__nfet_01v8 ad=1.218 pd=8.98 as=1.218 ps=8.98 w=4.2 l=0.15
X77 vrefp s2p platep vss sky130_fd_pr__nfet_01v8 ad=1.1049 pd=8.2 as=1.1049 ps=8.2 w=3.81 l=0.15
X78 s2e s2eb vdd vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X79 s1b p1 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
Cw0 inn platen 7.2329e-16
Cw1 inn s1 2.3201e-16
Cw2 inn s1b 3.2013e-16
Cw3 inn s1e 7.492e-17
Cw4 inn s2e 8.152e-17
Cw5 inn s2n 3.1716e-16
Cw6 inn s2p 9.869e-17
Cw7 inn sumn 1.276e-17
Cw8 inn vdd 1.9594e-16
Cw9 inn vrefn 8.471e-17
Cw10 inn vrefp 9.758e-17
Cw11 inn vss 5.39127e-15
Cw12 inn xin_bottom 1.58257e-15
Cw13 inn xin_gate 3.6501e-16
Cw14 inn xin_guard 5.974e-17
Cw15 inn xin_pgate 5.746e-17
Cw16 inn xin_top 7.816e-17
Cw17 inp platep 7.2329e-16
Cw18 inp s1 3.1051e-16
Cw19 inp s1b 4.4765e-16
Cw20 inp s2n 2.4012e-16
Cw21 inp s2nb 7.505e-17
Cw22 inp s2p 7.2e-18
Cw23 inp s2pb 7.977e-17
Cw24 inp sump 1.276e-17
Cw25 inp vcms 9.731e-17
Cw26 inp vdd 1.9626e-16
Cw27 inp vrefn 5.88e-18
Cw28 inp vss 5.39519e-15
Cw29 inp xip_bottom 1.58257e-15
Cw30 inp xip_gate 3.6501e-16
Cw31 inp xip_guard 5.974e-17
Cw32 inp xip_pgate 5.746e-17
Cw33 inp xip_top 7.812e-17
Cw34 islandn islandp 3.48441e-15
Cw35 islandn platen 9.06385e-14
Cw36 islandn platep 1.62139e-15
Cw37 islandn s1e 9.078e-17
Cw38 islandn s2e 7.41e-17
Cw39 islandn s2p 2.153e-17
Cw40 islandn sumn 7.7254e-16
Cw41 islandn vcms 8.0263e-16
Cw42 islandn vss 1.09006e-14
Cw43 islandp platen 1.62139e-15
Cw44 islandp platep 9.06385e-14
Cw45 islandp s1e 9.078e-17
Cw46 islandp s2e 7.41e-17
Cw47 islandp s2p 2.153e-17
Cw48 islandp sump 7.7254e-16
Cw49 islandp vcms 8.0263e-16
Cw50 islandp vss 1.09006e-14
Cw51 p1 s1 3.148e-17
Cw52 p1 s1b 4.9244e-16
Cw53 p1 s1e 6.43e-18
Cw54 p1 s2e 2.925e-17
Cw55 p1 s2n 9.59e-18
Cw56 p1 s2nb 5.307e-17
Cw57 p1 s2p 6.22e-18
Cw58 p1 s2pb 2.835e-17
Cw59 p1 vdd 2.9456e-16
Cw60 p1 vss 2.21272e-15
Cw61 p1e s1 1.7029e-16
Cw62 p1e s1b 9.29e-18
Cw63 p1e s1e 1.276e-17
Cw64 p1e s1eb 4.63e-16
Cw65 p1e s2e 2.834e-17
Cw66 p1e s2n 9.59e-18
Cw67 p1e s2nb 5.217e-17
Cw68 p1e s2p 6.22e-18
Cw69 p1e s2pb 2.745e-17
Cw70 p1e vdd 2.9595e-16
Cw71 p1e vss 2.04799e-15
Cw72 p2dn s1 2.597e-17
Cw73 p2dn s1b 3.83e-18
Cw74 p2dn s1e 6.43e-18
Cw75 p2dn s2e 2.834e-17
Cw76 p2dn s2n 1.533e-17
Cw77 p2dn s2nb 5.1986e-16
Cw78 p2dn s2p 1.5233e-16
Cw79 p2dn s2pb 3.249e-17
Cw80 p2dn vdd 2.9595e-16
Cw81 p2dn vss 2.04676e-15
Cw82 p2dp s1 2.598e-17
Cw83 p2dp s1b 3.83e-18
Cw84 p2dp s1e 6.43e-18
Cw85 p2dp s2e 1.7175e-16
Cw86 p2dp s2eb 5e-18
Cw87 p2dp s2n 9.59e-18
Cw88 p2dp s2nb 5.215e-17
Cw89 p2dp s2p 1.221e-17
Cw90 p2dp s2pb 5.0316e-16
Cw91 p2dp vdd 2.9595e-16
Cw92 p2dp vss 2.04796e-15
Cw93 p2e s1 2.597e-17
Cw94 p2e s1b 3.83e-18
Cw95 p2e s1e 1.5194e-16
Cw96 p2e s1eb 5e-18
Cw97 p2e s2e 3.342e-17
Cw98 p2e s2eb 4.63e-16
Cw99 p2e s2n 9.59e-18
Cw100 p2e s2nb 5.217e-17
Cw101 p2e s2p 6.22e-18
Cw102 p2e s2pb 2.745e-17
Cw103 p2e vdd 2.9595e-16
Cw104 p2e vss 2.04799e-15
Cw105 platen platep 8.29987e-15
Cw106 platen s1e 2.74e-18
Cw107 platen s2n 1.7688e-16
Cw108 platen s2nb 2.1535e-16
Cw109 platen s2p 1.8267e-16
Cw110 platen s2pb 2.1551e-16
Cw111 platen vcms 1.756e-17
Cw112 platen vdd 2.99364e-15
Cw113 platen vrefn 4.1056e-15
Cw114 platen vrefp 3.51589e-15
Cw115 platen vss 3.27673e-14
Cw116 platen xin_bottom 1.0364e-16
Cw117 platen xin_gate 6.961e-17
Cw118 platen xin_top 2.77e-18
Cw119 platep s1e 2.74e-18
Cw120 platep s2n 1.7688e-16
Cw121 platep s2nb 2.1535e-16
Cw122 platep s2p 1.8267e-16
Cw123 platep s2pb 2.1551e-16
Cw124 platep vcms 1.756e-17
Cw125 platep vdd 2.99364e-15
Cw126 platep vrefn 3.51589e-15
Cw127 platep vrefp 4.1056e-15
Cw128 platep vss 3.27673e-14
Cw129 platep xip_bottom 1.0364e-16
Cw130 platep xip_gate 6.961e-17
Cw131 platep xip_top 2.77e-18
Cw132 s1 s1b 2.27148e-15
Cw133 s1 s1e 1.9219e-16
Cw134 s1 s1eb 3.88e-17
Cw135 s1 s2e 5.0801e-16
Cw136 s1 s2eb 3.436e-17
Cw137 s1 s2n 1.13782e-14
Cw138 s1 s2nb 1.7756e-16
Cw139 s1 s2p 1.9059e-16
Cw140 s1 s2pb 1.11766e-14
Cw141 s1 sump 7.172e-17
Cw142 s1 vcms 7.508e-17
Cw143 s1 vdd 4.61147e-15
Cw144 s1 vrefn 5.4e-17
Cw145 s1 vrefp 6.223e-17
Cw146 s1 vss 1.13077e-14
Cw147 s1 xin_bottom 1.8676e-16
Cw148 s1 xin_gate 7.7775e-16
Cw149 s1 xin_guard 2.23e-17
Cw150 s1 xin_pgate 1.7524e-16
Cw151 s1 xin_top 1.7396e-16
Cw152 s1 xip_bottom 1.8676e-16
Cw153 s1 xip_gate 7.7775e-16
Cw154 s1 xip_guard 2.23e-17
Cw155 s1 xip_pgate 1.7524e-16
Cw156 s1 xip_top 1.7412e-16
Cw157 s1b s1e 1.8651e-16
Cw158 s1b s1eb 2.061e-17
Cw159 s1b s2e 1.5734e-16
Cw160 s1b s2eb 2.054e-17
Cw161 s1b s2n 1.8324e-16
Cw162 s1b s2nb 2.0093e-16
Cw163 s1b s2p 1.05483e-14
Cw164 s1b s2pb 1.6412e-16
Cw165 s1b sump 7.443e-17
Cw166 s1b vcms 7.711e-17
Cw167 s1b vdd 5.11342e-15
Cw168 s1b vrefn 5.46e-17
Cw169 s1b vrefp 6.287e-17
Cw170 s1b vss 1.84954e-14
Cw171 s1b xin_bottom 9.2593e-16
Cw172 s1b xin_gate 1.2378e-16
Cw173 s1b xin_guard 2.295e-17
Cw174 s1b xin_pgate 1.5593e-16
Cw175 s1b xin_top 2.1407e-16
Cw176 s1b xip_bottom 8.9542e-16
Cw177 s1b xip_gate 1.1545e-16
Cw178 s1b xip_guard 2.295e-17
Cw179 s1b xip_pgate 1.4773e-16
Cw180 s1b xip_top 1.082e-16
Cw181 s1e s1eb 4.0801e-16
Cw182 s1e s2e 5.82813e-15
Cw183 s1e s2eb 6.318e-17
Cw184 s1e s2n 1.09861e-14
Cw185 s1e s2nb 1.9911e-16
Cw186 s1e s2p 1.07226e-14
Cw187 s1e s2pb 2.135e-16
Cw188 s1e sumn 7.769e-17
Cw189 s1e vcms 3.0368e-16
Cw190 s1e vdd 3.75763e-15
Cw191 s1e vrefn 5.257e-17
Cw192 s1e vrefp 6.083e-17
Cw193 s1e vss 1.43228e-14
Cw194 s1e xin_bottom 1.41e-18
Cw195 s1e xin_top 2.35e-18
Cw196 s1eb s2e 3.51e-17
Cw197 s1eb s2n 4.767e-17
Cw198 s1eb s2nb 7.799e-17
Cw199 s1eb s2p 4.06e-17
Cw200 s1eb s2pb 3.34e-17
Cw201 s1eb vdd 1.99773e-15
Cw202 s1eb vss 1.98147e-15
Cw203 s2e s2eb 3.7511e-16
Cw204 s2e s2n 2.5035e-16
Cw205 s2e s2nb 1.13584e-14
Cw206 s2e s2p 1.8514e-16
Cw207 s2e s2pb 1.11078e-14
Cw208 s2e sumn 1.6265e-16
Cw209 s2e sump 8.714e-17
Cw210 s2e vcms 9.598e-17
Cw211 s2e vdd 3.92977e-15
Cw212 s2e vrefn 5.529e-17
Cw213 s2e vrefp 6.339e-17
Cw214 s2e vss 1.58378e-14
Cw215 s2eb s2n 4.767e-17
Cw216 s2eb s2nb 7.799e-17
Cw217 s2eb s2p 4.06e-17
Cw218 s2eb s2pb 3.38e-17
Cw219 s2eb vdd 1.99773e-15
Cw220 s2eb vss 1.97924e-15
Cw221 s2n s2nb 5.5661e-16
Cw222 s2n s2p 5.0547e-15
Cw223 s2n s2pb 2.058e-16
Cw224 s2n sump 7.375e-17
Cw225 s2n vcms 7.508e-17
Cw226 s2n vdd 3.62125e-15
Cw227 s2n vrefn 1.2203e-16
Cw228 s2n vrefp 1.303e-16
Cw229 s2n vss 1.28399e-14
Cw230 s2n xin_bottom 2.4364e-16
Cw231 s2n xin_gate 7.4e-18
Cw232 s2n xin_top 8.04e-18
Cw233 s2n xip_bottom 2.4364e-16
Cw234 s2n xip_gate 7.4e-18
Cw235 s2n xip_top 7.57e-18
Cw236 s2nb s2p 2.0003e-16
Cw237 s2nb s2pb 5.78512e-15
Cw238 s2nb sump 6.886e-17
Cw239 s2nb vcms 7.139e-17
Cw240 s2nb vdd 1.09794e-14
Cw241 s2nb vrefn 4.7225e-16
Cw242 s2nb vrefp 4.6489e-16
Cw243 s2nb vss 2.05205e-14
Cw244 s2nb xin_bottom 2.745e-17
Cw245 s2nb xin_top 5.33e-18
Cw246 s2nb xip_bottom 2.745e-17
Cw247 s2nb xip_top 5.33e-18
Cw248 s2p s2pb 6.0724e-16
Cw249 s2p sumn 1.919e-17
Cw250 s2p sump 9.263e-17
Cw251 s2p vcms 7.508e-17
Cw252 s2p vdd 3.89129e-15
Cw253 s2p vrefn 1.2096e-16
Cw254 s2p vrefp 1.2923e-16
Cw255 s2p vss 1.4754e-14
Cw256 s2p xin_bottom 1.292e-17
Cw257 s2p xin_top 1.664e-17
Cw258 s2pb sump 7.358e-17
Cw259 s2pb vcms 7.513e-17
Cw260 s2pb vdd 3.06644e-15
Cw261 s2pb vrefn 3.9878e-16
Cw262 s2pb vrefp 3.9049e-16
Cw263 s2pb vss 1.6318e-14
Cw264 s2pb xin_top 3.67e-18
Cw265 s2pb xip_top 3.67e-18
Cw266 sumn vdd 8.214e-17
Cw267 sumn vrefn 7.579e-17
Cw268 sumn vrefp 8.278e-17
Cw269 sumn vss 5.51282e-15
Cw270 sump vcms 8.916e-17
Cw271 sump vdd 8.246e-17
Cw272 sump vss 5.49153e-15
Cw273 vcms vdd 1.40986e-15
Cw274 vcms vrefn 1.70632e-14
Cw275 vcms vrefp 7.4337e-16
Cw276 vcms vss 3.23466e-14
Cw277 vdd vrefn 1.00098e-14
Cw278 vdd vrefp 2.36606e-14
Cw279 vdd vss 9.45149e-14
Cw280 vdd xin_bottom 1.32367e-15
Cw281 vdd xin_gate 4.0232e-16
Cw282 vdd xin_guard 1.255e-16
Cw283 vdd xin_pgate 4.9552e-16
Cw284 vdd xin_top 2.64965e-15
Cw285 vdd xip_bottom 1.32367e-15
Cw286 vdd xip_gate 4.0232e-16
Cw287 vdd xip_guard 1.255e-16
Cw288 vdd xip_pgate 4.9552e-16
Cw289 vdd xip_top 2.64985e-15
Cw290 vrefn vrefp 2.57754e-14
Cw291 vrefn vss 1.19694e-14
Cw292 vrefn xin_bottom 1.312e-17
Cw293 vrefn xin_top 1.527e-17
Cw294 vrefn xip_bottom 9.3428e-16
Cw295 vrefn xip_gate 3.84e-18
Cw296 vrefn xip_top 3.497e-17
Cw297 vrefp vss 1.30645e-14
Cw298 vrefp xin_bottom 9.3428e-16
Cw299 vrefp xin_gate 3.84e-18
Cw300 vrefp xin_top 3.497e-17
Cw301 vrefp xip_bottom 1.312e-17
Cw302 vrefp xip_top 1.527e-17
Cw303 vss xin_bottom 7.35745e-15
Cw304 vss xin_gate 2.07074e-15
Cw305 vss xin_guard 7.3635e-16
Cw306 vss xin_pgate 6.5156e-16
Cw307 vss xin_top 7.12242e-15
Cw308 vss xip_bottom 7.38257e-15
Cw309 vss xip_gate 2.07595e-15
Cw310 vss xip_guard 7.3635e-16
Cw311 vss xip_pgate 6.6184e-16
Cw312 vss xip_top 7.17311e-15
Cw313 xin_bottom xin_gate 9.1327e-16
Cw314 xin_bottom xin_guard 9.522e-17
Cw315 xin_bottom xin_pgate 6.1524e-16
Cw316 xin_bottom xin_top 2.38728e-14
Cw317 xin_gate xin_guard 7.5611e-16
Cw318 xin_gate xin_pgate 4.7428e-16
Cw319 xin_gate xin_top 1.53819e-15
Cw320 xin_guard xin_top 4.15e-18
Cw321 xin_pgate xin_top 7.8302e-16
Cw322 xip_bottom xip_gate 9.1327e-16
Cw323 xip_bottom xip_guard 9.522e-17
Cw324 xip_bottom xip_pgate 6.1524e-16
Cw325 xip_bottom xip_top 2.38728e-14
Cw326 xip_gate xip_guard 7.5611e-16
Cw327 xip_gate xip_pgate 4.7428e-16
Cw328 xip_gate xip_top 1.53819e-15
Cw329 xip_guard xip_top 4.15e-18
Cw330 xip_pgate xip_top 7.8302e-16
.ends sampler
