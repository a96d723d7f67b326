.subckt dv_inv a y vdd vss nf=1
Nn y a vss vss nmos_rvt l=20n nfin={nf}
Np y a vdd vdd pmos_rvt l=20n nfin={nf}
.ends

.subckt dv_nand2 a b y vdd vss nf=1
Nna y a mid vss nmos_rvt l=20n nfin={nf}
Nnb mid b vss vss nmos_rvt l=20n nfin={nf}
Npa y a vdd vdd pmos_rvt l=20n nfin={nf}
Npb y b vdd vdd pmos_rvt l=20n nfin={nf}
Cw_mid mid vss {cwire*cscale}
.ends

.subckt dv_nor2 a b y vdd vss nf=1
Nna y a vss vss nmos_rvt l=20n nfin={nf}
Nnb y b vss vss nmos_rvt l=20n nfin={nf}
Npa mid a vdd vdd pmos_rvt l=20n nfin={nf}
Npb y b mid vdd pmos_rvt l=20n nfin={nf}
Cw_mid mid vss {cwire*cscale}
.ends

.subckt dv_nand3 a b c y vdd vss nf=1
Nna y a mid1 vss nmos_rvt l=20n nfin={nf}
Nnb mid1 b mid2 vss nmos_rvt l=20n nfin={nf}
Nnc mid2 c vss vss nmos_rvt l=20n nfin={nf}
Npa y a vdd vdd pmos_rvt l=20n nfin={nf}
Npb y b vdd vdd pmos_rvt l=20n nfin={nf}
Npc y c vdd vdd pmos_rvt l=20n nfin={nf}
Cw_mid1 mid1 vss {cwire*cscale}
Cw_mid2 mid2 vss {cwire*cscale}
.ends

* y = not(a and b or c)
.subckt dv_aoi21 a b c y vdd vss nf=1
Nna y a mid vss nmos_rvt l=20n nfin={nf}
Nnb mid b vss vss nmos_rvt l=20n nfin={nf}
Nnc y c vss vss nmos_rvt l=20n nfin={nf}
Npa top a vdd vdd pmos_rvt l=20n nfin={nf}
Npb top b vdd vdd pmos_rvt l=20n nfin={nf}
Npc y c top vdd pmos_rvt l=20n nfin={nf}
Cw_mid mid vss {cwire*cscale}
Cw_top top vss {cwire*cscale}
.ends

* tspc flop, qb = not d at the rising clock edge
* setb and clr force qb only while clk is held low, so they never fight the output stage
.subckt dv_tspc d clk qb setb clr vdd vss nf=1
Npd s1 d vdd vdd pmos_rvt l=20n nfin={nf}
Npc1 n1 clk s1 vdd pmos_rvt l=20n nfin={nf}
Nnd n1 d vss vss nmos_rvt l=20n nfin={nf}
Npc2 n2 clk vdd vdd pmos_rvt l=20n nfin={nf}
Nnn n2 n1 s2 vss nmos_rvt l=20n nfin={nf}
Nnc2 s2 clk vss vss nmos_rvt l=20n nfin={nf}
Npo qb n2 vdd vdd pmos_rvt l=20n nfin={nf}
Nnc3 qb clk s3 vss nmos_rvt l=20n nfin={nf}
Nno s3 n2 vss vss nmos_rvt l=20n nfin={nf}
Nps qb setb vdd vdd pmos_rvt l=20n nfin=1
Nnr qb clr vss vss nmos_rvt l=20n nfin=1
Cw_s1 s1 vss {cwire*cscale}
Cw_n1 n1 vss {cwire*cscale}
Cw_n2 n2 vss {cwire*cscale}
Cw_s2 s2 vss {cwire*cscale}
Cw_s3 s3 vss {cwire*cscale}
.ends

* one 2/3 cell: a' = not(a or m and p), m' = a and x
.subckt dv_cell clk x p a ab m aset_b aclr mset_b mclr vdd vss nf=1
Xda m p a da vdd vss dv_aoi21 nf={nf}
Xfa da clk ab aset_b aclr vdd vss dv_tspc nf={nf}
Xia ab a vdd vss dv_inv nf={2*nf}
Xdm a x dm vdd vss dv_nand2 nf={nf}
Xfm dm clk m mset_b mclr vdd vss dv_tspc nf={nf}
Cw_da da vss {cwire*cscale}
Cw_dm dm vss {cwire*cscale}
.ends

.subckt divider in p0 p1 p2 p3 ext rst fb vdd vss

* input and clock gate
* six gate fins on in (about 0.4 fF)
Xinb in inb vdd vss dv_inv nf=1
Xgate in rst_sb ck1b vdd vss dv_nand2 nf=2
* ck1 fans out to six full-rate flop clocks
Xck1 ck1b ck1 vdd vss dv_inv nf=4

* reset: asserted at once, released on a falling input edge so the first counted edge is a whole one
Xrsi rst rstb vdd vss dv_inv nf=1
Xrsf rst inb rsb vdd vss vdd vss dv_tspc nf=1
Xrsn rstb rsb rst_s vdd vss dv_nand2 nf=2
Xrsp rst_s rst_sb vdd vss dv_inv nf=2

* modulus capture on the rising edge of m1, one input period before the cells use it
* these flops clock once a division and stay at one fin
Xcki m1 capb vdd vss dv_inv nf=1
Xck capb cap vdd vss dv_inv nf=2
Xpi0 p0 p0b vdd vss dv_inv nf=1
Xpi1 p1 p1b vdd vss dv_inv nf=1
Xpi2 p2 p2b vdd vss dv_inv nf=1
Xpi3 p3 p3b vdd vss dv_inv nf=1
Xpie ext extb vdd vss dv_inv nf=1
Xpq0 p0b cap pq0 vdd vss vdd vss dv_tspc nf=1
Xpq1 p1b cap pq1 vdd vss vdd vss dv_tspc nf=1
Xpq2 p2b cap pq2 vdd vss vdd vss dv_tspc nf=1
Xpq3 p3b cap pq3 vdd vss vdd vss dv_tspc nf=1
Xpqe extb cap extq vdd vss vdd vss dv_tspc nf=1

* cells 1 to 3, held with a = m = 0 during reset
* cell 1 runs at the full input rate and gets two fins, the others run at half rate or less
Xc1 ck1 m2 pq0 a1 ab1 m1 rst_sb vss vdd rst_s vdd vss dv_cell nf=2
Xc2 a1 m3 pq1 a2 ab2 m2 rst_sb vss vdd rst_s vdd vss dv_cell nf=1
Xc3 a2 m4 pq2 a3 ab3 m3 rst_sb vss vdd rst_s vdd vss dv_cell nf=1

* cell 4 is held with a = 1, m = 0 during reset. While bypassed its clock is gated off and it is parked
* at the end of its count, so that ext takes effect only at a division boundary and m4 = 1 stands in for it.
Xck4 ab3 extq ck4 vdd vss dv_nor2 nf=1
Xe4 extq rst_sb e4b vdd vss dv_nand2 nf=1
Xc4 ck4 vdd pq3 a4 ab4 m4 e4b rst_s e4b rst_s vdd vss dv_cell nf=1

* fb stretched to four input periods and retimed on ck1
Xs1 m1 ck1 s1b rst_sb vss vdd vss dv_tspc nf=1
Xs2 s1b ck1 s2 vdd rst_s vdd vss dv_tspc nf=1
Xs3 s2 ck1 s3b rst_sb vss vdd vss dv_tspc nf=1
Xon m1 s2 early vdd vss dv_nor2 nf=1
Xod early s1b s3b fbd vdd vss dv_nand3 nf=1
* the fb flop and driver are sized for the tdc stop input and the logic clock pin (about 2 fF)
Xfb fbd ck1 fbb rst_sb vss vdd vss dv_tspc nf=2
Xob fbb fb vdd vss dv_inv nf=3

Cw_inb inb vss {cwire*cscale}
Cw_ck1b ck1b vss {cwire*cscale}
Cw_ck1 ck1 vss {cwire*cscale}
Cw_rstb rstb vss {cwire*cscale}
Cw_rsb rsb vss {cwire*cscale}
Cw_rst_s rst_s vss {cwire*cscale}
Cw_rst_sb rst_sb vss {cwire*cscale}
Cw_capb capb vss {cwire*cscale}
Cw_cap cap vss {cwire*cscale}
Cw_p0b p0b vss {cwire*cscale}
Cw_p1b p1b vss {cwire*cscale}
Cw_p2b p2b vss {cwire*cscale}
Cw_p3b p3b vss {cwire*cscale}
Cw_extb extb vss {cwire*cscale}
Cw_pq0 pq0 vss {cwire*cscale}
Cw_pq1 pq1 vss {cwire*cscale}
Cw_pq2 pq2 vss {cwire*cscale}
Cw_pq3 pq3 vss {cwire*cscale}
Cw_extq extq vss {cwire*cscale}
Cw_a1 a1 vss {cwire*cscale}
Cw_ab1 ab1 vss {cwire*cscale}
Cw_m1 m1 vss {cwire*cscale}
Cw_a2 a2 vss {cwire*cscale}
Cw_ab2 ab2 vss {cwire*cscale}
Cw_m2 m2 vss {cwire*cscale}
Cw_a3 a3 vss {cwire*cscale}
Cw_ab3 ab3 vss {cwire*cscale}
Cw_m3 m3 vss {cwire*cscale}
Cw_ck4 ck4 vss {cwire*cscale}
Cw_e4b e4b vss {cwire*cscale}
Cw_a4 a4 vss {cwire*cscale}
Cw_ab4 ab4 vss {cwire*cscale}
Cw_m4 m4 vss {cwire*cscale}
Cw_s1b s1b vss {cwire*cscale}
Cw_s2 s2 vss {cwire*cscale}
Cw_s3b s3b vss {cwire*cscale}
Cw_early early vss {cwire*cscale}
Cw_fbd fbd vss {cwire*cscale}
Cw_fbb fbb vss {cwire*cscale}
.ends
