* ring device noise at bias points of its cycle
* each ring node is held at its voltage at one phase of the free run, and the noise current of every
* device into the node is read through a 1 ohm transresistance
* the supply net is not called vdd, as in the dco bench
Vdd supply 0 {{vdd}}
Ven en 0 {{vdd}}
{codes}

Xdco band0 band1 band2 band3 band4
{fine_ports}
+ en out outb supply 0 dco

* the dco bench's loads
Cload_out out 0 {{2f*cscale}}
Cload_outb outb 0 {{2f*cscale}}
Cw_out out 0 {{cwire*cscale}}
Cw_outb outb 0 {{cwire*cscale}}

* node holders, outside the ip
Vforce1 force1 0 dc 0 ac 1
Vsense1 xdco.n1 force1 0
Hsense1 sense1 0 Vsense1 1
Vforce2 force2 0 dc 0 ac 0
Vsense2 xdco.n2 force2 0
Hsense2 sense2 0 Vsense2 1
Vforce3 force3 0 dc 0 ac 0
Vsense3 xdco.n3 force3 0
Hsense3 sense3 0 Vsense3 1

* no klu: it breaks .noise
.options rshunt=1e9
.control
set sqrnoise
{points}
.endc
