FALSAR convert: eight DC inputs through the whole converter

.param period = {625n - 562.5n*fast}
.param start = {3.5*period}
.param frame = {16*period}
.param halfspan = {0.5*vref}

* supplies and references
vvdd vdd 0 {vdd}
vvref vref_src 0 {vref}
rvref vref_src vref 50
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 50
vfast fast 0 {fast*vdd}

* clock and reset
vclk clk_src 0 pulse(0 {vdd} {0.5*period} 1n 1n {0.5*period-1n} {period})
rclk clk_src clk 50
vrst rst_n 0 pwl(0 0 {2*period} 0 {2*period+1n} {vdd})

* inputs: a settling conversion, then -0.90 -0.60 -0.25 -0.004 +0.004 +0.30 +0.65 +0.90 of VREF,
* each stepped 2 ns into the cycle 0 of its conversion so that it settles while sampled
vinp inp_src 0 pwl(0 {vcm-0.90*halfspan}
+ {start+2*frame+2n} {vcm-0.90*halfspan} {start+2*frame+3n} {vcm-0.60*halfspan}
+ {start+3*frame+2n} {vcm-0.60*halfspan} {start+3*frame+3n} {vcm-0.25*halfspan}
+ {start+4*frame+2n} {vcm-0.25*halfspan} {start+4*frame+3n} {vcm-0.004*halfspan}
+ {start+5*frame+2n} {vcm-0.004*halfspan} {start+5*frame+3n} {vcm+0.004*halfspan}
+ {start+6*frame+2n} {vcm+0.004*halfspan} {start+6*frame+3n} {vcm+0.30*halfspan}
+ {start+7*frame+2n} {vcm+0.30*halfspan} {start+7*frame+3n} {vcm+0.65*halfspan}
+ {start+8*frame+2n} {vcm+0.65*halfspan} {start+8*frame+3n} {vcm+0.90*halfspan})
vinn inn_src 0 pwl(0 {vcm+0.90*halfspan}
+ {start+2*frame+2n} {vcm+0.90*halfspan} {start+2*frame+3n} {vcm+0.60*halfspan}
+ {start+3*frame+2n} {vcm+0.60*halfspan} {start+3*frame+3n} {vcm+0.25*halfspan}
+ {start+4*frame+2n} {vcm+0.25*halfspan} {start+4*frame+3n} {vcm+0.004*halfspan}
+ {start+5*frame+2n} {vcm+0.004*halfspan} {start+5*frame+3n} {vcm-0.004*halfspan}
+ {start+6*frame+2n} {vcm-0.004*halfspan} {start+6*frame+3n} {vcm-0.30*halfspan}
+ {start+7*frame+2n} {vcm-0.30*halfspan} {start+7*frame+3n} {vcm-0.65*halfspan}
+ {start+8*frame+2n} {vcm-0.65*halfspan} {start+8*frame+3n} {vcm-0.90*halfspan})
rinp inp_src vip 500
rinn inn_src vin 500

.include falsar_harness.spice

* unit capacitor on a 10 V/us ramp, for Cu at this corner
vcu cu_src 0 pwl(0 0 20n 0 120n 1)
xcu cu_src 0 cap_cmim w=2u l=2u

.tran {period/40} {start+9*frame+2*period}

.control
save v(sample) v(decp_buf) v(inp_src) v(inn_src) v(vref_src) v(vcm_src) v(vref) v(xcore.topp) v(xcore.topn) i(vvref) i(vvcm) i(vcu) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(sample) v(decp_buf) v(inp_src) v(inn_src) v(vref_src) v(vcm_src) v(vref) v(xcore.topp) v(xcore.topn) i(vvref) i(vvcm) i(vcu) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
