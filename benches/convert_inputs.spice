.param halfspan = {0.5*vref}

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

* unit capacitor on a 10 V/us ramp, for Cu at this corner
* the corners every 10 ns are breakpoints, so the ramp is sampled even with long steps
vcu cu_src 0 pwl(0 0 20n 0 30n 0.1 40n 0.2 50n 0.3 60n 0.4 70n 0.5 80n 0.6 90n 0.7 100n 0.8 110n 0.9 120n 1)
xcu cu_src 0 cap_cmim w=2u l=2u
