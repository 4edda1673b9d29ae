tgate hold droop at 1.6 MHz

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

* array top plate, bottom plates held at VSS
XCU1 top 0 cap_cmim w=2u l=2u
XCU2 top 0 cap_cmim w=2u l=2u
XCU3 top 0 cap_cmim w=2u l=2u
XCU4 top 0 cap_cmim w=2u l=2u
XCU5 top 0 cap_cmim w=2u l=2u
XCU6 top 0 cap_cmim w=2u l=2u
XCU7 top 0 cap_cmim w=2u l=2u
XCU8 top 0 cap_cmim w=2u l=2u
XCU9 top 0 cap_cmim w=2u l=2u
XCU10 top 0 cap_cmim w=2u l=2u
XCU11 top 0 cap_cmim w=2u l=2u
XCU12 top 0 cap_cmim w=2u l=2u
XCU13 top 0 cap_cmim w=2u l=2u
XCU14 top 0 cap_cmim w=2u l=2u
XCU15 top 0 cap_cmim w=2u l=2u
XCU16 top 0 cap_cmim w=2u l=2u
XCU17 top 0 cap_cmim w=2u l=2u
XCU18 top 0 cap_cmim w=2u l=2u
XCU19 top 0 cap_cmim w=2u l=2u
XCU20 top 0 cap_cmim w=2u l=2u
XCU21 top 0 cap_cmim w=2u l=2u
XCU22 top 0 cap_cmim w=2u l=2u
XCU23 top 0 cap_cmim w=2u l=2u
XCU24 top 0 cap_cmim w=2u l=2u
XCU25 top 0 cap_cmim w=2u l=2u
XCU26 top 0 cap_cmim w=2u l=2u
XCU27 top 0 cap_cmim w=2u l=2u
XCU28 top 0 cap_cmim w=2u l=2u
XCU29 top 0 cap_cmim w=2u l=2u
XCU30 top 0 cap_cmim w=2u l=2u
XCU31 top 0 cap_cmim w=2u l=2u
XCU32 top 0 cap_cmim w=2u l=2u
XCU33 top 0 cap_cmim w=2u l=2u
XCU34 top 0 cap_cmim w=2u l=2u
XCU35 top 0 cap_cmim w=2u l=2u
XCU36 top 0 cap_cmim w=2u l=2u
XCU37 top 0 cap_cmim w=2u l=2u
XCU38 top 0 cap_cmim w=2u l=2u
XCU39 top 0 cap_cmim w=2u l=2u
XCU40 top 0 cap_cmim w=2u l=2u
XCU41 top 0 cap_cmim w=2u l=2u
XCU42 top 0 cap_cmim w=2u l=2u
XCU43 top 0 cap_cmim w=2u l=2u
XCU44 top 0 cap_cmim w=2u l=2u
XCU45 top 0 cap_cmim w=2u l=2u
XCU46 top 0 cap_cmim w=2u l=2u
XCU47 top 0 cap_cmim w=2u l=2u
XCU48 top 0 cap_cmim w=2u l=2u
XCU49 top 0 cap_cmim w=2u l=2u
XCU50 top 0 cap_cmim w=2u l=2u
XCU51 top 0 cap_cmim w=2u l=2u
XCU52 top 0 cap_cmim w=2u l=2u
XCU53 top 0 cap_cmim w=2u l=2u
XCU54 top 0 cap_cmim w=2u l=2u
XCU55 top 0 cap_cmim w=2u l=2u
XCU56 top 0 cap_cmim w=2u l=2u
XCU57 top 0 cap_cmim w=2u l=2u
XCU58 top 0 cap_cmim w=2u l=2u
XCU59 top 0 cap_cmim w=2u l=2u
XCU60 top 0 cap_cmim w=2u l=2u
XCU61 top 0 cap_cmim w=2u l=2u
XCU62 top 0 cap_cmim w=2u l=2u
XCU63 top 0 cap_cmim w=2u l=2u
XCU64 top 0 cap_cmim w=2u l=2u
XCU65 top 0 cap_cmim w=2u l=2u
XCU66 top 0 cap_cmim w=2u l=2u
XCU67 top 0 cap_cmim w=2u l=2u
XCU68 top 0 cap_cmim w=2u l=2u
XCU69 top 0 cap_cmim w=2u l=2u
XCU70 top 0 cap_cmim w=2u l=2u
XCU71 top 0 cap_cmim w=2u l=2u
XCU72 top 0 cap_cmim w=2u l=2u
XCU73 top 0 cap_cmim w=2u l=2u
XCU74 top 0 cap_cmim w=2u l=2u
XCU75 top 0 cap_cmim w=2u l=2u
XCU76 top 0 cap_cmim w=2u l=2u
XCU77 top 0 cap_cmim w=2u l=2u
XCU78 top 0 cap_cmim w=2u l=2u
XCU79 top 0 cap_cmim w=2u l=2u
XCU80 top 0 cap_cmim w=2u l=2u
XCU81 top 0 cap_cmim w=2u l=2u
XCU82 top 0 cap_cmim w=2u l=2u
XCU83 top 0 cap_cmim w=2u l=2u
XCU84 top 0 cap_cmim w=2u l=2u
XCU85 top 0 cap_cmim w=2u l=2u
XCU86 top 0 cap_cmim w=2u l=2u
XCU87 top 0 cap_cmim w=2u l=2u
XCU88 top 0 cap_cmim w=2u l=2u
XCU89 top 0 cap_cmim w=2u l=2u
XCU90 top 0 cap_cmim w=2u l=2u
XCU91 top 0 cap_cmim w=2u l=2u
XCU92 top 0 cap_cmim w=2u l=2u
XCU93 top 0 cap_cmim w=2u l=2u
XCU94 top 0 cap_cmim w=2u l=2u
XCU95 top 0 cap_cmim w=2u l=2u
XCU96 top 0 cap_cmim w=2u l=2u
XCU97 top 0 cap_cmim w=2u l=2u
XCU98 top 0 cap_cmim w=2u l=2u
XCU99 top 0 cap_cmim w=2u l=2u
XCU100 top 0 cap_cmim w=2u l=2u
XCU101 top 0 cap_cmim w=2u l=2u
XCU102 top 0 cap_cmim w=2u l=2u
XCU103 top 0 cap_cmim w=2u l=2u
XCU104 top 0 cap_cmim w=2u l=2u
XCU105 top 0 cap_cmim w=2u l=2u
XCU106 top 0 cap_cmim w=2u l=2u
XCU107 top 0 cap_cmim w=2u l=2u
XCU108 top 0 cap_cmim w=2u l=2u
XCU109 top 0 cap_cmim w=2u l=2u
XCU110 top 0 cap_cmim w=2u l=2u
XCU111 top 0 cap_cmim w=2u l=2u
XCU112 top 0 cap_cmim w=2u l=2u
XCU113 top 0 cap_cmim w=2u l=2u
XCU114 top 0 cap_cmim w=2u l=2u
XCU115 top 0 cap_cmim w=2u l=2u
XCU116 top 0 cap_cmim w=2u l=2u
XCU117 top 0 cap_cmim w=2u l=2u
XCU118 top 0 cap_cmim w=2u l=2u
XCU119 top 0 cap_cmim w=2u l=2u
XCU120 top 0 cap_cmim w=2u l=2u
XCU121 top 0 cap_cmim w=2u l=2u
XCU122 top 0 cap_cmim w=2u l=2u
XCU123 top 0 cap_cmim w=2u l=2u
XCU124 top 0 cap_cmim w=2u l=2u
XCU125 top 0 cap_cmim w=2u l=2u
XCU126 top 0 cap_cmim w=2u l=2u
XCU127 top 0 cap_cmim w=2u l=2u
XCU128 top 0 cap_cmim w=2u l=2u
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
