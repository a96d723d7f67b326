* dco tuning sweep
* the supply net must not be called vdd: on an instance line this long, ngspice reads a port named like a
* parameter as that parameter and leaves the port open
Vdd supply 0 {{vdd}}
Ven en 0 pwl(0 0 {en_start} 0 {en_end} {vdd})
{sources}

Xdco band0 band1 band2 band3 band4
{fine_ports}
+ en out outb supply 0 dco

* clock inputs of the divider, the retime flop and the output buffer, about 2 fF on each output
Cload_out out 0 {{2f*cscale}}
Cload_outb outb 0 {{2f*cscale}}
Cw_out out 0 {{cwire*cscale}}
Cw_outb outb 0 {{cwire*cscale}}

* rshunt gives the isolated capacitor nodes of open units a dc path
.options method=trap klu rshunt=1e9
.control
tran {step} {stop} uic
wrdata {table} v(out) i(vdd)
let tend = time[length(time)-1]
print tend
.endc
