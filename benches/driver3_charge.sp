driver3 vref charge beyond the group's own, every transition, 32-unit group

.include unit_caps32.spice

* supplies and references behind 50 ohm
VDD vdd 0 {vdd}
VVREF vref_src 0 {vref}
RVREF vref_src vref 50
VVCM vcm_src 0 {vcm}
RVCM vcm_src vcm 50

* driver states VSS, VCM, VREF, VCM, VSS, VREF, VSS, one edge every 200 ns
VUP up_src 0 PWL(0 0 399.5n 0 400.5n {vdd} 599.5n {vdd} 600.5n 0 999.5n 0 1000.5n {vdd} 1199.5n {vdd} 1200.5n 0)
VDN dn_src 0 PWL(0 {vdd} 199.5n {vdd} 200.5n 0 799.5n 0 800.5n {vdd} 999.5n {vdd} 1000.5n 0 1199.5n 0 1200.5n {vdd})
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

* unit capacitor on a 10 V/us ramp, for Cu at this corner
VCU cu_src 0 PWL(0 0 20n 0 120n 1)
XCU cu_src 0 cap_cmim w=2u l=2u

.control
save v(out) v(top) i(vvref) i(vcu)
tran 0.1n 1.4u

meas tran i_cu avg i(vcu) from=40n to=110n
let cu = -i_cu / 1e7
let group = 32 * cu

* positive vref current from 1 ns before each edge to 150 ns after it, less the charge that
* the group's own capacitance takes when the edge ends at VREF
let iref = -i(vvref)
let ipos = (iref + abs(iref)) / 2
let worst = 0
let k = 1
while k < 7
  let before = k * 200n - 1n
  let after = k * 200n + 150n
  meas tran q_drawn integ ipos from=$&before to=$&after
  meas tran out_before find v(out) at=$&before
  meas tran top_before find v(top) at=$&before
  meas tran out_after find v(out) at=$&after
  meas tran top_after find v(top) at=$&after
  let own = 0
  if k = 2 | k = 5
    let own = group * ((out_after - top_after) - (out_before - top_before))
  end
  let extra = (q_drawn - own) / 1e-15
  let own_fc = own / 1e-15
  if k = 1
    echo "extra_vss_vcm_fc = $&extra"
  end
  if k = 2
    echo "extra_vcm_vref_fc = $&extra"
    echo "own_vcm_vref_fc = $&own_fc"
  end
  if k = 3
    echo "extra_vref_vcm_fc = $&extra"
  end
  if k = 4
    echo "extra_vcm_vss_fc = $&extra"
  end
  if k = 5
    echo "extra_vss_vref_fc = $&extra"
    echo "own_vss_vref_fc = $&own_fc"
  end
  if k = 6
    echo "extra_vref_vss_fc = $&extra"
  end
  if extra > worst
    let worst = extra
  end
  let k = k + 1
end

let cu_ff = cu / 1e-15
echo "cu_ff = $&cu_ff"
echo "vref_extra_fc = $&worst"
.endc

.end
