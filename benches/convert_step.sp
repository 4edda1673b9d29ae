FALSAR convert_step: the convert deck with its step bound and length as parameters

.include falsar_harness.spice

* the series-pair middle nodes of the array have no DC path of their own
.option rshunt=1e12

.include convert_inputs.spice

* steps: the step bound as a fraction of the clock period
* conversions: 9 runs the convert deck's whole record, fewer a window from its start
.tran {period/40} {start+conversions*frame+2*period} 0 {period/steps}

.control
* twice the configuration's xtrtol: a fifth less CPU time, top plates within 0.01 LSB
* (doc/design_notes.rst). ngspice reads it as the run starts, and it overrides .option trtol
set xtrtol=14
save v(sample) v(decp_buf) v(inp_src) v(inn_src) v(vref_src) v(vcm_src) v(vref) v(xcore.topp) v(xcore.topn) i(vvref) i(vvcm) i(vcu) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(sample) v(decp_buf) v(inp_src) v(inn_src) v(vref_src) v(vcm_src) v(vref) v(xcore.topp) v(xcore.topn) i(vvref) i(vvcm) i(vcu) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
