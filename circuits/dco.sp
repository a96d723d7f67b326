* fine bank row, sixteen pmos varactor units on one ring node
* each unit has its gate on the ring node and its source and drain on the fine bit. with the bit high its
* channel inverts over the low half of the swing, with the bit low it stays off. seven fins give 0.062% a
* unit at ss near 6 GHz (dco bench, beda599), half the step of a switched 0.25 fF unit, whose own node and
* wire (0.4 fF) set a floor on its size. no node hangs off the ring behind a switch
.subckt dco_fine_row node f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 vdd vss
Nv0 f0 node f0 vdd pmos_lvt l=20n nfin=7 asej={7*2.2e-16} adej={7*2.2e-16} psej={7*8.1e-8} pdej={7*8.1e-8}
Nv1 f1 node f1 vdd pmos_lvt l=20n nfin=7 asej={7*2.2e-16} adej={7*2.2e-16} psej={7*8.1e-8} pdej={7*8.1e-8}
Nv2 f2 node f2 vdd pmos_lvt l=20n nfin=7 asej={7*2.2e-16} adej={7*2.2e-16} psej={7*8.1e-8} pdej={7*8.1e-8}
Nv3 f3 node f3 vdd pmos_lvt l=20n nfin=7 asej={7*2.2e-16} adej={7*2.2e-16} psej={7*8.1e-8} pdej={7*8.1e-8}
Nv4 f4 node f4 vdd pmos_lvt l=20n nfin=7 asej={7*2.2e-16} adej={7*2.2e-16} psej={7*8.1e-8} pdej={7*8.1e-8}
Nv5 f5 node f5 vdd pmos_lvt l=20n nfin=7 asej={7*2.2e-16} adej={7*2.2e-16} psej={7*8.1e-8} pdej={7*8.1e-8}
Nv6 f6 node f6 vdd pmos_lvt l=20n nfin=7 asej={7*2.2e-16} adej={7*2.2e-16} psej={7*8.1e-8} pdej={7*8.1e-8}
Nv7 f7 node f7 vdd pmos_lvt l=20n nfin=7 asej={7*2.2e-16} adej={7*2.2e-16} psej={7*8.1e-8} pdej={7*8.1e-8}
Nv8 f8 node f8 vdd pmos_lvt l=20n nfin=7 asej={7*2.2e-16} adej={7*2.2e-16} psej={7*8.1e-8} pdej={7*8.1e-8}
Nv9 f9 node f9 vdd pmos_lvt l=20n nfin=7 asej={7*2.2e-16} adej={7*2.2e-16} psej={7*8.1e-8} pdej={7*8.1e-8}
Nv10 f10 node f10 vdd pmos_lvt l=20n nfin=7 asej={7*2.2e-16} adej={7*2.2e-16} psej={7*8.1e-8} pdej={7*8.1e-8}
Nv11 f11 node f11 vdd pmos_lvt l=20n nfin=7 asej={7*2.2e-16} adej={7*2.2e-16} psej={7*8.1e-8} pdej={7*8.1e-8}
Nv12 f12 node f12 vdd pmos_lvt l=20n nfin=7 asej={7*2.2e-16} adej={7*2.2e-16} psej={7*8.1e-8} pdej={7*8.1e-8}
Nv13 f13 node f13 vdd pmos_lvt l=20n nfin=7 asej={7*2.2e-16} adej={7*2.2e-16} psej={7*8.1e-8} pdej={7*8.1e-8}
Nv14 f14 node f14 vdd pmos_lvt l=20n nfin=7 asej={7*2.2e-16} adej={7*2.2e-16} psej={7*8.1e-8} pdej={7*8.1e-8}
Nv15 f15 node f15 vdd pmos_lvt l=20n nfin=7 asej={7*2.2e-16} adej={7*2.2e-16} psej={7*8.1e-8} pdej={7*8.1e-8}
.ends

* band bank of one ring node, eight fins a unit for a switch time constant far below a stage delay
.subckt dco_band node b0 b1 b2 b3 b4 vdd vss
Ns0 node b0 x0 vss nmos_lvt l=20n nfin=8 asej={8*2.2e-16} adej={8*2.2e-16} psej={8*8.1e-8} pdej={8*8.1e-8}
Cu0 x0 vss {11.5f*cscale}
Cw_x0 x0 vss {cwire*cscale}
Ns1 node b1 x1 vss nmos_lvt l=20n nfin=16 asej={16*2.2e-16} adej={16*2.2e-16} psej={16*8.1e-8} pdej={16*8.1e-8}
Cu1 x1 vss {23f*cscale}
Cw_x1 x1 vss {cwire*cscale}
Ns2 node b2 x2 vss nmos_lvt l=20n nfin=32 asej={32*2.2e-16} adej={32*2.2e-16} psej={32*8.1e-8} pdej={32*8.1e-8}
Cu2 x2 vss {46f*cscale}
Cw_x2 x2 vss {cwire*cscale}
Ns3 node b3 x3 vss nmos_lvt l=20n nfin=64 asej={64*2.2e-16} adej={64*2.2e-16} psej={64*8.1e-8} pdej={64*8.1e-8}
Cu3 x3 vss {92f*cscale}
Cw_x3 x3 vss {cwire*cscale}
Ns4 node b4 x4 vss nmos_lvt l=20n nfin=128 asej={128*2.2e-16} adej={128*2.2e-16} psej={128*8.1e-8} pdej={128*8.1e-8}
Cu4 x4 vss {184f*cscale}
Cw_x4 x4 vss {cwire*cscale}
.ends

.subckt dco band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ fine64 fine65 fine66 fine67 fine68 fine69 fine70 fine71 fine72 fine73 fine74 fine75 fine76 fine77 fine78 fine79
+ fine80 fine81 fine82 fine83 fine84 fine85 fine86 fine87 fine88 fine89 fine90 fine91 fine92 fine93 fine94 fine95
+ fine96 fine97 fine98 fine99 fine100 fine101 fine102 fine103 fine104 fine105 fine106 fine107 fine108 fine109 fine110 fine111
+ fine112 fine113 fine114 fine115 fine116 fine117 fine118 fine119 fine120 fine121 fine122 fine123 fine124 fine125 fine126 fine127
+ fine128 fine129 fine130 fine131 fine132 fine133 fine134 fine135 fine136 fine137 fine138 fine139 fine140 fine141 fine142 fine143
+ fine144 fine145 fine146 fine147 fine148 fine149 fine150 fine151 fine152 fine153 fine154 fine155 fine156 fine157 fine158 fine159
+ fine160 fine161 fine162 fine163 fine164 fine165 fine166 fine167 fine168 fine169 fine170 fine171 fine172 fine173 fine174 fine175
+ fine176 fine177 fine178 fine179 fine180 fine181 fine182 fine183 fine184 fine185 fine186 fine187 fine188 fine189 fine190 fine191
+ fine192 fine193 fine194 fine195 fine196 fine197 fine198 fine199 fine200 fine201 fine202 fine203 fine204 fine205 fine206 fine207
+ fine208 fine209 fine210 fine211 fine212 fine213 fine214 fine215 fine216 fine217 fine218 fine219 fine220 fine221 fine222 fine223
+ fine224 fine225 fine226 fine227 fine228 fine229 fine230 fine231 fine232 fine233 fine234 fine235 fine236 fine237 fine238 fine239
+ fine240 fine241 fine242 fine243 fine244 fine245 fine246 fine247 fine248 fine249 fine250 fine251 fine252 fine253 fine254 fine255
+ en out outb vdd vss

* ring, first stage gated by en
* en low holds n1 high, n2 low, n3 high and out high
* l=40n for lower flicker noise, and wide devices so that the fine bank's varactors are small
* against the node capacitance
Np1 n1 n3 vdd vdd pmos_rvt l=40n nfin=120 asej={120*2.2e-16} adej={120*2.2e-16} psej={120*8.1e-8} pdej={120*8.1e-8}
Np1en n1 en vdd vdd pmos_rvt l=40n nfin=4 asej={4*2.2e-16} adej={4*2.2e-16} psej={4*8.1e-8} pdej={4*8.1e-8}
* stacked pull-down at twice the fins to match the inverters
Nn1 n1 n3 s1 vss nmos_rvt l=40n nfin=240 asej={240*2.2e-16} adej={240*2.2e-16} psej={240*8.1e-8} pdej={240*8.1e-8}
Nn1en s1 en vss vss nmos_rvt l=40n nfin=240 asej={240*2.2e-16} adej={240*2.2e-16} psej={240*8.1e-8} pdej={240*8.1e-8}
Np2 n2 n1 vdd vdd pmos_rvt l=40n nfin=120 asej={120*2.2e-16} adej={120*2.2e-16} psej={120*8.1e-8} pdej={120*8.1e-8}
Nn2 n2 n1 vss vss nmos_rvt l=40n nfin=120 asej={120*2.2e-16} adej={120*2.2e-16} psej={120*8.1e-8} pdej={120*8.1e-8}
Np3 n3 n2 vdd vdd pmos_rvt l=40n nfin=120 asej={120*2.2e-16} adej={120*2.2e-16} psej={120*8.1e-8} pdej={120*8.1e-8}
Nn3 n3 n2 vss vss nmos_rvt l=40n nfin=120 asej={120*2.2e-16} adej={120*2.2e-16} psej={120*8.1e-8} pdej={120*8.1e-8}

* fixed load sets the top band
* sized so that band 0 at ss clears 6.10 GHz by 13% and band 31 at ff stays 5% under 3.95 GHz
* n1 gets almost none because the fine bank's 1792 varactor fins already load it when off
* against tt the ring runs 0.68x (ss) and 1.43x (ff) at the top and 0.58x and 1.66x at the bottom, wider
* than the planned 0.67x and 1.33x, so tt spans 2.26 to 10.19 GHz, a ratio of 4.5 (dco bench, beda599)
Cfix_n1 n1 vss {0.5f*cscale}
Cfix_n2 n2 vss {14f*cscale}
Cfix_n3 n3 vss {14f*cscale}

* band banks
Xband_n1 n1 band0 band1 band2 band3 band4 vdd vss dco_band
Xband_n2 n2 band0 band1 band2 band3 band4 vdd vss dco_band
Xband_n3 n3 band0 band1 band2 band3 band4 vdd vss dco_band

* fine bank
Xfine0 n1 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 vdd vss dco_fine_row
Xfine1 n1 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 vdd vss dco_fine_row
Xfine2 n1 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 vdd vss dco_fine_row
Xfine3 n1 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63 vdd vss dco_fine_row
Xfine4 n1 fine64 fine65 fine66 fine67 fine68 fine69 fine70 fine71 fine72 fine73 fine74 fine75 fine76 fine77 fine78 fine79 vdd vss dco_fine_row
Xfine5 n1 fine80 fine81 fine82 fine83 fine84 fine85 fine86 fine87 fine88 fine89 fine90 fine91 fine92 fine93 fine94 fine95 vdd vss dco_fine_row
Xfine6 n1 fine96 fine97 fine98 fine99 fine100 fine101 fine102 fine103 fine104 fine105 fine106 fine107 fine108 fine109 fine110 fine111 vdd vss dco_fine_row
Xfine7 n1 fine112 fine113 fine114 fine115 fine116 fine117 fine118 fine119 fine120 fine121 fine122 fine123 fine124 fine125 fine126 fine127 vdd vss dco_fine_row
Xfine8 n1 fine128 fine129 fine130 fine131 fine132 fine133 fine134 fine135 fine136 fine137 fine138 fine139 fine140 fine141 fine142 fine143 vdd vss dco_fine_row
Xfine9 n1 fine144 fine145 fine146 fine147 fine148 fine149 fine150 fine151 fine152 fine153 fine154 fine155 fine156 fine157 fine158 fine159 vdd vss dco_fine_row
Xfine10 n1 fine160 fine161 fine162 fine163 fine164 fine165 fine166 fine167 fine168 fine169 fine170 fine171 fine172 fine173 fine174 fine175 vdd vss dco_fine_row
Xfine11 n1 fine176 fine177 fine178 fine179 fine180 fine181 fine182 fine183 fine184 fine185 fine186 fine187 fine188 fine189 fine190 fine191 vdd vss dco_fine_row
Xfine12 n1 fine192 fine193 fine194 fine195 fine196 fine197 fine198 fine199 fine200 fine201 fine202 fine203 fine204 fine205 fine206 fine207 vdd vss dco_fine_row
Xfine13 n1 fine208 fine209 fine210 fine211 fine212 fine213 fine214 fine215 fine216 fine217 fine218 fine219 fine220 fine221 fine222 fine223 vdd vss dco_fine_row
Xfine14 n1 fine224 fine225 fine226 fine227 fine228 fine229 fine230 fine231 fine232 fine233 fine234 fine235 fine236 fine237 fine238 fine239 vdd vss dco_fine_row
Xfine15 n1 fine240 fine241 fine242 fine243 fine244 fine245 fine246 fine247 fine248 fine249 fine250 fine251 fine252 fine253 fine254 fine255 vdd vss dco_fine_row

* output buffers
Npa a1 n1 vdd vdd pmos_rvt l=20n nfin=4 asej={4*2.2e-16} adej={4*2.2e-16} psej={4*8.1e-8} pdej={4*8.1e-8}
Nna a1 n1 vss vss nmos_rvt l=20n nfin=4 asej={4*2.2e-16} adej={4*2.2e-16} psej={4*8.1e-8} pdej={4*8.1e-8}
Npo out a1 vdd vdd pmos_rvt l=20n nfin=8 asej={8*2.2e-16} adej={8*2.2e-16} psej={8*8.1e-8} pdej={8*8.1e-8}
Nno out a1 vss vss nmos_rvt l=20n nfin=8 asej={8*2.2e-16} adej={8*2.2e-16} psej={8*8.1e-8} pdej={8*8.1e-8}
Npb a2 a1 vdd vdd pmos_rvt l=20n nfin=4 asej={4*2.2e-16} adej={4*2.2e-16} psej={4*8.1e-8} pdej={4*8.1e-8}
Nnb a2 a1 vss vss nmos_rvt l=20n nfin=4 asej={4*2.2e-16} adej={4*2.2e-16} psej={4*8.1e-8} pdej={4*8.1e-8}
Npob outb a2 vdd vdd pmos_rvt l=20n nfin=8 asej={8*2.2e-16} adej={8*2.2e-16} psej={8*8.1e-8} pdej={8*8.1e-8}
Nnob outb a2 vss vss nmos_rvt l=20n nfin=8 asej={8*2.2e-16} adej={8*2.2e-16} psej={8*8.1e-8} pdej={8*8.1e-8}

* wire load
Cw_n1 n1 vss {cwire*cscale}
Cw_n2 n2 vss {cwire*cscale}
Cw_n3 n3 vss {cwire*cscale}
Cw_s1 s1 vss {cwire*cscale}
Cw_a1 a1 vss {cwire*cscale}
Cw_a2 a2 vss {cwire*cscale}
.ends
