FALSAR convert: eight DC inputs through the whole converter

.include falsar_harness.spice

* the series-pair middle nodes of the array have no DC path of their own
.option rshunt=1e12

.include convert_inputs.spice

* a step of at most period/16; an 8th and a 40th give the same codes at the two corners that
* once stopped (make timestep-bounds)
.tran {period/40} {start+9*frame+2*period} 0 {period/16}

.control
* twice the configuration's xtrtol: a fifth less CPU time, top plates within 0.01 LSB
* (doc/design_notes.rst). ngspice reads it as the run starts, and it overrides .option trtol
set xtrtol=14
save v(sample) v(decp_buf) v(inp_src) v(inn_src) v(vref_src) v(vcm_src) v(vref) v(xcore.topp) v(xcore.topn) i(vvref) i(vvcm) i(vcu) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(sample) v(decp_buf) v(inp_src) v(inn_src) v(vref_src) v(vcm_src) v(vref) v(xcore.topp) v(xcore.topn) i(vvref) i(vvcm) i(vcu) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
