.subckt dv_inv a y vdd vss nf=1
Nn y a vss vss nmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Np y a vdd vdd pmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
.ends

.subckt dv_nand2 a b y vdd vss nf=1
Nna y a mid vss nmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Nnb mid b vss vss nmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Npa y a vdd vdd pmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Npb y b vdd vdd pmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Cw_mid mid vss {cwire*cscale}
.ends

.subckt dv_nor2 a b y vdd vss nf=1
Nna y a vss vss nmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Nnb y b vss vss nmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Npa mid a vdd vdd pmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Npb y b mid vdd pmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Cw_mid mid vss {cwire*cscale}
.ends

.subckt dv_nand3 a b c y vdd vss nf=1
Nna y a mid1 vss nmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Nnb mid1 b mid2 vss nmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Nnc mid2 c vss vss nmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Npa y a vdd vdd pmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Npb y b vdd vdd pmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Npc y c vdd vdd pmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Cw_mid1 mid1 vss {cwire*cscale}
Cw_mid2 mid2 vss {cwire*cscale}
.ends

* y = not(a and b or c)
.subckt dv_aoi21 a b c y vdd vss nf=1
Nna y a mid vss nmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Nnb mid b vss vss nmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Nnc y c vss vss nmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Npa top a vdd vdd pmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Npb top b vdd vdd pmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Npc y c top vdd pmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Cw_mid mid vss {cwire*cscale}
Cw_top top vss {cwire*cscale}
.ends

* tspc flop, qb = not d at the rising clock edge
* setb and clr force qb only while clk is held low, so they never fight the output stage
.subckt dv_tspc d clk qb setb clr vdd vss nf=1
Npd s1 d vdd vdd pmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Npc1 n1 clk s1 vdd pmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Nnd n1 d vss vss nmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Npc2 n2 clk vdd vdd pmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Nnn n2 n1 s2 vss nmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Nnc2 s2 clk vss vss nmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Npo qb n2 vdd vdd pmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Nnc3 qb clk s3 vss nmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Nno s3 n2 vss vss nmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Nps qb setb vdd vdd pmos_rvt l=20n nfin=1 asej={1*2.2e-16} adej={1*2.2e-16} psej={1*8.1e-8} pdej={1*8.1e-8}
Nnr qb clr vss vss nmos_rvt l=20n nfin=1 asej={1*2.2e-16} adej={1*2.2e-16} psej={1*8.1e-8} pdej={1*8.1e-8}
Cw_s1 s1 vss {cwire*cscale}
Cw_n1 n1 vss {cwire*cscale}
Cw_n2 n2 vss {cwire*cscale}
Cw_s2 s2 vss {cwire*cscale}
Cw_s3 s3 vss {cwire*cscale}
.ends

* inverter that drives y only while en is high
.subckt dv_tinv a en enb y vdd vss nf=1
Nn1 y en mn vss nmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Nn2 mn a vss vss nmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Np1 y enb mp vdd pmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Np2 mp a vdd vdd pmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Cw_mn mn vss {cwire*cscale}
Cw_mp mp vss {cwire*cscale}
.ends

* static master-slave flop, q = d at the rising ck edge. Both latches close into a clocked feedback
* inverter, so q holds through a stopped clock of any length.
.subckt dv_sff d ck ckb q vdd vss
* master, transparent while ck is low. One fin each, because p is stable long before the capture.
Nmn d ckb m vss nmos_rvt l=20n nfin=1 asej={1*2.2e-16} adej={1*2.2e-16} psej={1*8.1e-8} pdej={1*8.1e-8}
Nmp d ck m vdd pmos_rvt l=20n nfin=1 asej={1*2.2e-16} adej={1*2.2e-16} psej={1*8.1e-8} pdej={1*8.1e-8}
Xmi m mb vdd vss dv_inv nf=1
Xmf mb ck ckb m vdd vss dv_tinv nf=1
* slave, transparent while ck is high. The pass gate has two fins so s flips well inside the shortest
* capture pulse (about one input period) at ss.
Nsn mb ck s vss nmos_rvt l=20n nfin=2 asej={2*2.2e-16} adej={2*2.2e-16} psej={2*8.1e-8} pdej={2*8.1e-8}
Nsp mb ckb s vdd pmos_rvt l=20n nfin=2 asej={2*2.2e-16} adej={2*2.2e-16} psej={2*8.1e-8} pdej={2*8.1e-8}
Xsi s sb vdd vss dv_inv nf=1
Xsf sb ckb ck s vdd vss dv_tinv nf=1
* two fins for the p input of cell 1 (about 0.5 fF with the wire)
Xq s q vdd vss dv_inv nf=2
Cw_m m vss {cwire*cscale}
Cw_mb mb vss {cwire*cscale}
Cw_s s vss {cwire*cscale}
Cw_sb sb vss {cwire*cscale}
.ends

* fb output stage, also placed ahead of the tdc's stop input in the settling run
* 8 fins, the driver the tdc's thresholds are measured with. With 3 fins the stop edge at ss came late
* enough that a comparator near its threshold settled after done.
.subckt dv_fbout fbb fb vdd vss
Xob fbb fb vdd vss dv_inv nf=8
.ends

* one 2/3 cell: a' = not(a or m and p), m' = a and x
* nm sizes the m nand and flop apart from the a path
.subckt dv_cell clk x p a ab m aset_b aclr mset_b mclr vdd vss nf=1 nm=1
Xda m p a da vdd vss dv_aoi21 nf={nf}
Xfa da clk ab aset_b aclr vdd vss dv_tspc nf={nf}
Xia ab a vdd vss dv_inv nf={2*nf}
Xdm a x dm vdd vss dv_nand2 nf={nm}
Xfm dm clk m mset_b mclr vdd vss dv_tspc nf={nm}
Cw_da da vss {cwire*cscale}
Cw_dm dm vss {cwire*cscale}
.ends

.subckt divider in p0 p1 p2 p3 ext rst fb vdd vss

* input and clock gate
* eight gate fins on in (about 0.5 fF)
Xinb in inb vdd vss dv_inv nf=1
Xgate in rsb ck1b vdd vss dv_nand2 nf=3
* ck1 carries about 44 clock fins (cell 1 and the fb flops), so a fanout of about 4
Xck1 ck1b ck1 vdd vss dv_inv nf=6

* reset: the gate closes at once and opens on a falling input edge, so the first counted edge is a whole one
* rsb drives the gate itself. Through the set and clear drivers it arrived after the next rising edge at ss
* with doubled wire loads, and the first pulse was cut to a runt. rst clears rsb directly, and while in is
* low the flop's output stage can hold rsb up against the clear until in rises.
* set and clear follow rst and are released while ck1 is still held low
Xrsi rst rstb vdd vss dv_inv nf=2
Xrsf rst inb rsb vdd rst vdd vss dv_tspc nf=2
Xrsn rstb rst_s vdd vss dv_inv nf=2
Xrsp rst_s rst_sb vdd vss dv_inv nf=2

* modulus capture when a1 and m2 are both high, one input period before m1 rises and two before cell 1
* uses p0. Clocking it from m1 left a single period for m1, cap, pq0 and cell 1's setup, and a rising
* p0 (16 to 15) arrived late at ss and ff with junction capacitance. a1 and m2 overlap again for a
* moment when m2 falls after the next a1 edge, and that second capture is harmless because p only
* changes after fb falls.
Xcki a1 m2 capb vdd vss dv_nand2 nf=2
Xck capb cap vdd vss dv_inv nf=4
* the capture flops are static, so p, ext and the held cells agree after a hold of any length
Xckn cap capn vdd vss dv_inv nf=4
Xpq0 p0 cap capn pq0 vdd vss dv_sff
Xpq1 p1 cap capn pq1 vdd vss dv_sff
Xpq2 p2 cap capn pq2 vdd vss dv_sff
Xpq3 p3 cap capn pq3 vdd vss dv_sff
Xpqe ext cap capn extq vdd vss dv_sff

* cells 1 to 3, held with a = m = 0 during reset
* m2 must pass from the rising a1 through cell 2 into cell 1's m flop within one input period, so cells 1
* and 2 are sized up and cell 2's m flop most. Cells 3 and 4 have two input periods or more.
Xc1 ck1 m2 pq0 a1 ab1 m1 rst_sb vss vdd rst_s vdd vss dv_cell nf=3 nm=3
Xc2 a1 m3 pq1 a2 ab2 m2 rst_sb vss vdd rst_s vdd vss dv_cell nf=2 nm=4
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
* the fb flop drives the 8-fin output stage (about 1 fF of gate), which drives the tdc stop input and the
* logic clock pin (about 2 fF)
Xfb fbd ck1 fbb rst_sb vss vdd vss dv_tspc nf=3
Xob fbb fb vdd vss dv_fbout

Cw_inb inb vss {cwire*cscale}
Cw_ck1b ck1b vss {cwire*cscale}
Cw_ck1 ck1 vss {cwire*cscale}
Cw_rstb rstb vss {cwire*cscale}
Cw_rsb rsb vss {cwire*cscale}
Cw_rst_s rst_s vss {cwire*cscale}
Cw_rst_sb rst_sb vss {cwire*cscale}
Cw_capb capb vss {cwire*cscale}
Cw_cap cap vss {cwire*cscale}
Cw_capn capn vss {cwire*cscale}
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
