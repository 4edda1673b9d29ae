FALSAR timestep_case: the convert deck up to a given time, every node saved over its last stretch

.include falsar_harness.spice

* the series-pair middle nodes of the array have no DC path of their own
.option rshunt=1e12

.include convert_inputs.spice

* stop_us: end of the run; window_ns: the stretch before it that is written out
.tran {period/40} {stop_us*1u} {stop_us*1u-window_ns*1n} {period/steps}

.control
* twice the configuration's xtrtol: a fifth less CPU time, top plates within 0.01 LSB
* (doc/design_notes.rst). ngspice reads it as the run starts, and it overrides .option trtol
set xtrtol=14
save all
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata timestep_case.dat v(clk) v(rst_n) v(clkc) v(sample) v(xcore.xcompare.clkb) v(xcore.xcompare.dp) v(xcore.xcompare.dn) v(xcore.xcompare.xp) v(xcore.xcompare.xn) v(xcore.xcompare.dpb) v(xcore.xcompare.dnb) v(xcore.xcompare.done) v(xcore.xcompare.cut) v(xcore.xcompare.tail) v(decp) v(decn) v(decp_buf) v(decn_buf)
write timestep_case.raw
let reached = time[length(time) - 1]
print reached
.endc
.end
