power run: every analog block on transistors with its own supply, the logic in d_cosim

* Every node starts at 0 V (uic), as in the cycles run. The blocks are wired as in the analog top level, each on
* its own supply source so that its current can be read. vsup feeds only the fine bank's fixed levels.
.options method=trap klu rshunt=1e9
vsup supply 0 {vdd}
vgnd vss 0 0
vsup_refrx sup_refrx 0 {vdd}
vsup_tdc sup_tdc 0 {vdd}
vsup_retime sup_retime 0 {vdd}
vsup_dco sup_dco 0 {vdd}
vsup_divider sup_divider 0 {vdd}
vsup_outbuf sup_outbuf 0 {vdd}

* reference through 50 ohm
vrefsrc refsrc 0 pulse(0 {vdd} {ref_delay} 30p 30p {ref_period/2-30p} {ref_period})
rsrc refsrc refin {50*rscale}

* analog blocks
xrx refin ref sup_refrx vss refrx
xtdc ref fb ref
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63
+ done sup_tdc vss tdc
xretime ref ring ckr sup_retime vss retime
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
+ en ring ringb sup_dco vss dco
xdiv ring p0 p1 p2 p3 ext rst fb sup_divider vss divider
xout ring clk_out sup_outbuf vss outbuf

* top-level routing
cw_ref ref vss {cwire*cscale}
cw_ring ring vss {cwire*cscale}
cw_ringb ringb vss {cwire*cscale}

* clock spine, logic clock pins and capture register
cspine clk_out vss {spine_load*cscale}
cload_ref ref vss {clock_load*cscale}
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
cq32 q32 vss {pin_load*cscale}
cq33 q33 vss {pin_load*cscale}
cq34 q34 vss {pin_load*cscale}
cq35 q35 vss {pin_load*cscale}
cq36 q36 vss {pin_load*cscale}
cq37 q37 vss {pin_load*cscale}
cq38 q38 vss {pin_load*cscale}
cq39 q39 vss {pin_load*cscale}
cq40 q40 vss {pin_load*cscale}
cq41 q41 vss {pin_load*cscale}
cq42 q42 vss {pin_load*cscale}
cq43 q43 vss {pin_load*cscale}
cq44 q44 vss {pin_load*cscale}
cq45 q45 vss {pin_load*cscale}
cq46 q46 vss {pin_load*cscale}
cq47 q47 vss {pin_load*cscale}
cq48 q48 vss {pin_load*cscale}
cq49 q49 vss {pin_load*cscale}
cq50 q50 vss {pin_load*cscale}
cq51 q51 vss {pin_load*cscale}
cq52 q52 vss {pin_load*cscale}
cq53 q53 vss {pin_load*cscale}
cq54 q54 vss {pin_load*cscale}
cq55 q55 vss {pin_load*cscale}
cq56 q56 vss {pin_load*cscale}
cq57 q57 vss {pin_load*cscale}
cq58 q58 vss {pin_load*cscale}
cq59 q59 vss {pin_load*cscale}
cq60 q60 vss {pin_load*cscale}
cq61 q61 vss {pin_load*cscale}
cq62 q62 vss {pin_load*cscale}
cq63 q63 vss {pin_load*cscale}

* logic
asense [q63 q62 q61 q60 q59 q58 q57 q56 q55 q54 q53 q52 q51 q50 q49 q48 q47 q46 q45 q44 q43 q42 q41
+ q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17
+ q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ref ckr fb done]
+ [dq63 dq62 dq61 dq60 dq59 dq58 dq57 dq56 dq55 dq54 dq53 dq52 dq51 dq50 dq49 dq48 dq47 dq46 dq45
+ dq44 dq43 dq42 dq41 dq40 dq39 dq38 dq37 dq36 dq35 dq34 dq33 dq32 dq31 dq30 dq29 dq28 dq27 dq26
+ dq25 dq24 dq23 dq22 dq21 dq20 dq19 dq18 dq17 dq16 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6
+ dq5 dq4 dq3 dq2 dq1 dq0 dref dckr dfb ddone] sense
alogic [dq63 dq62 dq61 dq60 dq59 dq58 dq57 dq56 dq55 dq54 dq53 dq52 dq51 dq50 dq49 dq48 dq47 dq46
+ dq45 dq44 dq43 dq42 dq41 dq40 dq39 dq38 dq37 dq36 dq35 dq34 dq33 dq32 dq31 dq30 dq29 dq28 dq27
+ dq26 dq25 dq24 dq23 dq22 dq21 dq20 dq19 dq18 dq17 dq16 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7
+ dq6 dq5 dq4 dq3 dq2 dq1 dq0 dref dckr dfb ddone]
+ [dwindow63 dwindow62 dwindow61 dwindow60 dwindow59 dwindow58 dwindow57 dwindow56 dwindow55
+ dwindow54 dwindow53 dwindow52 dwindow51 dwindow50 dwindow49 dwindow48 dwindow47 dwindow46
+ dwindow45 dwindow44 dwindow43 dwindow42 dwindow41 dwindow40 dwindow39 dwindow38 dwindow37
+ dwindow36 dwindow35 dwindow34 dwindow33 dwindow32 dwindow31 dwindow30 dwindow29 dwindow28
+ dwindow27 dwindow26 dwindow25 dwindow24 dwindow23 dwindow22 dwindow21 dwindow20 dwindow19
+ dwindow18 dwindow17 dwindow16 dwindow15 dwindow14 dwindow13 dwindow12 dwindow11 dwindow10
+ dwindow9 dwindow8 dwindow7 dwindow6 dwindow5 dwindow4 dwindow3 dwindow2 dwindow1 dwindow0 den
+ drst dband4 dband3 dband2 dband1 dband0 dp3 dp2 dp1 dp0 dext] logic
acontrol [den drst dband4 dband3 dband2 dband1 dband0 dp3 dp2 dp1 dp0 dext]
+ [en rst band4 band3 band2 band1 band0 p3 p2 p1 p0 ext] drive

* The bench adds the fine bank's drivers (bridges for a 64-bit window around the preset code and fixed
* levels below and above it) and the control section, which saves the window's nodes.
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
* The logic's outputs leave 10 ps after their event, more than the largest time step, so that d_cosim
* sends them at once instead of cutting the step short. A cut step left Icarus ahead of ngspice ("time
* reversal") and at ss lost q edges that came just before an output.
.model logic d_cosim simulation="ivlng" sim_args=["./cycles"] delay=10e-12
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

.tran 1p {stop_time} 0 {max_step} uic
