divider counts, fb timing and power
.subckt bench_inv a y vdd vss nf=1
Nn y a vss vss nmos_rvt l=20n nfin={{nf}} asej={{nf*2.2e-16}} adej={{nf*2.2e-16}} psej={{nf*8.1e-8}} pdej={{nf*8.1e-8}}
Np y a vdd vdd pmos_rvt l=20n nfin={{nf}} asej={{nf*2.2e-16}} adej={{nf*2.2e-16}} psej={{nf*8.1e-8}} pdej={{nf*8.1e-8}}
.ends
Vsup sup 0 {{vdd}}
Vdiv vdiv 0 {{vdd}}
Vck cksrc 0 pwl({clock})
Xck1 cksrc ckm sup 0 bench_inv nf=2
Xck2 ckm in sup 0 bench_inv nf=4
Vrst rst 0 pwl({rst})
Vp0 p0 0 pwl({p0})
Vp1 p1 0 pwl({p1})
Vp2 p2 0 pwl({p2})
Vp3 p3 0 pwl({p3})
Vext ext 0 pwl({ext})
* breakpoints only, loaded so the source has a branch
Vgrid grid 0 pwl({grid})
Rgrid grid 0 1k
Xdiv in p0 p1 p2 p3 ext rst fb vdiv 0 divider
Cstop fb 0 {{1f*cscale}}
Cclock fb 0 {{1f*cscale}}
.option method=trap
.control
tran 1p {stop} 0 {step} uic
let tend = time[length(time)-1]
print tend
wrdata {name}.txt v(in) v(fb) v(rst) i(vdiv)
.endc
