tgate sampling settle at 16 MHz behind 500 ohm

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
