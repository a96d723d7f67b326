.subckt refrx in out vdd vss
Np1 mid in vdd vdd pmos_rvt l=20n nfin=6 $ about 1 fF at the pad, far under 5 fF
Nn1 mid in vss vss nmos_rvt l=20n nfin=6
Np2 out mid vdd vdd pmos_rvt l=20n nfin=24 $ drives tdc start and clear, retime d and the clock tree
Nn2 out mid vss vss nmos_rvt l=20n nfin=24
Cw_mid mid vss {cwire*cscale}
.ends
