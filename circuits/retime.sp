.subckt rt_inv a y vdd vss nf=1
Nn y a vss vss nmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Np y a vdd vdd pmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
.ends

* inverter that drives y only while en is high
.subckt rt_tinv a en enb y vdd vss nf=1
Nn1 y en mn vss nmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Nn2 mn a vss vss nmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Np1 y enb mp vdd pmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Np2 mp a vdd vdd pmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Cw_mn mn vss {cwire*cscale}
Cw_mp mp vss {cwire*cscale}
.ends

* static master-slave flop. The master closes into a cross-coupled pair on the rising clk edge,
* so a d edge that lands inside the aperture regenerates to a rail instead of leaving a held mid level.
.subckt retime d clk q vdd vss

* local clocks, two fins for sharp edges on the four gates
Xcb clk clkb vdd vss rt_inv nf=2
Xci clkb clki vdd vss rt_inv nf=2

* master, transparent while clk is low
Nmn d clkb m vss nmos_rvt l=20n nfin=2 asej={2*2.2e-16} adej={2*2.2e-16} psej={2*8.1e-8} pdej={2*8.1e-8}
Nmp d clki m vdd pmos_rvt l=20n nfin=2 asej={2*2.2e-16} adej={2*2.2e-16} psej={2*8.1e-8} pdej={2*8.1e-8}
* the master pair sets how fast a marginal sample regenerates, so it is sized up. A two-fin stacked
* feedback is still weaker than the two-fin pass gate and its driver, so d overwrites it.
Xmi m mb vdd vss rt_inv nf=3
Xmf mb clki clkb m vdd vss rt_tinv nf=2

* slave, transparent while clk is high, its pass gate at three fins to drive the six-fin output stage
Nsn mb clki s vss nmos_rvt l=20n nfin=3 asej={3*2.2e-16} adej={3*2.2e-16} psej={3*8.1e-8} pdej={3*8.1e-8}
Nsp mb clkb s vdd pmos_rvt l=20n nfin=3 asej={3*2.2e-16} adej={3*2.2e-16} psej={3*8.1e-8} pdej={3*8.1e-8}
Xsi s sf vdd vss rt_inv nf=1
Xsf sf clkb clki s vdd vss rt_tinv nf=1

* ckr driver for the logic clock tree (about 5 fF), six fins to take back the junction load
Xout s q vdd vss rt_inv nf=6

Cw_clkb clkb vss {cwire*cscale}
Cw_clki clki vss {cwire*cscale}
Cw_m m vss {cwire*cscale}
Cw_mb mb vss {cwire*cscale}
Cw_s s vss {cwire*cscale}
Cw_sf sf vss {cwire*cscale}
.ends
