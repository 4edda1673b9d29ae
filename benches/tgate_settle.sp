tgate sampling settle at 16 MHz behind 500 ohm

.include unit_caps32.spice

* supplies
VDD vdd 0 {vdd}

* sample clock through a kit buffer, 312.5 ns on in every 1 us conversion
VSAMPLE sample_src 0 PULSE(0 {vdd} 99.5n 1n 1n 311.5n 1u)
XBUF sample sample_src vdd 0 sg13g2_buf_1

* input behind 500 ohm, every mid-rail level taken from both rails
* the pair is weakest near 0.42 V at ss_cold
VIN in_src 0 PWL(0 0
+ 0.7995u 0 0.8005u 1
+ 1.7995u 1 1.8005u 0
+ 2.7995u 0 2.8005u 0.3
+ 3.7995u 0.3 3.8005u 1
+ 4.7995u 1 4.8005u 0.3
+ 5.7995u 0.3 5.8005u 0
+ 6.7995u 0 6.8005u 0.4
+ 7.7995u 0.4 7.8005u 1
+ 8.7995u 1 8.8005u 0.4
+ 9.7995u 0.4 9.8005u 0
+ 10.7995u 0 10.8005u 0.425
+ 11.7995u 0.425 11.8005u 1
+ 12.7995u 1 12.8005u 0.425
+ 13.7995u 0.425 13.8005u 0
+ 14.7995u 0 14.8005u 0.45
+ 15.7995u 0.45 15.8005u 1
+ 16.7995u 1 16.8005u 0.45
+ 17.7995u 0.45 17.8005u 0
+ 18.7995u 0 18.8005u 0.5
+ 19.7995u 0.5 19.8005u 1
+ 20.7995u 1 20.8005u 0.5
+ 21.7995u 0.5 21.8005u 0
+ 22.7995u 0 22.8005u 0.55
+ 23.7995u 0.55 23.8005u 1
+ 24.7995u 1 24.8005u 0.55
+ 25.7995u 0.55 25.8005u 0
+ 26.7995u 0 26.8005u 0.6
+ 27.7995u 0.6 27.8005u 1
+ 28.7995u 1 28.8005u 0.6
+ 29.7995u 0.6 29.8005u 0
+ 30.7995u 0 30.8005u 0.7
+ 31.7995u 0.7 31.8005u 1
+ 32.7995u 1 32.8005u 0.7
+ 33.7995u 0.7 33.8005u 0)
RIN in_src in 500

XDUT in top sample vdd 0 tgate

* array top plate, 128 units with bottom plates held at VSS
XCU1 top 0 unit_caps32
XCU2 top 0 unit_caps32
XCU3 top 0 unit_caps32
XCU4 top 0 unit_caps32
* comparator gates and top-plate routing, the 30 fF budget less the switch itself
CTOP top 0 27f

.control
save v(top) v(in_src)
tran 1n 35u

* one LSB at the top plates, 2*alpha*VREF/1024 = 1.883 mV: VREF = 1.0 V at every corner and
* alpha = 128Cu/(128Cu + Cp) = 0.964 with Cu = 6.32 fF (tt) and Cp at its 30 fF budget
let lsb = 1.883m
let worst = 0
let k = 1
while k < 35
  let stop = 0.4125u + k * 1u
  meas tran v_top find v(top) at=$&stop
  meas tran v_source find v(in_src) at=$&stop
  let error = abs(v_top - v_source) / lsb
  if error > worst
    let worst = error
  end
  let k = k + 1
end
echo "settle_lsb = $&worst"
.endc

.end
