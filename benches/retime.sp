retime flop setup, hold and resolution sweep
.param per={period} lead=0
.subckt bench_inv a y vdd vss nf=1
Nn y a vss vss nmos_rvt l=20n nfin={{nf}} asej={{nf*2.2e-16}} adej={{nf*2.2e-16}} psej={{nf*8.1e-8}} pdej={{nf*8.1e-8}}
Np y a vdd vdd pmos_rvt l=20n nfin={{nf}} asej={{nf*2.2e-16}} adej={{nf*2.2e-16}} psej={{nf*8.1e-8}} pdej={{nf*8.1e-8}}
.ends
Vdd vdd 0 {{vdd}}
Vsup sup 0 {{vdd}}
Vck cksrc 0 pulse(0 {{vdd}} 0 20p 20p {{per/2-20p}} {{per}})
Xck1 cksrc ckm sup 0 bench_inv nf=2
Xck2 ckm clk sup 0 bench_inv nf=4
Vd dsrc 0 pwl(0 0 {{{edge}+lead}} 0 {{{edge}+lead+20p}} {{vdd}})
Xd1 dsrc dm sup 0 bench_inv nf=2
Xd2 dm d sup 0 bench_inv nf=4
Xflop d clk q vdd 0 retime
Cload q 0 {{5f*cscale}}
.option method=trap
{control}
