* ring free run with charge kicks on its nodes
* the supply net is not called vdd, because ngspice reads a port named like a parameter as that parameter
Vdd supply 0 {{vdd}}
Ven en 0 pwl(0 0 {en_start} 0 {en_end} {{vdd}})
{codes}

Xdco band0 band1 band2 band3 band4
{fine_ports}
+ en out outb supply 0 dco

* the dco bench's loads, about 2 fF of divider, retime and output buffer inputs on each output
Cload_out out 0 {{2f*cscale}}
Cload_outb outb 0 {{2f*cscale}}
Cw_out out 0 {{cwire*cscale}}
Cw_outb outb 0 {{cwire*cscale}}

* kicks reach the ring nodes through their flattened names
{kicks}

.options method=trap klu rshunt=1e9
.control
tran {step} {stop} uic
wrdata {table} v(xdco.n1) v(xdco.n2) v(xdco.n3)
let tend = time[length(time)-1]
print tend
.endc
