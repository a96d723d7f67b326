.subckt refrx in out vdd vss
Np1 mid in vdd vdd pmos_rvt l=20n nfin=6 asej={6*2.2e-16} adej={6*2.2e-16} psej={6*8.1e-8} pdej={6*8.1e-8} $ about 1 fF at the pad, far under 5 fF
Nn1 mid in vss vss nmos_rvt l=20n nfin=6 asej={6*2.2e-16} adej={6*2.2e-16} psej={6*8.1e-8} pdej={6*8.1e-8}
Np2 out mid vdd vdd pmos_rvt l=20n nfin=24 asej={24*2.2e-16} adej={24*2.2e-16} psej={24*8.1e-8} pdej={24*8.1e-8} $ drives tdc start and clear, retime d and the clock tree
Nn2 out mid vss vss nmos_rvt l=20n nfin=24 asej={24*2.2e-16} adej={24*2.2e-16} psej={24*8.1e-8} pdej={24*8.1e-8}
Cw_mid mid vss {cwire*cscale}
.ends
