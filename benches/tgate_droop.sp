tgate hold droop at 1.6 MHz

.include unit_caps32.spice

* supplies
VDD vdd 0 {vdd}

* sample clock through a kit buffer, 3.125 us on and 6.875 us off
VSAMPLE sample_src 0 PULSE(0 {vdd} 99.5n 1n 1n 3.124u 10u)
XBUF sample sample_src vdd 0 sg13g2_buf_1

* input behind 500 ohm, moved to the far rail 50 ns after each fall
VIN in_src 0 PWL(0 0
+ 3.2745u 0 3.2755u 1
+ 10.0995u 1 10.1005u 0.5
+ 13.2745u 0.5 13.2755u 0
+ 20.0995u 0 20.1005u 0.5
+ 23.2745u 0.5 23.2755u 1
+ 30.0995u 1 30.1005u 1
+ 33.2745u 1 33.2755u 0)
RIN in_src in 500

XDUT in top sample vdd 0 tgate

* array top plate, 128 units with bottom plates held at VSS
XCU1 top 0 unit_caps32
XCU2 top 0 unit_caps32
XCU3 top 0 unit_caps32
XCU4 top 0 unit_caps32
* comparator gates and top-plate routing, the 30 fF budget less the switch itself
CTOP top 0 27f

* out-side capacitance of an off switch, from the charge of a 0 to 1 V ramp
VPROBE_IN probe_in 0 {vcm}
VPROBE_OUT probe_out 0 PWL(0 0 40.2u 0 40.3u 1)
XPROBE probe_in probe_out 0 vdd 0 tgate

.control
save v(top) i(vprobe_out)
tran 2n 40.5u

* one LSB at the top plates, 2*alpha*VREF/1024 = 1.883 mV: VREF = 1.0 V at every corner and
* alpha = 128Cu/(128Cu + Cp) = 0.964 with Cu = 6.32 fF (tt) and Cp at its 30 fF budget
let lsb = 1.883m
let worst = 0
let k = 0
while k < 4
  let start = 3.245u + k * 10u
  let stop = 10.095u + k * 10u
  meas tran v_start find v(top) at=$&start
  meas tran v_high max v(top) from=$&start to=$&stop
  meas tran v_low min v(top) from=$&start to=$&stop
  let droop = (v_high - v_start) / lsb
  if (v_start - v_low) / lsb > droop
    let droop = (v_start - v_low) / lsb
  end
  if droop > worst
    let worst = droop
  end
  let k = k + 1
end
echo "droop_lsb = $&worst"

meas tran q_probe integ i(vprobe_out) from=40.15u to=40.45u
let cout = -q_probe / 1e-15
echo "cout_ff = $&cout"
.endc

.end
