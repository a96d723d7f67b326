output buffer into the clock spine
.subckt bench_inv a y vdd vss nf=1
Nn y a vss vss nmos_rvt l=20n nfin={{nf}} asej={{nf*2.2e-16}} adej={{nf*2.2e-16}} psej={{nf*8.1e-8}} pdej={{nf*8.1e-8}}
Np y a vdd vdd pmos_rvt l=20n nfin={{nf}} asej={{nf*2.2e-16}} adej={{nf*2.2e-16}} psej={{nf*8.1e-8}} pdej={{nf*8.1e-8}}
.ends
Vsup sup 0 {{vdd}}
Vdd vdd 0 {{vdd}}
Vck cksrc 0 pulse(0 {{vdd}} 0 20p 20p {{{period}/2-20p}} {period})
Xck1 cksrc ckm sup 0 bench_inv nf=2
Xck2 ckm ckd sup 0 bench_inv nf=4
Vprobe ckd in 0
Xbuf in out vdd 0 outbuf
Cspine out 0 {{100f*cscale}}
.option method=trap
.tran 0.5p {stop} 0 1p uic
.control
run
let tend = time[length(time)-1]
print tend
wrdata outbuf.txt v(in) v(out) i(vdd) i(vprobe)
.endc
