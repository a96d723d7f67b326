.subckt rt_inv a y vdd vss nf=1
Nn y a vss vss nmos_rvt l=20n nfin={nf}
Np y a vdd vdd pmos_rvt l=20n nfin={nf}
.ends

* inverter that drives y only while en is high
.subckt rt_tinv a en enb y vdd vss nf=1
Nn1 y en mn vss nmos_rvt l=20n nfin={nf}
Nn2 mn a vss vss nmos_rvt l=20n nfin={nf}
Np1 y enb mp vdd pmos_rvt l=20n nfin={nf}
Np2 mp a vdd vdd pmos_rvt l=20n nfin={nf}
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
Nmn d clkb m vss nmos_rvt l=20n nfin=2
Nmp d clki m vdd pmos_rvt l=20n nfin=2
Xmi m mb vdd vss rt_inv nf=2
* feedback at one fin so that d overwrites it
Xmf mb clki clkb m vdd vss rt_tinv nf=1

* slave, transparent while clk is high
Nsn mb clki s vss nmos_rvt l=20n nfin=2
Nsp mb clkb s vdd pmos_rvt l=20n nfin=2
Xsi s sf vdd vss rt_inv nf=1
Xsf sf clkb clki s vdd vss rt_tinv nf=1

* ckr driver for the logic clock tree (about 5 fF)
Xout s q vdd vss rt_inv nf=4

Cw_clkb clkb vss {cwire*cscale}
Cw_clki clki vss {cwire*cscale}
Cw_m m vss {cwire*cscale}
Cw_mb mb vss {cwire*cscale}
Cw_s s vss {cwire*cscale}
Cw_sf sf vss {cwire*cscale}
.ends
