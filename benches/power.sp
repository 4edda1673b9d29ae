FALSAR power: the whole converter at a steady input

.include falsar_harness.spice

* the series-pair middle nodes of the array have no DC path of their own
.option rshunt=1e12

* +0.30 of VREF: one settling conversion, two measured, and a fourth whose start ends the
* measured window (benches/power_post.py)
vinp inp_src 0 {vcm+0.15*vref}
vinn inn_src 0 {vcm-0.15*vref}
rinp inp_src vip 500
rinn inn_src vin 500

.tran {period/40} {start+4*frame+2*period}

.control
save v(sample) i(vvdd) i(vvref) i(vvcm) v(vdd) v(vref_src) v(vcm_src)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata power.dat v(sample) i(vvdd) i(vvref) i(vvcm) v(vdd) v(vref_src) v(vcm_src)
.endc
.end
