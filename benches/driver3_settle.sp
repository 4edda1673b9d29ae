driver3 top-plate settling, 32-unit group

.include unit_caps32.spice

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
XGROUP top out unit_caps32
* the other 96 units of the side, bottom plates quiet
XREST1 top 0 unit_caps32
XREST2 top 0 unit_caps32
XREST3 top 0 unit_caps32
* top-plate parasitic
CTOP top 0 30f

.control
save v(top) i(vvref)
tran 0.1n 1.6u

* one LSB at the top plates, 2*alpha*VREF/1024 = 1.883 mV: VREF = 1.0 V at every corner and
* alpha = 128Cu/(128Cu + Cp) = 0.964 with Cu = 6.32 fF (tt) and Cp at its 30 fF budget
* the time to settle within 0.1 LSB is the margin against the 28.1 ns half cycle at 45 % and
* 55 % duty, less the logic delay
let lsb = 1.883m
let worst = 0
let slowest = 0
let k = 1
while k < 8
  let edge = k * 200n
  let check = k * 200n + 26n
  let settled = k * 200n + 199n
  meas tran v_check find v(top) at=$&check
  meas tran v_settled find v(top) at=$&settled
  let error = abs(v_check - v_settled) / lsb
  if error > worst
    let worst = error
  end
  let away = abs(v(top) - v_settled) / lsb
  meas tran t_within when away=0.1 fall=last from=$&edge to=$&settled
  let taken = (t_within - edge) / 1n
  if taken > slowest
    let slowest = taken
  end
  let k = k + 1
end
echo "settle_lsb = $&worst"
echo "settle_time_ns = $&slowest"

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
