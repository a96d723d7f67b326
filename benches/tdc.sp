tdc conversion, reference through the receiver and fb through a driver inverter
* Solved with KLU, because Sparse loses the operating point at ss, 0.665 V and -20 C although every node
* has a DC path there.
.options method=trap klu
Vdd vdd 0 {{vdd}}
Vss vss 0 0

* reference source and receiver
Vref source 0 pulse(0 {{vdd}} 100p 30p 30p 1970p 4000p)
Rref source refin 50
* Pad and routing capacitance. It also keeps trap from stalling on the 50 ohm node at ss and ff.
Cpad refin 0 10f
Xrx refin ref vdd vss refrx

* retime d and clock tree on ref
Crt ref 0 5f
Nrp rtb ref vdd vdd pmos_rvt l=20n nfin=4 asej={{4*2.2e-16}} adej={{4*2.2e-16}} psej={{4*8.1e-8}} pdej={{4*8.1e-8}}
Nrn rtb ref 0 0 nmos_rvt l=20n nfin=4 asej={{4*2.2e-16}} adej={{4*2.2e-16}} psej={{4*8.1e-8}} pdej={{4*8.1e-8}}

* fb driver
Vfb fbb 0 pulse({{vdd}} 0 {fb_delay} 20p 20p {fb_width} 4000p)
Nfp stop fbb vdd vdd pmos_rvt l=20n nfin=8 asej={{8*2.2e-16}} adej={{8*2.2e-16}} psej={{8*8.1e-8}} pdej={{8*8.1e-8}}
Nfn stop fbb 0 0 nmos_rvt l=20n nfin=8 asej={{8*2.2e-16}} adej={{8*2.2e-16}} psej={{8*8.1e-8}} pdej={{8*8.1e-8}}

* own supply so that the tdc power can be read
Vtdc tdcvdd 0 {{vdd}}
Xtdc ref stop ref {q} done tdcvdd vss {cell}

* capture register
{loads}
Cdone done 0 1f

.control
tran 1p {tstop} 0 {tmax}
let tend = time[length(time)-1]
print tend
wrdata {wave} {nodes}
.endc
