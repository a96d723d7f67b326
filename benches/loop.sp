settling run: transistor refrx and tdc, behavioural dco, divider and retime in the logic's d_cosim

.options method=trap klu
vsup supply 0 {vdd}
vgnd vss 0 0

* reference through 50 ohm
vrefsrc refsrc 0 pulse(0 {vdd} {ref_delay} 30p 30p {ref_period/2-30p} {ref_period})
rsrc refsrc refin {50*rscale}
cpad refin vss {pad_load*cscale}
xrx refin ref supply vss refrx

* tdc, start and clear both from ref
xtdc ref stop ref
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63
+ done supply vss tdc

* capture register and clock pins
cload_ref ref vss {ref_load*cscale}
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

* logic, ring, divider and retime flop
asense [q63 q62 q61 q60 q59 q58 q57 q56 q55 q54 q53 q52 q51 q50 q49 q48 q47 q46 q45 q44 q43 q42 q41
+ q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17
+ q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ref done]
+ [dq63 dq62 dq61 dq60 dq59 dq58 dq57 dq56 dq55 dq54 dq53 dq52 dq51 dq50 dq49 dq48 dq47 dq46 dq45
+ dq44 dq43 dq42 dq41 dq40 dq39 dq38 dq37 dq36 dq35 dq34 dq33 dq32 dq31 dq30 dq29 dq28 dq27 dq26
+ dq25 dq24 dq23 dq22 dq21 dq20 dq19 dq18 dq17 dq16 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6
+ dq5 dq4 dq3 dq2 dq1 dq0 dref ddone] sense
alogic [dq63 dq62 dq61 dq60 dq59 dq58 dq57 dq56 dq55 dq54 dq53 dq52 dq51 dq50 dq49 dq48 dq47 dq46
+ dq45 dq44 dq43 dq42 dq41 dq40 dq39 dq38 dq37 dq36 dq35 dq34 dq33 dq32 dq31 dq30 dq29 dq28 dq27
+ dq26 dq25 dq24 dq23 dq22 dq21 dq20 dq19 dq18 dq17 dq16 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7
+ dq6 dq5 dq4 dq3 dq2 dq1 dq0 dref ddone] [dfbb] logic
adrive [dfbb] [fbb] drive

* the divider's own output stage drives stop, loaded by the tdc and the logic's fb pin
xfbout fbb stop supply vss dv_fbout
cload_fb stop vss {pin_load*cscale}

.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
* The logic's outputs leave 10 ps after their event, more than the largest time step, so that d_cosim
* sends them at once instead of cutting the step short. A cut step left Icarus ahead of ngspice ("time
* reversal") and at ss lost q edges that came just before an output.
.model logic d_cosim simulation="ivlng" sim_args=["./settle"] delay=10e-12
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

.tran 1p {stop_time} 0 {max_step}

.control
save v(ref) v(stop) v(done) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32) v(q33) v(q34) v(q35) v(q36) v(q37) v(q38) v(q39) v(q40) v(q41) v(q42) v(q43) v(q44) v(q45) v(q46) v(q47) v(q48) v(q49) v(q50) v(q51) v(q52) v(q53) v(q54) v(q55) v(q56) v(q57) v(q58) v(q59) v(q60) v(q61) v(q62) v(q63)
run
let tend = time[length(time)-1]
print tend
set filetype=binary
write settle.raw v(ref) v(stop) v(done) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32) v(q33) v(q34) v(q35) v(q36) v(q37) v(q38) v(q39) v(q40) v(q41) v(q42) v(q43) v(q44) v(q45) v(q46) v(q47) v(q48) v(q49) v(q50) v(q51) v(q52) v(q53) v(q54) v(q55) v(q56) v(q57) v(q58) v(q59) v(q60) v(q61) v(q62) v(q63)
rusage totiter
rusage time
.endc
