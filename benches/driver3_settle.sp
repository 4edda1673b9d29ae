driver3 top-plate settling, 32-unit group

* supplies and references behind 50 ohm
VDD vdd 0 {vdd}
VVREF vref_src 0 {vref}
RVREF vref_src vref 50
VVCM vcm_src 0 {vcm}
RVCM vcm_src vcm 50

* driver states VSS, VCM, VREF, VCM, VSS, VCM, VREF, VSS, one edge every 200 ns
VUP up_src 0 PWL(0 {0*vdd} 199.5n {0*vdd} 200.5n {0*vdd} 399.5n {0*vdd} 400.5n {1*vdd} 599.5n {1*vdd} 600.5n {0*vdd} 799.5n {0*vdd} 800.5n {0*vdd} 999.5n {0*vdd} 1000.5n {0*vdd} 1199.5n {0*vdd} 1200.5n {1*vdd} 1399.5n {1*vdd} 1400.5n {0*vdd})
VDN dn_src 0 PWL(0 {1*vdd} 199.5n {1*vdd} 200.5n {0*vdd} 399.5n {0*vdd} 400.5n {0*vdd} 599.5n {0*vdd} 600.5n {0*vdd} 799.5n {0*vdd} 800.5n {1*vdd} 999.5n {1*vdd} 1000.5n {0*vdd} 1199.5n {0*vdd} 1200.5n {0*vdd} 1399.5n {0*vdd} 1400.5n {1*vdd})
XBUFUP up up_src vdd 0 sg13g2_buf_1
XBUFDN dn dn_src vdd 0 sg13g2_buf_1

XDUT up dn out vref vcm vdd 0 driver3

* largest group, 32 units to the top plate
XCG1 top out cap_cmim w=2u l=2u
XCG2 top out cap_cmim w=2u l=2u
XCG3 top out cap_cmim w=2u l=2u
XCG4 top out cap_cmim w=2u l=2u
XCG5 top out cap_cmim w=2u l=2u
XCG6 top out cap_cmim w=2u l=2u
XCG7 top out cap_cmim w=2u l=2u
XCG8 top out cap_cmim w=2u l=2u
XCG9 top out cap_cmim w=2u l=2u
XCG10 top out cap_cmim w=2u l=2u
XCG11 top out cap_cmim w=2u l=2u
XCG12 top out cap_cmim w=2u l=2u
XCG13 top out cap_cmim w=2u l=2u
XCG14 top out cap_cmim w=2u l=2u
XCG15 top out cap_cmim w=2u l=2u
XCG16 top out cap_cmim w=2u l=2u
XCG17 top out cap_cmim w=2u l=2u
XCG18 top out cap_cmim w=2u l=2u
XCG19 top out cap_cmim w=2u l=2u
XCG20 top out cap_cmim w=2u l=2u
XCG21 top out cap_cmim w=2u l=2u
XCG22 top out cap_cmim w=2u l=2u
XCG23 top out cap_cmim w=2u l=2u
XCG24 top out cap_cmim w=2u l=2u
XCG25 top out cap_cmim w=2u l=2u
XCG26 top out cap_cmim w=2u l=2u
XCG27 top out cap_cmim w=2u l=2u
XCG28 top out cap_cmim w=2u l=2u
XCG29 top out cap_cmim w=2u l=2u
XCG30 top out cap_cmim w=2u l=2u
XCG31 top out cap_cmim w=2u l=2u
XCG32 top out cap_cmim w=2u l=2u
* the other 96 units of the side, bottom plates quiet
XCR1 top 0 cap_cmim w=2u l=2u
XCR2 top 0 cap_cmim w=2u l=2u
XCR3 top 0 cap_cmim w=2u l=2u
XCR4 top 0 cap_cmim w=2u l=2u
XCR5 top 0 cap_cmim w=2u l=2u
XCR6 top 0 cap_cmim w=2u l=2u
XCR7 top 0 cap_cmim w=2u l=2u
XCR8 top 0 cap_cmim w=2u l=2u
XCR9 top 0 cap_cmim w=2u l=2u
XCR10 top 0 cap_cmim w=2u l=2u
XCR11 top 0 cap_cmim w=2u l=2u
XCR12 top 0 cap_cmim w=2u l=2u
XCR13 top 0 cap_cmim w=2u l=2u
XCR14 top 0 cap_cmim w=2u l=2u
XCR15 top 0 cap_cmim w=2u l=2u
XCR16 top 0 cap_cmim w=2u l=2u
XCR17 top 0 cap_cmim w=2u l=2u
XCR18 top 0 cap_cmim w=2u l=2u
XCR19 top 0 cap_cmim w=2u l=2u
XCR20 top 0 cap_cmim w=2u l=2u
XCR21 top 0 cap_cmim w=2u l=2u
XCR22 top 0 cap_cmim w=2u l=2u
XCR23 top 0 cap_cmim w=2u l=2u
XCR24 top 0 cap_cmim w=2u l=2u
XCR25 top 0 cap_cmim w=2u l=2u
XCR26 top 0 cap_cmim w=2u l=2u
XCR27 top 0 cap_cmim w=2u l=2u
XCR28 top 0 cap_cmim w=2u l=2u
XCR29 top 0 cap_cmim w=2u l=2u
XCR30 top 0 cap_cmim w=2u l=2u
XCR31 top 0 cap_cmim w=2u l=2u
XCR32 top 0 cap_cmim w=2u l=2u
XCR33 top 0 cap_cmim w=2u l=2u
XCR34 top 0 cap_cmim w=2u l=2u
XCR35 top 0 cap_cmim w=2u l=2u
XCR36 top 0 cap_cmim w=2u l=2u
XCR37 top 0 cap_cmim w=2u l=2u
XCR38 top 0 cap_cmim w=2u l=2u
XCR39 top 0 cap_cmim w=2u l=2u
XCR40 top 0 cap_cmim w=2u l=2u
XCR41 top 0 cap_cmim w=2u l=2u
XCR42 top 0 cap_cmim w=2u l=2u
XCR43 top 0 cap_cmim w=2u l=2u
XCR44 top 0 cap_cmim w=2u l=2u
XCR45 top 0 cap_cmim w=2u l=2u
XCR46 top 0 cap_cmim w=2u l=2u
XCR47 top 0 cap_cmim w=2u l=2u
XCR48 top 0 cap_cmim w=2u l=2u
XCR49 top 0 cap_cmim w=2u l=2u
XCR50 top 0 cap_cmim w=2u l=2u
XCR51 top 0 cap_cmim w=2u l=2u
XCR52 top 0 cap_cmim w=2u l=2u
XCR53 top 0 cap_cmim w=2u l=2u
XCR54 top 0 cap_cmim w=2u l=2u
XCR55 top 0 cap_cmim w=2u l=2u
XCR56 top 0 cap_cmim w=2u l=2u
XCR57 top 0 cap_cmim w=2u l=2u
XCR58 top 0 cap_cmim w=2u l=2u
XCR59 top 0 cap_cmim w=2u l=2u
XCR60 top 0 cap_cmim w=2u l=2u
XCR61 top 0 cap_cmim w=2u l=2u
XCR62 top 0 cap_cmim w=2u l=2u
XCR63 top 0 cap_cmim w=2u l=2u
XCR64 top 0 cap_cmim w=2u l=2u
XCR65 top 0 cap_cmim w=2u l=2u
XCR66 top 0 cap_cmim w=2u l=2u
XCR67 top 0 cap_cmim w=2u l=2u
XCR68 top 0 cap_cmim w=2u l=2u
XCR69 top 0 cap_cmim w=2u l=2u
XCR70 top 0 cap_cmim w=2u l=2u
XCR71 top 0 cap_cmim w=2u l=2u
XCR72 top 0 cap_cmim w=2u l=2u
XCR73 top 0 cap_cmim w=2u l=2u
XCR74 top 0 cap_cmim w=2u l=2u
XCR75 top 0 cap_cmim w=2u l=2u
XCR76 top 0 cap_cmim w=2u l=2u
XCR77 top 0 cap_cmim w=2u l=2u
XCR78 top 0 cap_cmim w=2u l=2u
XCR79 top 0 cap_cmim w=2u l=2u
XCR80 top 0 cap_cmim w=2u l=2u
XCR81 top 0 cap_cmim w=2u l=2u
XCR82 top 0 cap_cmim w=2u l=2u
XCR83 top 0 cap_cmim w=2u l=2u
XCR84 top 0 cap_cmim w=2u l=2u
XCR85 top 0 cap_cmim w=2u l=2u
XCR86 top 0 cap_cmim w=2u l=2u
XCR87 top 0 cap_cmim w=2u l=2u
XCR88 top 0 cap_cmim w=2u l=2u
XCR89 top 0 cap_cmim w=2u l=2u
XCR90 top 0 cap_cmim w=2u l=2u
XCR91 top 0 cap_cmim w=2u l=2u
XCR92 top 0 cap_cmim w=2u l=2u
XCR93 top 0 cap_cmim w=2u l=2u
XCR94 top 0 cap_cmim w=2u l=2u
XCR95 top 0 cap_cmim w=2u l=2u
XCR96 top 0 cap_cmim w=2u l=2u
* top-plate parasitic
CTOP top 0 30f

.control
save v(top) i(vvref)
tran 0.1n 1.6u

* one LSB at the top plates, 2*alpha*VREF/1024 = 1.883 mV: VREF = 1.0 V at every corner and
* alpha = 128Cu/(128Cu + Cp) = 0.964 with Cu = 6.32 fF (tt) and Cp at its 30 fF budget
let lsb = 1.883m
let worst = 0
let k = 1
while k < 8
  let check = k * 200n + 26n
  let settled = k * 200n + 199n
  meas tran v_check find v(top) at=$&check
  meas tran v_settled find v(top) at=$&settled
  let error = abs(v_check - v_settled) / lsb
  if error > worst
    let worst = error
  end
  let k = k + 1
end
echo "settle_lsb = $&worst"

* vref charge of one rise to VREF and one fall from it, positive current only
let iref = -i(vvref)
let ipos = (iref + abs(iref)) / 2
meas tran q_rise integ ipos from=395n to=599n
meas tran q_fall integ ipos from=595n to=799n
meas tran q_rise_net integ iref from=395n to=599n
meas tran q_fall_net integ iref from=595n to=799n
let rise = q_rise / 1e-15
let fall = q_fall / 1e-15
let rise_net = q_rise_net / 1e-15
let fall_net = q_fall_net / 1e-15
echo "qref_rise_fc = $&rise"
echo "qref_fall_fc = $&fall"
echo "qref_rise_net_fc = $&rise_net"
echo "qref_fall_net_fc = $&fall_net"
.endc

.end
