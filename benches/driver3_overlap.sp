driver3 break-before-make gap and vref shoot-through, 32-unit group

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
save v(vdd) v(xdut.gp) v(xdut.gn) v(xdut.gmn) v(xdut.gmp) i(vvref)
tran 0.1n 1.6u

meas tran vdd_level find v(vdd) at=10n
let half = vdd_level / 2
let shortest = 1

* edge 1, n to m
let start = 199n
let stop = 250n
meas tran t_off0 when v(xdut.gn)=$&half fall=1 from=$&start to=$&stop
meas tran t_on0 when v(xdut.gmn)=$&half rise=1 from=$&start to=$&stop
meas tran t_on1 when v(xdut.gmp)=$&half fall=1 from=$&start to=$&stop
if t_on1 < t_on0
  let t_on0 = t_on1
end
let gap = (t_on0 - t_off0) / 1n
echo "gap_nm1 = $&gap"
if gap < shortest
  let shortest = gap
end

* edge 2, m to p
let start = 399n
let stop = 450n
meas tran t_off0 when v(xdut.gmn)=$&half fall=1 from=$&start to=$&stop
meas tran t_off1 when v(xdut.gmp)=$&half rise=1 from=$&start to=$&stop
meas tran t_on0 when v(xdut.gp)=$&half fall=1 from=$&start to=$&stop
if t_off1 > t_off0
  let t_off0 = t_off1
end
let gap = (t_on0 - t_off0) / 1n
echo "gap_mp2 = $&gap"
if gap < shortest
  let shortest = gap
end

* edge 3, p to m
let start = 599n
let stop = 650n
meas tran t_off0 when v(xdut.gp)=$&half rise=1 from=$&start to=$&stop
meas tran t_on0 when v(xdut.gmn)=$&half rise=1 from=$&start to=$&stop
meas tran t_on1 when v(xdut.gmp)=$&half fall=1 from=$&start to=$&stop
if t_on1 < t_on0
  let t_on0 = t_on1
end
let gap = (t_on0 - t_off0) / 1n
echo "gap_pm3 = $&gap"
if gap < shortest
  let shortest = gap
end

* edge 4, m to n
let start = 799n
let stop = 850n
meas tran t_off0 when v(xdut.gmn)=$&half fall=1 from=$&start to=$&stop
meas tran t_off1 when v(xdut.gmp)=$&half rise=1 from=$&start to=$&stop
meas tran t_on0 when v(xdut.gn)=$&half rise=1 from=$&start to=$&stop
if t_off1 > t_off0
  let t_off0 = t_off1
end
let gap = (t_on0 - t_off0) / 1n
echo "gap_mn4 = $&gap"
if gap < shortest
  let shortest = gap
end

* edge 5, n to m
let start = 999n
let stop = 1050n
meas tran t_off0 when v(xdut.gn)=$&half fall=1 from=$&start to=$&stop
meas tran t_on0 when v(xdut.gmn)=$&half rise=1 from=$&start to=$&stop
meas tran t_on1 when v(xdut.gmp)=$&half fall=1 from=$&start to=$&stop
if t_on1 < t_on0
  let t_on0 = t_on1
end
let gap = (t_on0 - t_off0) / 1n
echo "gap_nm5 = $&gap"
if gap < shortest
  let shortest = gap
end

* edge 6, m to p
let start = 1199n
let stop = 1250n
meas tran t_off0 when v(xdut.gmn)=$&half fall=1 from=$&start to=$&stop
meas tran t_off1 when v(xdut.gmp)=$&half rise=1 from=$&start to=$&stop
meas tran t_on0 when v(xdut.gp)=$&half fall=1 from=$&start to=$&stop
if t_off1 > t_off0
  let t_off0 = t_off1
end
let gap = (t_on0 - t_off0) / 1n
echo "gap_mp6 = $&gap"
if gap < shortest
  let shortest = gap
end

* edge 7, p to n
let start = 1399n
let stop = 1450n
meas tran t_off0 when v(xdut.gp)=$&half rise=1 from=$&start to=$&stop
meas tran t_on0 when v(xdut.gn)=$&half rise=1 from=$&start to=$&stop
let gap = (t_on0 - t_off0) / 1n
echo "gap_pn7 = $&gap"
if gap < shortest
  let shortest = gap
end

echo "gap_ns = $&shortest"

* vref charge while leaving VREF or moving to VSS, positive current only
let iref = -i(vvref)
let ipos = (iref + abs(iref)) / 2
meas tran q_ref_to_cm integ ipos from=599n to=650n
meas tran q_cm_to_ss integ ipos from=799n to=850n
meas tran q_ref_to_ss integ ipos from=1399n to=1450n
let shoot = (q_ref_to_cm + q_cm_to_ss + q_ref_to_ss) / 1e-15
echo "shoot_fc = $&shoot"
.endc

.end
