retime flop sweep, d from the reference receiver and q into the logic clock tree
.param per={period} lead=0
.subckt bench_inv a y vdd vss nf=1
Nn y a vss vss nmos_rvt l=20n nfin={{nf}} asej={{nf*2.2e-16}} adej={{nf*2.2e-16}} psej={{nf*8.1e-8}} pdej={{nf*8.1e-8}}
Np y a vdd vdd pmos_rvt l=20n nfin={{nf}} asej={{nf*2.2e-16}} adej={{nf*2.2e-16}} psej={{nf*8.1e-8}} pdej={{nf*8.1e-8}}
.ends
Vdd vdd 0 {{vdd}}
Vsup sup 0 {{vdd}}

* ring clock
Vck cksrc 0 pulse(0 {{vdd}} 0 20p 20p {{per/2-20p}} {{per}})
Xck1 cksrc ckm sup 0 bench_inv nf=2
Xck2 ckm clk sup 0 bench_inv nf=4

* reference through 50 ohm and the pad into the receiver
Vref refsrc 0 pwl(0 0 {{{edge}+lead}} 0 {{{edge}+lead+30p}} {{vdd}})
Rref refsrc refin {{50*rscale}}
Cpad refin 0 {{10f*cscale}}
Xrx refin d sup 0 refrx

* the rest of ref: the tdc's input stages with their first chain buffers, and the logic's ref pin
Vstop stop 0 0
Xfx d d x0 sup 0 tdc_stretch
Xfy stop d y0 sup 0 tdc_stretch
Xbx x0 x1 sup 0 tdc_buf
Xby y0 y1 sup 0 tdc_buf
Cx1 x1 0 {{1f*cscale}}
Cy1 y1 0 {{1f*cscale}}
Cpin d 0 {{5f*cscale}}

Xflop d clk q vdd 0 retime

* logic clock tree, its first stage and wire
Xtree q treeb sup 0 bench_inv nf=4
Ctree q 0 {{5f*cscale}}
.option method=trap
{control}
