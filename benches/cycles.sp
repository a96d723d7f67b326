cycles run: every analog block on transistors, the logic in d_cosim

vsup supply 0 {vdd}
vgnd vss 0 0

* reference through 50 ohm
vrefsrc refsrc 0 pulse(0 {vdd} {ref_delay} 30p 30p {ref_period/2-30p} {ref_period})
rsrc refsrc refin {50*rscale}

xip refin clk_out ckr fb done q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19
+ q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 band0 band1 band2 band3 band4 fine0 fine1 fine2
+ fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17
+ fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45
+ fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59
+ fine60 fine61 fine62 fine63 fine64 fine65 fine66 fine67 fine68 fine69 fine70 fine71 fine72 fine73
+ fine74 fine75 fine76 fine77 fine78 fine79 fine80 fine81 fine82 fine83 fine84 fine85 fine86 fine87
+ fine88 fine89 fine90 fine91 fine92 fine93 fine94 fine95 fine96 fine97 fine98 fine99 fine100
+ fine101 fine102 fine103 fine104 fine105 fine106 fine107 fine108 fine109 fine110 fine111 fine112
+ fine113 fine114 fine115 fine116 fine117 fine118 fine119 fine120 fine121 fine122 fine123 fine124
+ fine125 fine126 fine127 fine128 fine129 fine130 fine131 fine132 fine133 fine134 fine135 fine136
+ fine137 fine138 fine139 fine140 fine141 fine142 fine143 fine144 fine145 fine146 fine147 fine148
+ fine149 fine150 fine151 fine152 fine153 fine154 fine155 fine156 fine157 fine158 fine159 fine160
+ fine161 fine162 fine163 fine164 fine165 fine166 fine167 fine168 fine169 fine170 fine171 fine172
+ fine173 fine174 fine175 fine176 fine177 fine178 fine179 fine180 fine181 fine182 fine183 fine184
+ fine185 fine186 fine187 fine188 fine189 fine190 fine191 fine192 fine193 fine194 fine195 fine196
+ fine197 fine198 fine199 fine200 fine201 fine202 fine203 fine204 fine205 fine206 fine207 fine208
+ fine209 fine210 fine211 fine212 fine213 fine214 fine215 fine216 fine217 fine218 fine219 fine220
+ fine221 fine222 fine223 fine224 fine225 fine226 fine227 fine228 fine229 fine230 fine231 fine232
+ fine233 fine234 fine235 fine236 fine237 fine238 fine239 fine240 fine241 fine242 fine243 fine244
+ fine245 fine246 fine247 fine248 fine249 fine250 fine251 fine252 fine253 fine254 fine255 en p0 p1
+ p2 p3 ext rst supply vss vinsco_analog

* clock spine, logic clock pins and capture register
cspine clk_out vss {spine_load*cscale}
cload_ckr ckr vss {clock_load*cscale}
cload_fb fb vss {pin_load*cscale}
cload_done done vss {pin_load*cscale}
cq0 q0 vss {pin_load*cscale}
cq1 q1 vss {pin_load*cscale}
cq2 q2 vss {pin_load*cscale}
cq3 q3 vss {pin_load*cscale}
cq4 q4 vss {pin_load*cscale}
cq5 q5 vss {pin_load*cscale}
cq6 q6 vss {pin_load*cscale}
cq7 q7 vss {pin_load*cscale}
cq8 q8 vss {pin_load*cscale}
cq9 q9 vss {pin_load*cscale}
cq10 q10 vss {pin_load*cscale}
cq11 q11 vss {pin_load*cscale}
cq12 q12 vss {pin_load*cscale}
cq13 q13 vss {pin_load*cscale}
cq14 q14 vss {pin_load*cscale}
cq15 q15 vss {pin_load*cscale}
cq16 q16 vss {pin_load*cscale}
cq17 q17 vss {pin_load*cscale}
cq18 q18 vss {pin_load*cscale}
cq19 q19 vss {pin_load*cscale}
cq20 q20 vss {pin_load*cscale}
cq21 q21 vss {pin_load*cscale}
cq22 q22 vss {pin_load*cscale}
cq23 q23 vss {pin_load*cscale}
cq24 q24 vss {pin_load*cscale}
cq25 q25 vss {pin_load*cscale}
cq26 q26 vss {pin_load*cscale}
cq27 q27 vss {pin_load*cscale}
cq28 q28 vss {pin_load*cscale}
cq29 q29 vss {pin_load*cscale}
cq30 q30 vss {pin_load*cscale}
cq31 q31 vss {pin_load*cscale}

* logic, five copies each driving a 64-bit slice
asense [ref ckr fb done q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13
+ q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [dref dckr dfb ddone dq31 dq30 dq29 dq28 dq27 dq26 dq25 dq24 dq23 dq22 dq21 dq20 dq19 dq18 dq17
+ dq16 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0] sense
alogic0 [dref dckr dfb ddone dq31 dq30 dq29 dq28 dq27 dq26 dq25 dq24 dq23 dq22 dq21 dq20 dq19 dq18
+ dq17 dq16 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+ [dfine63 dfine62 dfine61 dfine60 dfine59 dfine58 dfine57 dfine56 dfine55 dfine54 dfine53 dfine52
+ dfine51 dfine50 dfine49 dfine48 dfine47 dfine46 dfine45 dfine44 dfine43 dfine42 dfine41 dfine40
+ dfine39 dfine38 dfine37 dfine36 dfine35 dfine34 dfine33 dfine32 dfine31 dfine30 dfine29 dfine28
+ dfine27 dfine26 dfine25 dfine24 dfine23 dfine22 dfine21 dfine20 dfine19 dfine18 dfine17 dfine16
+ dfine15 dfine14 dfine13 dfine12 dfine11 dfine10 dfine9 dfine8 dfine7 dfine6 dfine5 dfine4 dfine3
+ dfine2 dfine1 dfine0] logic0
adrive0 [dfine63 dfine62 dfine61 dfine60 dfine59 dfine58 dfine57 dfine56 dfine55 dfine54 dfine53
+ dfine52 dfine51 dfine50 dfine49 dfine48 dfine47 dfine46 dfine45 dfine44 dfine43 dfine42 dfine41
+ dfine40 dfine39 dfine38 dfine37 dfine36 dfine35 dfine34 dfine33 dfine32 dfine31 dfine30 dfine29
+ dfine28 dfine27 dfine26 dfine25 dfine24 dfine23 dfine22 dfine21 dfine20 dfine19 dfine18 dfine17
+ dfine16 dfine15 dfine14 dfine13 dfine12 dfine11 dfine10 dfine9 dfine8 dfine7 dfine6 dfine5 dfine4
+ dfine3 dfine2 dfine1 dfine0]
+ [fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51
+ fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37
+ fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23
+ fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0] drive
alogic1 [dref dckr dfb ddone dq31 dq30 dq29 dq28 dq27 dq26 dq25 dq24 dq23 dq22 dq21 dq20 dq19 dq18
+ dq17 dq16 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+ [dfine127 dfine126 dfine125 dfine124 dfine123 dfine122 dfine121 dfine120 dfine119 dfine118
+ dfine117 dfine116 dfine115 dfine114 dfine113 dfine112 dfine111 dfine110 dfine109 dfine108
+ dfine107 dfine106 dfine105 dfine104 dfine103 dfine102 dfine101 dfine100 dfine99 dfine98 dfine97
+ dfine96 dfine95 dfine94 dfine93 dfine92 dfine91 dfine90 dfine89 dfine88 dfine87 dfine86 dfine85
+ dfine84 dfine83 dfine82 dfine81 dfine80 dfine79 dfine78 dfine77 dfine76 dfine75 dfine74 dfine73
+ dfine72 dfine71 dfine70 dfine69 dfine68 dfine67 dfine66 dfine65 dfine64] logic1
adrive1 [dfine127 dfine126 dfine125 dfine124 dfine123 dfine122 dfine121 dfine120 dfine119 dfine118
+ dfine117 dfine116 dfine115 dfine114 dfine113 dfine112 dfine111 dfine110 dfine109 dfine108
+ dfine107 dfine106 dfine105 dfine104 dfine103 dfine102 dfine101 dfine100 dfine99 dfine98 dfine97
+ dfine96 dfine95 dfine94 dfine93 dfine92 dfine91 dfine90 dfine89 dfine88 dfine87 dfine86 dfine85
+ dfine84 dfine83 dfine82 dfine81 dfine80 dfine79 dfine78 dfine77 dfine76 dfine75 dfine74 dfine73
+ dfine72 dfine71 dfine70 dfine69 dfine68 dfine67 dfine66 dfine65 dfine64]
+ [fine127 fine126 fine125 fine124 fine123 fine122 fine121 fine120 fine119 fine118 fine117 fine116
+ fine115 fine114 fine113 fine112 fine111 fine110 fine109 fine108 fine107 fine106 fine105 fine104
+ fine103 fine102 fine101 fine100 fine99 fine98 fine97 fine96 fine95 fine94 fine93 fine92 fine91
+ fine90 fine89 fine88 fine87 fine86 fine85 fine84 fine83 fine82 fine81 fine80 fine79 fine78 fine77
+ fine76 fine75 fine74 fine73 fine72 fine71 fine70 fine69 fine68 fine67 fine66 fine65 fine64] drive
alogic2 [dref dckr dfb ddone dq31 dq30 dq29 dq28 dq27 dq26 dq25 dq24 dq23 dq22 dq21 dq20 dq19 dq18
+ dq17 dq16 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+ [dfine191 dfine190 dfine189 dfine188 dfine187 dfine186 dfine185 dfine184 dfine183 dfine182
+ dfine181 dfine180 dfine179 dfine178 dfine177 dfine176 dfine175 dfine174 dfine173 dfine172
+ dfine171 dfine170 dfine169 dfine168 dfine167 dfine166 dfine165 dfine164 dfine163 dfine162
+ dfine161 dfine160 dfine159 dfine158 dfine157 dfine156 dfine155 dfine154 dfine153 dfine152
+ dfine151 dfine150 dfine149 dfine148 dfine147 dfine146 dfine145 dfine144 dfine143 dfine142
+ dfine141 dfine140 dfine139 dfine138 dfine137 dfine136 dfine135 dfine134 dfine133 dfine132
+ dfine131 dfine130 dfine129 dfine128] logic2
adrive2 [dfine191 dfine190 dfine189 dfine188 dfine187 dfine186 dfine185 dfine184 dfine183 dfine182
+ dfine181 dfine180 dfine179 dfine178 dfine177 dfine176 dfine175 dfine174 dfine173 dfine172
+ dfine171 dfine170 dfine169 dfine168 dfine167 dfine166 dfine165 dfine164 dfine163 dfine162
+ dfine161 dfine160 dfine159 dfine158 dfine157 dfine156 dfine155 dfine154 dfine153 dfine152
+ dfine151 dfine150 dfine149 dfine148 dfine147 dfine146 dfine145 dfine144 dfine143 dfine142
+ dfine141 dfine140 dfine139 dfine138 dfine137 dfine136 dfine135 dfine134 dfine133 dfine132
+ dfine131 dfine130 dfine129 dfine128]
+ [fine191 fine190 fine189 fine188 fine187 fine186 fine185 fine184 fine183 fine182 fine181 fine180
+ fine179 fine178 fine177 fine176 fine175 fine174 fine173 fine172 fine171 fine170 fine169 fine168
+ fine167 fine166 fine165 fine164 fine163 fine162 fine161 fine160 fine159 fine158 fine157 fine156
+ fine155 fine154 fine153 fine152 fine151 fine150 fine149 fine148 fine147 fine146 fine145 fine144
+ fine143 fine142 fine141 fine140 fine139 fine138 fine137 fine136 fine135 fine134 fine133 fine132
+ fine131 fine130 fine129 fine128] drive
alogic3 [dref dckr dfb ddone dq31 dq30 dq29 dq28 dq27 dq26 dq25 dq24 dq23 dq22 dq21 dq20 dq19 dq18
+ dq17 dq16 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+ [dfine255 dfine254 dfine253 dfine252 dfine251 dfine250 dfine249 dfine248 dfine247 dfine246
+ dfine245 dfine244 dfine243 dfine242 dfine241 dfine240 dfine239 dfine238 dfine237 dfine236
+ dfine235 dfine234 dfine233 dfine232 dfine231 dfine230 dfine229 dfine228 dfine227 dfine226
+ dfine225 dfine224 dfine223 dfine222 dfine221 dfine220 dfine219 dfine218 dfine217 dfine216
+ dfine215 dfine214 dfine213 dfine212 dfine211 dfine210 dfine209 dfine208 dfine207 dfine206
+ dfine205 dfine204 dfine203 dfine202 dfine201 dfine200 dfine199 dfine198 dfine197 dfine196
+ dfine195 dfine194 dfine193 dfine192] logic3
adrive3 [dfine255 dfine254 dfine253 dfine252 dfine251 dfine250 dfine249 dfine248 dfine247 dfine246
+ dfine245 dfine244 dfine243 dfine242 dfine241 dfine240 dfine239 dfine238 dfine237 dfine236
+ dfine235 dfine234 dfine233 dfine232 dfine231 dfine230 dfine229 dfine228 dfine227 dfine226
+ dfine225 dfine224 dfine223 dfine222 dfine221 dfine220 dfine219 dfine218 dfine217 dfine216
+ dfine215 dfine214 dfine213 dfine212 dfine211 dfine210 dfine209 dfine208 dfine207 dfine206
+ dfine205 dfine204 dfine203 dfine202 dfine201 dfine200 dfine199 dfine198 dfine197 dfine196
+ dfine195 dfine194 dfine193 dfine192]
+ [fine255 fine254 fine253 fine252 fine251 fine250 fine249 fine248 fine247 fine246 fine245 fine244
+ fine243 fine242 fine241 fine240 fine239 fine238 fine237 fine236 fine235 fine234 fine233 fine232
+ fine231 fine230 fine229 fine228 fine227 fine226 fine225 fine224 fine223 fine222 fine221 fine220
+ fine219 fine218 fine217 fine216 fine215 fine214 fine213 fine212 fine211 fine210 fine209 fine208
+ fine207 fine206 fine205 fine204 fine203 fine202 fine201 fine200 fine199 fine198 fine197 fine196
+ fine195 fine194 fine193 fine192] drive
alogic4 [dref dckr dfb ddone dq31 dq30 dq29 dq28 dq27 dq26 dq25 dq24 dq23 dq22 dq21 dq20 dq19 dq18
+ dq17 dq16 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+ [dspare51 dspare50 dspare49 dspare48 dspare47 dspare46 dspare45 dspare44 dspare43 dspare42
+ dspare41 dspare40 dspare39 dspare38 dspare37 dspare36 dspare35 dspare34 dspare33 dspare32
+ dspare31 dspare30 dspare29 dspare28 dspare27 dspare26 dspare25 dspare24 dspare23 dspare22
+ dspare21 dspare20 dspare19 dspare18 dspare17 dspare16 dspare15 dspare14 dspare13 dspare12
+ dspare11 dspare10 dspare9 dspare8 dspare7 dspare6 dspare5 dspare4 dspare3 dspare2 dspare1 dspare0
+ den drst dband4 dband3 dband2 dband1 dband0 dp3 dp2 dp1 dp0 dext] logic4
adrive4 [den drst dband4 dband3 dband2 dband1 dband0 dp3 dp2 dp1 dp0 dext]
+ [en rst band4 band3 band2 band1 band0 p3 p2 p1 p0 ext] drive

.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model logic0 d_cosim simulation="ivlng" sim_args=["./cycles0"] delay=1e-12
.model logic1 d_cosim simulation="ivlng" sim_args=["./cycles1"] delay=1e-12
.model logic2 d_cosim simulation="ivlng" sim_args=["./cycles2"] delay=1e-12
.model logic3 d_cosim simulation="ivlng" sim_args=["./cycles3"] delay=1e-12
.model logic4 d_cosim simulation="ivlng" sim_args=["./cycles4"] delay=1e-12
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

.tran 1p {stop_time} 0 {max_step}

.control
save v(ref) v(fb) v(ckr) v(xip.ring) v(done)
run
let tend = time[length(time)-1]
print tend
wrdata waves v(ref) v(fb) v(xip.ring) v(ckr)
rusage totiter
rusage time
.endc
