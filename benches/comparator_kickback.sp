comparator kickback into VREF and into the decision threshold

.include unit_caps32.spice

.param period = {625n - 562.5n * fast}
.param start = 20n
.param cmode = 0.25
.param vdiff = 0
* bottom-plate level of each side's 32-unit group: 0 VSS, 1 VCM, 2 VREF
.param level_p = 2
.param level_n = 2

* supplies and references behind 50 ohm, logic drivers on their own rail
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
VVREF vref_src 0 {vref}
RVREF vref_src vref 50
VVCM vcm_src 0 {vcm}
RVCM vcm_src vcm 50

VFAST fast_src 0 {fast * vdd}
RFAST fast_src fast 1k

* sampling ends at start, comparisons at start + period/2 + k*period
VSAMPLE sample_src 0 PWL(0 {vdd} {start} {vdd} {start + 1n} 0)
XBUFSAMPLE sample sample_src vddl 0 sg13g2_buf_1
VCLK clk_src 0 PULSE(0 {vdd} {start + period/2} 1n 1n {period/2 - 1n} {period})
RCLK clk_src clk_drive 50
XCLKBUF clkc clk_drive vddl 0 sg13g2_buf_1

* inputs behind 500 ohm, sampled onto the top plates
VINP inp_src 0 {cmode + vdiff/2}
VINN inn_src 0 {cmode - vdiff/2}
RINP inp_src inp 500
RINN inn_src inn 500
XSAMPLEP inp topp sample vdd 0 tgate
XSAMPLEN inn topn sample vdd 0 tgate

* top-plate routing of the array and the core
CWIREP topp 0 10f
CWIREN topn 0 10f

* group drivers, held at their levels
VUPP up_p_src 0 {level_p > 1.5 ? vdd : 0}
VDNP dn_p_src 0 {level_p < 0.5 ? vdd : 0}
VUPN up_n_src 0 {level_n > 1.5 ? vdd : 0}
VDNN dn_n_src 0 {level_n < 0.5 ? vdd : 0}
XBUFUPP up_p up_p_src vddl 0 sg13g2_buf_1
XBUFDNP dn_p dn_p_src vddl 0 sg13g2_buf_1
XBUFUPN up_n up_n_src vddl 0 sg13g2_buf_1
XBUFDNN dn_n dn_n_src vddl 0 sg13g2_buf_1
XDRIVEP up_p dn_p bottom_p vref vcm vdd 0 driver3
XDRIVEN up_n dn_n bottom_n vref vcm vdd 0 driver3

* one 32-unit group a side on its driver, with its bottom-plate routing
XGROUPP topp bottom_p unit_caps32
XGROUPN topn bottom_n unit_caps32
CBOTTOMP bottom_p 0 8.4f
CBOTTOMN bottom_n 0 8.4f

* the other 96 units of each side, bottom plates on VSS
XRESTP1 topp 0 unit_caps32
XRESTP2 topp 0 unit_caps32
XRESTP3 topp 0 unit_caps32
XRESTN1 topn 0 unit_caps32
XRESTN2 topn 0 unit_caps32
XRESTN3 topn 0 unit_caps32

XDUT topp topn clkc fast outp outn vdd 0 comparator

* next stage
XLOADP decp outp vddl 0 sg13g2_buf_1
XLOADN decn outn vddl 0 sg13g2_buf_1

* lone unit on a 1 V ramp for Cu
VRAMP ramp 0 PWL(0 0 5n 0 15n 1)
XUNIT ramp unit_bottom cap_cmim w=2u l=2u
VSENSE unit_bottom 0 0

* timing for the control block
VPROBEPERIOD probe_period 0 {period * 1e6}
RPROBEPERIOD probe_period 0 1meg

.control
save v(probe_period) v(vdd)
op
let period = v(probe_period) * 1e-6
let value = v(vdd) / 2
set half = $&value

* comparison 1 decides at the end of its evaluation, comparison 2 is measured for charge
let value = 20n + period
set stop_threshold = $&value
let value = 20n + 2 * period
set stop_charge = $&value
let value = 20n + period
set reset_from = $&value
let value = 20n + 1.5 * period
set eval_from = $&value
let value = 20n + 2 * period
set eval_to = $&value
let value = 20n + 1.5 * period - 1n
set before_eval = $&value
let value = 20n + 2 * period - 1n
set end_eval = $&value

* charge of one comparison with both groups at VREF, 5 LSB input
alterparam vdiff = 9.4m
alterparam level_p = 2
alterparam level_n = 2
reset
save v(topp) v(topn) i(vvref) i(vsense)
tran 0.05n $stop_charge
meas tran q_unit integ i(vsense) from=1n to=19n
let cu = abs(q_unit)
let iref = -i(vvref)
let drawn = (iref + abs(iref)) / 2
let returned = (abs(iref) - iref) / 2
meas tran q_reset integ drawn from=$reset_from to=$eval_from
meas tran q_eval integ drawn from=$eval_from to=$eval_to
meas tran q_return integ returned from=$eval_from to=$eval_to
let top = (v(topp) + v(topn)) / 2
meas tran top_reset find top at=$before_eval
meas tran top_eval find top at=$end_eval
let kick = (top_eval - top_reset) * 1e3
let reset_fc = q_reset * 1e15
let eval_fc = q_eval * 1e15
let return_fc = q_return * 1e15
let comparison_fc = (q_reset + q_eval) * 1e15
* C.VREF^2 of drawn charge: VREF*Q/(Cu*VREF^2), with VREF at 1.0 V at every corner
let reset_cvref2 = q_reset / cu / 1.0
let eval_cvref2 = q_eval / cu / 1.0
let return_cvref2 = q_return / cu / 1.0
let comparison_cvref2 = (q_reset + q_eval) / cu / 1.0
let cu_ff = cu * 1e15
echo "cu_ff = $&cu_ff"
echo "kick_mv = $&kick"
echo "kick_reset_fc = $&reset_fc"
echo "kick_eval_fc = $&eval_fc"
echo "kick_return_fc = $&return_fc"
echo "kick_reset_cvref2 = $&reset_cvref2"
echo "kick_eval_cvref2 = $&eval_cvref2"
echo "kick_return_cvref2 = $&return_cvref2"
echo "kick_comparison_fc = $&comparison_fc"
echo "kick_comparison_cvref2 = $&comparison_cvref2"

* threshold of comparison 1 with the N group at VREF (alike), VSS and VCM, P group
* at VREF. each is bracketed by -5 mV and +5 mV, then bisected ten times to 0.01 mV.
* no transition inside the bracket prints 1000 LSB
set index = 0
foreach level 2 0 1
  alterparam level_n = $level
  set low = -5m
  set high = 5m
  set found = 1

  alterparam vdiff = $low
  reset
  save v(outp)
  tran 0.1n $stop_threshold
  let vout = v(outp)[length(v(outp)) - 1]
  if vout > $half
    set found = 0
  end

  alterparam vdiff = $high
  reset
  save v(outp)
  tran 0.1n $stop_threshold
  let vout = v(outp)[length(v(outp)) - 1]
  if vout < $half
    set found = 0
  end

  set step = 0
  while $step < 10
    let value = ($low + $high) / 2
    set middle = $&value
    alterparam vdiff = $middle
    reset
    save v(outp)
    tran 0.1n $stop_threshold
    let vout = v(outp)[length(v(outp)) - 1]
    if vout > $half
      set high = $middle
    else
      set low = $middle
    end
    let value = $step + 1
    set step = $&value
  end

  * one LSB at the top plates, 2*alpha*VREF/1024 = 1.883 mV
  let threshold = ($low + $high) / 2 / 1.883m
  if $found = 0
    let threshold = 1000
  end
  set threshold_$index = $&threshold
  let value = $index + 1
  set index = $&value
end

let shift_vss = $threshold_1 - $threshold_0
let shift_vcm = $threshold_2 - $threshold_0
let shift = shift_vss
if abs(shift_vcm) > abs(shift_vss)
  let shift = shift_vcm
end
echo "threshold_alike_lsb = $threshold_0"
echo "threshold_vss_lsb = $threshold_1"
echo "threshold_vcm_lsb = $threshold_2"
echo "threshold_shift_vss_lsb = $&shift_vss"
echo "threshold_shift_vcm_lsb = $&shift_vcm"
echo "threshold_shift_lsb = $&shift"
.endc

.end
