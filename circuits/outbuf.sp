.subckt ob_inv a y vdd vss nf=1
Nn y a vss vss nmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
Np y a vdd vdd pmos_rvt l=20n nfin={nf} asej={nf*2.2e-16} adej={nf*2.2e-16} psej={nf*8.1e-8} pdej={nf*8.1e-8}
.ends

.subckt outbuf in out vdd vss
* taper of about 3 a stage from about 1 fF at the input
Xs1 in n1 vdd vss ob_inv nf=8
Xs2 n1 n2 vdd vss ob_inv nf=24
Xs3 n2 n3 vdd vss ob_inv nf=72
Xs4 n3 out vdd vss ob_inv nf=216
Cw_n1 n1 vss {cwire*cscale}
Cw_n2 n2 vss {cwire*cscale}
Cw_n3 n3 vss {cwire*cscale}
.ends
