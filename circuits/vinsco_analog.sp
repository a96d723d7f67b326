* Every device carries its junction geometry as nfin times 2.2e-16 m2 of area and 81 nm of perimeter a
* fin: the fin's 6.5 nm width by the 34 nm of diffusion between gates (54 nm gate pitch less the 20 nm
* gate). BSIM-CMG reads asej, adej, psej and pdej as device totals, and the kit's cards give none.
* The supply is named vdda here: on an instance line of a hundred or so nodes, ngspice reads a node
* named like a parameter (vdd) as that parameter's value and leaves the port open, with no message.
.subckt vinsco_analog ref_in clk_out ref ckr fb done
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27
+ q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52
+ q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63
+ band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14
+ fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28
+ fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42
+ fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56
+ fine57 fine58 fine59 fine60 fine61 fine62 fine63 fine64 fine65 fine66 fine67 fine68 fine69 fine70
+ fine71 fine72 fine73 fine74 fine75 fine76 fine77 fine78 fine79 fine80 fine81 fine82 fine83 fine84
+ fine85 fine86 fine87 fine88 fine89 fine90 fine91 fine92 fine93 fine94 fine95 fine96 fine97 fine98
+ fine99 fine100 fine101 fine102 fine103 fine104 fine105 fine106 fine107 fine108 fine109 fine110
+ fine111 fine112 fine113 fine114 fine115 fine116 fine117 fine118 fine119 fine120 fine121 fine122
+ fine123 fine124 fine125 fine126 fine127 fine128 fine129 fine130 fine131 fine132 fine133 fine134
+ fine135 fine136 fine137 fine138 fine139 fine140 fine141 fine142 fine143 fine144 fine145 fine146
+ fine147 fine148 fine149 fine150 fine151 fine152 fine153 fine154 fine155 fine156 fine157 fine158
+ fine159 fine160 fine161 fine162 fine163 fine164 fine165 fine166 fine167 fine168 fine169 fine170
+ fine171 fine172 fine173 fine174 fine175 fine176 fine177 fine178 fine179 fine180 fine181 fine182
+ fine183 fine184 fine185 fine186 fine187 fine188 fine189 fine190 fine191 fine192 fine193 fine194
+ fine195 fine196 fine197 fine198 fine199 fine200 fine201 fine202 fine203 fine204 fine205 fine206
+ fine207 fine208 fine209 fine210 fine211 fine212 fine213 fine214 fine215 fine216 fine217 fine218
+ fine219 fine220 fine221 fine222 fine223 fine224 fine225 fine226 fine227 fine228 fine229 fine230
+ fine231 fine232 fine233 fine234 fine235 fine236 fine237 fine238 fine239 fine240 fine241 fine242
+ fine243 fine244 fine245 fine246 fine247 fine248 fine249 fine250 fine251 fine252 fine253 fine254
+ fine255
+ en p0 p1 p2 p3 ext rst vdda vss

xrx ref_in ref vdda vss refrx
xtdc ref fb ref
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27
+ q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52
+ q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63
+ done vdda vss tdc
xretime ref ring ckr vdda vss retime
xdco band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14
+ fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28
+ fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42
+ fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56
+ fine57 fine58 fine59 fine60 fine61 fine62 fine63 fine64 fine65 fine66 fine67 fine68 fine69 fine70
+ fine71 fine72 fine73 fine74 fine75 fine76 fine77 fine78 fine79 fine80 fine81 fine82 fine83 fine84
+ fine85 fine86 fine87 fine88 fine89 fine90 fine91 fine92 fine93 fine94 fine95 fine96 fine97 fine98
+ fine99 fine100 fine101 fine102 fine103 fine104 fine105 fine106 fine107 fine108 fine109 fine110
+ fine111 fine112 fine113 fine114 fine115 fine116 fine117 fine118 fine119 fine120 fine121 fine122
+ fine123 fine124 fine125 fine126 fine127 fine128 fine129 fine130 fine131 fine132 fine133 fine134
+ fine135 fine136 fine137 fine138 fine139 fine140 fine141 fine142 fine143 fine144 fine145 fine146
+ fine147 fine148 fine149 fine150 fine151 fine152 fine153 fine154 fine155 fine156 fine157 fine158
+ fine159 fine160 fine161 fine162 fine163 fine164 fine165 fine166 fine167 fine168 fine169 fine170
+ fine171 fine172 fine173 fine174 fine175 fine176 fine177 fine178 fine179 fine180 fine181 fine182
+ fine183 fine184 fine185 fine186 fine187 fine188 fine189 fine190 fine191 fine192 fine193 fine194
+ fine195 fine196 fine197 fine198 fine199 fine200 fine201 fine202 fine203 fine204 fine205 fine206
+ fine207 fine208 fine209 fine210 fine211 fine212 fine213 fine214 fine215 fine216 fine217 fine218
+ fine219 fine220 fine221 fine222 fine223 fine224 fine225 fine226 fine227 fine228 fine229 fine230
+ fine231 fine232 fine233 fine234 fine235 fine236 fine237 fine238 fine239 fine240 fine241 fine242
+ fine243 fine244 fine245 fine246 fine247 fine248 fine249 fine250 fine251 fine252 fine253 fine254
+ fine255
+ en ring ringb vdda vss dco
xdiv ring p0 p1 p2 p3 ext rst fb vdda vss divider
xout ring clk_out vdda vss outbuf

* top-level routing
cw_ref ref vss {cwire*cscale}
cw_ring ring vss {cwire*cscale}
cw_ringb ringb vss {cwire*cscale}
.ends
