.subckt tdc_inv a y vdd vss nfin=4
Np y a vdd vdd pmos_rvt l=20n nfin={nfin} asej={nfin*2.2e-16} adej={nfin*2.2e-16} psej={nfin*8.1e-8} pdej={nfin*8.1e-8}
Nn y a vss vss nmos_rvt l=20n nfin={nfin} asej={nfin*2.2e-16} adej={nfin*2.2e-16} psej={nfin*8.1e-8} pdej={nfin*8.1e-8}
.ends

* Chain buffer, shared by both chains so that only the tap loads set tx and ty. It is sized for matching,
* not speed, because a row wrap sums thirteen stage delays. The first inverter's nmos switches on the slow
* tap edge of the stage before, so its threshold moves the stage delay most (about 0.24 ps/mV). At 192
* fins it alone gave 0.22 ps of the 0.27 ps stage sigma at tt, so it has four times the fins of the other
* devices. Its gate is small beside the tap load, which was cut to match. The stage sigma is now 0.21 ps
* (x) and 0.19 ps (y) at tt, about 0.03 LSB (tdc_mismatch bench).
.subckt tdc_buf a y vdd vss
Np1 m a vdd vdd pmos_rvt l=20n nfin=96 asej={96*2.2e-16} adej={96*2.2e-16} psej={96*8.1e-8} pdej={96*8.1e-8}
Nn1 m a vss vss nmos_rvt l=20n nfin=768 asej={768*2.2e-16} adej={768*2.2e-16} psej={768*8.1e-8} pdej={768*8.1e-8} $ falling m starts every rising tap
Np2 y m vdd vdd pmos_rvt l=20n nfin=192 asej={192*2.2e-16} adej={192*2.2e-16} psej={192*8.1e-8} pdej={192*8.1e-8} $ charges the tap load
Nn2 y m vss vss nmos_rvt l=20n nfin=192 asej={192*2.2e-16} adej={192*2.2e-16} psej={192*8.1e-8} pdej={192*8.1e-8} $ the falling tap edge must clear all sixteen x stages while ref is low
Cw_m m vss {cwire*cscale}
.ends

* Input stage, out = clear and (set or out). The output inverter stays at 8 fins although it drives the
* first chain buffer (about 60 ps edges at tt). At 24 fins the operating point failed at ff.
.subckt tdc_stretch set clear out vdd vss
Np1 ob clear vdd vdd pmos_rvt l=20n nfin=8 asej={8*2.2e-16} adej={8*2.2e-16} psej={8*8.1e-8} pdej={8*8.1e-8}
Np2 ob set pm vdd pmos_rvt l=20n nfin=8 asej={8*2.2e-16} adej={8*2.2e-16} psej={8*8.1e-8} pdej={8*8.1e-8}
Np3 pm out vdd vdd pmos_rvt l=20n nfin=8 asej={8*2.2e-16} adej={8*2.2e-16} psej={8*8.1e-8} pdej={8*8.1e-8}
Nn1 ob set nm vss nmos_rvt l=20n nfin=8 asej={8*2.2e-16} adej={8*2.2e-16} psej={8*8.1e-8} pdej={8*8.1e-8}
Nn2 ob out nm vss nmos_rvt l=20n nfin=8 asej={8*2.2e-16} adej={8*2.2e-16} psej={8*8.1e-8} pdej={8*8.1e-8}
Nn3 nm clear vss vss nmos_rvt l=20n nfin=8 asej={8*2.2e-16} adej={8*2.2e-16} psej={8*8.1e-8} pdej={8*8.1e-8}
Np4 out ob vdd vdd pmos_rvt l=20n nfin=8 asej={8*2.2e-16} adej={8*2.2e-16} psej={8*8.1e-8} pdej={8*8.1e-8}
Nn4 out ob vss vss nmos_rvt l=20n nfin=8 asej={8*2.2e-16} adej={8*2.2e-16} psej={8*8.1e-8} pdej={8*8.1e-8}
Cw_ob ob vss {cwire*cscale}
Cw_pm pm vss {cwire*cscale}
Cw_nm nm vss {cwire*cscale}
.ends

* The feedback drives the nmos next to the output and the chain input the one next to ground. Wired the
* other way, the first-cut chain (capacitor tap loads, tt) dropped its x stage delay from 96.45 to
* 95.81 ps along the chain as comparators flipped, against a spread of 0.17 ps in this wiring.
* The input nmos n2 sets the comparator offset (about 0.22 ps/mV at tt, every other device under
* 0.011 ps/mV). At 32 fins it gave 0.70 ps of offset sigma, 0.10 LSB, which with the chains predicted a
* worst DNL near 0.55 LSB over the 20 mismatch seeds. At 128 fins the comparator sigma is 0.43 ps
* (0.06 LSB) and the prediction about 0.35 LSB.
.subckt tdc_nand in fb y vdd vss
Np1 y in vdd vdd pmos_rvt l=20n nfin=8 asej={8*2.2e-16} adej={8*2.2e-16} psej={8*8.1e-8} pdej={8*8.1e-8}
Np2 y fb vdd vdd pmos_rvt l=20n nfin=4 asej={4*2.2e-16} adej={4*2.2e-16} psej={4*8.1e-8} pdej={4*8.1e-8}
Nn1 y fb s vss nmos_rvt l=20n nfin=8 asej={8*2.2e-16} adej={8*2.2e-16} psej={8*8.1e-8} pdej={8*8.1e-8}
Nn2 s in vss vss nmos_rvt l=20n nfin=128 asej={128*2.2e-16} adej={128*2.2e-16} psej={128*8.1e-8} pdej={128*8.1e-8} $ sets the comparator offset
Cw_s s vss {cwire*cscale}
.ends

* Tap loads are nmos gates, so that the load tracks the drive over corners instead of taking the passive
* spread. Drain and source both sit on vss. A drain on its own node took channel charge at every falling
* tap and held about -56 mV, so after the first conversion the mid-range thresholds sat about 6.5 ps
* lower than measured from the operating point.
.subckt tdc_load_x a vdd vss
Nn vss a vss vss nmos_rvt l=20n nfin=24540 asej={24540*2.2e-16} adej={24540*2.2e-16} psej={24540*8.1e-8} pdej={24540*8.1e-8}
.ends

.subckt tdc_load_y a vdd vss
Nn vss a vss vss nmos_rvt l=20n nfin=18914 asej={18914*2.2e-16} adej={18914*2.2e-16} psej={18914*8.1e-8} pdej={18914*8.1e-8}
.ends

* nand set-reset comparator, q high when x rose before y
.subckt tdc_latch x y q vdd vss
Xa x nb na vdd vss tdc_nand
Xb y na nb vdd vss tdc_nand
Xq na q vdd vss tdc_inv nfin=4
Xqb nb qb vdd vss tdc_inv nfin=4
Cw_na na vss {cwire*cscale}
Cw_nb nb vss {cwire*cscale}
Cw_qb qb vss {cwire*cscale}
.ends

* Dummies on the unused points, so every x tap sees 8 comparators and every y tap 15. Below the
* diagonal x always comes first and past code 64 y always does. The nand that decides has its feedback
* tied high, and the other nand takes its feedback from it, so the dummy can't regenerate but charges
* the inner node of each input stack as a comparator does. Dummies that could regenerate flipped together
* while the chains fell and stopped the transient at a 5 ps step. With the second feedback tied low, the
* inner node never charged, the taps with more late dummies were lighter, and the stage delay fell by
* 0.5 ps along each chain.
.subckt tdc_dummy_early x y vdd vss
Xa x vdd na vdd vss tdc_nand
Xb y na nb vdd vss tdc_nand
Xq na q vdd vss tdc_inv nfin=4
Xqb nb qb vdd vss tdc_inv nfin=4
Cw_na na vss {cwire*cscale}
Cw_nb nb vss {cwire*cscale}
Cw_q q vss {cwire*cscale}
Cw_qb qb vss {cwire*cscale}
.ends

.subckt tdc_dummy_late x y vdd vss
Xa x nb na vdd vss tdc_nand
Xb y vdd nb vdd vss tdc_nand
Xq na q vdd vss tdc_inv nfin=4
Xqb nb qb vdd vss tdc_inv nfin=4
Cw_na na vss {cwire*cscale}
Cw_nb nb vss {cwire*cscale}
Cw_q q vss {cwire*cscale}
Cw_qb qb vss {cwire*cscale}
.ends

.subckt tdc start stop clear q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 done vdd vss

* Both chains start from the same stage. On the y side it holds a short fb until clear falls, on the
* x side it only matches the delay, since start and clear are the same net (ref) at the top level.
Xfx start clear x0 vdd vss tdc_stretch
Xfy stop clear y0 vdd vss tdc_stretch
Cw_x0 x0 vss {cwire*cscale}
Cw_y0 y0 vss {cwire*cscale}

* The load fins are in the ratio (8D - t0):(7D - t0), not 8:7, because of the buffer's own delay t0
* and the comparator inputs on each tap. They set tx = 57.91 ps and ty = 50.72 ps at tt, eight and
* seven times the 7.24 ps step (tdc bench).

* x chain
Xbx1 x0 x1 vdd vss tdc_buf
Xbx2 x1 x2 vdd vss tdc_buf
Xbx3 x2 x3 vdd vss tdc_buf
Xbx4 x3 x4 vdd vss tdc_buf
Xbx5 x4 x5 vdd vss tdc_buf
Xbx6 x5 x6 vdd vss tdc_buf
Xbx7 x6 x7 vdd vss tdc_buf
Xbx8 x7 x8 vdd vss tdc_buf
Xbx9 x8 x9 vdd vss tdc_buf
Xbx10 x9 x10 vdd vss tdc_buf
Xbx11 x10 x11 vdd vss tdc_buf
Xbx12 x11 x12 vdd vss tdc_buf
Xbx13 x12 x13 vdd vss tdc_buf
Xbx14 x13 x14 vdd vss tdc_buf
Xbx15 x14 x15 vdd vss tdc_buf
Xbx16 x15 xend vdd vss tdc_buf
Xcx1 x1 vdd vss tdc_load_x
Xcx2 x2 vdd vss tdc_load_x
Xcx3 x3 vdd vss tdc_load_x
Xcx4 x4 vdd vss tdc_load_x
Xcx5 x5 vdd vss tdc_load_x
Xcx6 x6 vdd vss tdc_load_x
Xcx7 x7 vdd vss tdc_load_x
Xcx8 x8 vdd vss tdc_load_x
Xcx9 x9 vdd vss tdc_load_x
Xcx10 x10 vdd vss tdc_load_x
Xcx11 x11 vdd vss tdc_load_x
Xcx12 x12 vdd vss tdc_load_x
Xcx13 x13 vdd vss tdc_load_x
Xcx14 x14 vdd vss tdc_load_x
Xcx15 x15 vdd vss tdc_load_x
Cw_x1 x1 vss {cwire*cscale}
Cw_x2 x2 vss {cwire*cscale}
Cw_x3 x3 vss {cwire*cscale}
Cw_x4 x4 vss {cwire*cscale}
Cw_x5 x5 vss {cwire*cscale}
Cw_x6 x6 vss {cwire*cscale}
Cw_x7 x7 vss {cwire*cscale}
Cw_x8 x8 vss {cwire*cscale}
Cw_x9 x9 vss {cwire*cscale}
Cw_x10 x10 vss {cwire*cscale}
Cw_x11 x11 vss {cwire*cscale}
Cw_x12 x12 vss {cwire*cscale}
Cw_x13 x13 vss {cwire*cscale}
Cw_x14 x14 vss {cwire*cscale}
Cw_x15 x15 vss {cwire*cscale}
Cw_xend xend vss {cwire*cscale}

* y chain
Xby1 y0 y1 vdd vss tdc_buf
Xby2 y1 y2 vdd vss tdc_buf
Xby3 y2 y3 vdd vss tdc_buf
Xby4 y3 y4 vdd vss tdc_buf
Xby5 y4 y5 vdd vss tdc_buf
Xby6 y5 y6 vdd vss tdc_buf
Xby7 y6 y7 vdd vss tdc_buf
Xby8 y7 y8 vdd vss tdc_buf
Xby9 y8 yend vdd vss tdc_buf
Xcy1 y1 vdd vss tdc_load_y
Xcy2 y2 vdd vss tdc_load_y
Xcy3 y3 vdd vss tdc_load_y
Xcy4 y4 vdd vss tdc_load_y
Xcy5 y5 vdd vss tdc_load_y
Xcy6 y6 vdd vss tdc_load_y
Xcy7 y7 vdd vss tdc_load_y
Xcy8 y8 vdd vss tdc_load_y
Cw_y1 y1 vss {cwire*cscale}
Cw_y2 y2 vss {cwire*cscale}
Cw_y3 y3 vss {cwire*cscale}
Cw_y4 y4 vss {cwire*cscale}
Cw_y5 y5 vss {cwire*cscale}
Cw_y6 y6 vss {cwire*cscale}
Cw_y7 y7 vss {cwire*cscale}
Cw_y8 y8 vss {cwire*cscale}
Cw_yend yend vss {cwire*cscale}

* done from the y chain's end element, which is loaded as a y tap. The comparators of row 8 decide as
* y8 rises, and with the end element unloaded done came only 12 ps after one of them that was half a
* step from its threshold (tt). The load puts one y stage between them.
Xcyend yend vdd vss tdc_load_y
Xd1 yend doneb vdd vss tdc_inv nfin=4
Xd2 doneb done vdd vss tdc_inv nfin=4
Cw_doneb doneb vss {cwire*cscale}

* comparator plane, code k = j + 8c on port q(k-1) at x tap j + c, y tap j
Xl1_1 x1 y1 q0 vdd vss tdc_latch
Xl2_1 x2 y1 q8 vdd vss tdc_latch
Xl3_1 x3 y1 q16 vdd vss tdc_latch
Xl4_1 x4 y1 q24 vdd vss tdc_latch
Xl5_1 x5 y1 q32 vdd vss tdc_latch
Xl6_1 x6 y1 q40 vdd vss tdc_latch
Xl7_1 x7 y1 q48 vdd vss tdc_latch
Xl8_1 x8 y1 q56 vdd vss tdc_latch
Xd9_1 x9 y1 vdd vss tdc_dummy_late
Xd10_1 x10 y1 vdd vss tdc_dummy_late
Xd11_1 x11 y1 vdd vss tdc_dummy_late
Xd12_1 x12 y1 vdd vss tdc_dummy_late
Xd13_1 x13 y1 vdd vss tdc_dummy_late
Xd14_1 x14 y1 vdd vss tdc_dummy_late
Xd15_1 x15 y1 vdd vss tdc_dummy_late
Xd1_2 x1 y2 vdd vss tdc_dummy_early
Xl2_2 x2 y2 q1 vdd vss tdc_latch
Xl3_2 x3 y2 q9 vdd vss tdc_latch
Xl4_2 x4 y2 q17 vdd vss tdc_latch
Xl5_2 x5 y2 q25 vdd vss tdc_latch
Xl6_2 x6 y2 q33 vdd vss tdc_latch
Xl7_2 x7 y2 q41 vdd vss tdc_latch
Xl8_2 x8 y2 q49 vdd vss tdc_latch
Xl9_2 x9 y2 q57 vdd vss tdc_latch
Xd10_2 x10 y2 vdd vss tdc_dummy_late
Xd11_2 x11 y2 vdd vss tdc_dummy_late
Xd12_2 x12 y2 vdd vss tdc_dummy_late
Xd13_2 x13 y2 vdd vss tdc_dummy_late
Xd14_2 x14 y2 vdd vss tdc_dummy_late
Xd15_2 x15 y2 vdd vss tdc_dummy_late
Xd1_3 x1 y3 vdd vss tdc_dummy_early
Xd2_3 x2 y3 vdd vss tdc_dummy_early
Xl3_3 x3 y3 q2 vdd vss tdc_latch
Xl4_3 x4 y3 q10 vdd vss tdc_latch
Xl5_3 x5 y3 q18 vdd vss tdc_latch
Xl6_3 x6 y3 q26 vdd vss tdc_latch
Xl7_3 x7 y3 q34 vdd vss tdc_latch
Xl8_3 x8 y3 q42 vdd vss tdc_latch
Xl9_3 x9 y3 q50 vdd vss tdc_latch
Xl10_3 x10 y3 q58 vdd vss tdc_latch
Xd11_3 x11 y3 vdd vss tdc_dummy_late
Xd12_3 x12 y3 vdd vss tdc_dummy_late
Xd13_3 x13 y3 vdd vss tdc_dummy_late
Xd14_3 x14 y3 vdd vss tdc_dummy_late
Xd15_3 x15 y3 vdd vss tdc_dummy_late
Xd1_4 x1 y4 vdd vss tdc_dummy_early
Xd2_4 x2 y4 vdd vss tdc_dummy_early
Xd3_4 x3 y4 vdd vss tdc_dummy_early
Xl4_4 x4 y4 q3 vdd vss tdc_latch
Xl5_4 x5 y4 q11 vdd vss tdc_latch
Xl6_4 x6 y4 q19 vdd vss tdc_latch
Xl7_4 x7 y4 q27 vdd vss tdc_latch
Xl8_4 x8 y4 q35 vdd vss tdc_latch
Xl9_4 x9 y4 q43 vdd vss tdc_latch
Xl10_4 x10 y4 q51 vdd vss tdc_latch
Xl11_4 x11 y4 q59 vdd vss tdc_latch
Xd12_4 x12 y4 vdd vss tdc_dummy_late
Xd13_4 x13 y4 vdd vss tdc_dummy_late
Xd14_4 x14 y4 vdd vss tdc_dummy_late
Xd15_4 x15 y4 vdd vss tdc_dummy_late
Xd1_5 x1 y5 vdd vss tdc_dummy_early
Xd2_5 x2 y5 vdd vss tdc_dummy_early
Xd3_5 x3 y5 vdd vss tdc_dummy_early
Xd4_5 x4 y5 vdd vss tdc_dummy_early
Xl5_5 x5 y5 q4 vdd vss tdc_latch
Xl6_5 x6 y5 q12 vdd vss tdc_latch
Xl7_5 x7 y5 q20 vdd vss tdc_latch
Xl8_5 x8 y5 q28 vdd vss tdc_latch
Xl9_5 x9 y5 q36 vdd vss tdc_latch
Xl10_5 x10 y5 q44 vdd vss tdc_latch
Xl11_5 x11 y5 q52 vdd vss tdc_latch
Xl12_5 x12 y5 q60 vdd vss tdc_latch
Xd13_5 x13 y5 vdd vss tdc_dummy_late
Xd14_5 x14 y5 vdd vss tdc_dummy_late
Xd15_5 x15 y5 vdd vss tdc_dummy_late
Xd1_6 x1 y6 vdd vss tdc_dummy_early
Xd2_6 x2 y6 vdd vss tdc_dummy_early
Xd3_6 x3 y6 vdd vss tdc_dummy_early
Xd4_6 x4 y6 vdd vss tdc_dummy_early
Xd5_6 x5 y6 vdd vss tdc_dummy_early
Xl6_6 x6 y6 q5 vdd vss tdc_latch
Xl7_6 x7 y6 q13 vdd vss tdc_latch
Xl8_6 x8 y6 q21 vdd vss tdc_latch
Xl9_6 x9 y6 q29 vdd vss tdc_latch
Xl10_6 x10 y6 q37 vdd vss tdc_latch
Xl11_6 x11 y6 q45 vdd vss tdc_latch
Xl12_6 x12 y6 q53 vdd vss tdc_latch
Xl13_6 x13 y6 q61 vdd vss tdc_latch
Xd14_6 x14 y6 vdd vss tdc_dummy_late
Xd15_6 x15 y6 vdd vss tdc_dummy_late
Xd1_7 x1 y7 vdd vss tdc_dummy_early
Xd2_7 x2 y7 vdd vss tdc_dummy_early
Xd3_7 x3 y7 vdd vss tdc_dummy_early
Xd4_7 x4 y7 vdd vss tdc_dummy_early
Xd5_7 x5 y7 vdd vss tdc_dummy_early
Xd6_7 x6 y7 vdd vss tdc_dummy_early
Xl7_7 x7 y7 q6 vdd vss tdc_latch
Xl8_7 x8 y7 q14 vdd vss tdc_latch
Xl9_7 x9 y7 q22 vdd vss tdc_latch
Xl10_7 x10 y7 q30 vdd vss tdc_latch
Xl11_7 x11 y7 q38 vdd vss tdc_latch
Xl12_7 x12 y7 q46 vdd vss tdc_latch
Xl13_7 x13 y7 q54 vdd vss tdc_latch
Xl14_7 x14 y7 q62 vdd vss tdc_latch
Xd15_7 x15 y7 vdd vss tdc_dummy_late
Xd1_8 x1 y8 vdd vss tdc_dummy_early
Xd2_8 x2 y8 vdd vss tdc_dummy_early
Xd3_8 x3 y8 vdd vss tdc_dummy_early
Xd4_8 x4 y8 vdd vss tdc_dummy_early
Xd5_8 x5 y8 vdd vss tdc_dummy_early
Xd6_8 x6 y8 vdd vss tdc_dummy_early
Xd7_8 x7 y8 vdd vss tdc_dummy_early
Xl8_8 x8 y8 q7 vdd vss tdc_latch
Xl9_8 x9 y8 q15 vdd vss tdc_latch
Xl10_8 x10 y8 q23 vdd vss tdc_latch
Xl11_8 x11 y8 q31 vdd vss tdc_latch
Xl12_8 x12 y8 q39 vdd vss tdc_latch
Xl13_8 x13 y8 q47 vdd vss tdc_latch
Xl14_8 x14 y8 q55 vdd vss tdc_latch
Xl15_8 x15 y8 q63 vdd vss tdc_latch
.ends
