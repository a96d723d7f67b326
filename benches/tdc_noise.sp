tdc noise, reference receiver through 50 ohm and the first chain buffers at their switching bias
* Sparse, because KLU breaks .noise. Each stage's source holds it at its switching point for .op and
* .noise and gives it one rising edge in the transient, where the slopes are read.
.options method=trap
Vdd vdd 0 {{vdd}}
Vss vss 0 0

* reference receiver, loaded as at the top level
Vref source 0 dc {ref_bias} ac 1 pulse(0 {{vdd}} 100p 30p 30p 1970p 4000p)
Rref source refin {{50*rscale}}
Cpad refin 0 10f
Xrx refin ref vdd vss refrx
Xstart_set ref start_set vdd vss tdc_inv nfin=8
Xstart_clear ref start_clear vdd vss tdc_inv nfin=8
Xstop_clear ref stop_clear vdd vss tdc_inv nfin=8
Crt ref 0 5f
Xretime ref retime vdd vss tdc_inv nfin=4

* first x chain buffer, its tap loaded with the load fins and the comparator inputs of one x tap
Vx xin 0 dc {x_bias} ac 1 pulse(0 {{vdd}} 100p 60p 60p 1970p 4000p)
Xbx xin x1 vdd vss tdc_buf
Xcx x1 vdd vss tdc_load_x
{x_inputs}
Cw_x1 x1 vss {{cwire*cscale}}

* first y chain buffer, with the comparator inputs of one y tap
Vy yin 0 dc {y_bias} ac 1 pulse(0 {{vdd}} 100p 60p 60p 1970p 4000p)
Xby yin y1 vdd vss tdc_buf
Xcy y1 vdd vss tdc_load_y
{y_inputs}
Cw_y1 y1 vss {{cwire*cscale}}

{analysis}
