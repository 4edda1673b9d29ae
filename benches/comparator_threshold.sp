comparator decision threshold in the core with the drivers held at the switching states

.include ../cells/falsar_core.spice

* the series-pair middle nodes of the array have no DC path of their own
.option rshunt=1e12

.param period = {625n - 562.5n * fast}

* supplies and references
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
VVREF vref_src 0 {vref}
RVREF vref_src vref 50
VVCM vcm_src 0 {vcm}
RVCM vcm_src vcm 50
VFAST fast_src 0 {fast * vdd}
RFAST fast_src fast 1k

* sampling ends at 2 ns, the comparator evaluates from 4 ns
VSAMPLE sample_src 0 PWL(0 {vdd} 1n {vdd} 2n 0)
XBUFSAMPLE sample sample_src vddl 0 sg13g2_buf_1
VCLK clk_src 0 PWL(0 0 3n 0 4n {vdd})
RCLK clk_src clk_drive 50
XBUFCLK clkc clk_drive vddl 0 sg13g2_buf_1

* inputs behind 500 ohm, set by the control block
VINP inp_src 0 {vcm}
VINN inn_src 0 {vcm}
RINP inp_src inp 500
RINN inn_src inn 500

* half levels, one up and one down source a half, set by the control block
VUPPM up_pm_src 0 0
VDNPM dn_pm_src 0 {vdd}
VUPPL up_pl_src 0 {vdd}
VDNPL dn_pl_src 0 0
VUPNM up_nm_src 0 0
VDNNM dn_nm_src 0 {vdd}
VUPNL up_nl_src 0 {vdd}
VDNNL dn_nl_src 0 0
XBUFUPPM up_pm up_pm_src vddl 0 sg13g2_buf_1
XBUFDNPM dn_pm dn_pm_src vddl 0 sg13g2_buf_1
XBUFUPPL up_pl up_pl_src vddl 0 sg13g2_buf_1
XBUFDNPL dn_pl dn_pl_src vddl 0 sg13g2_buf_1
XBUFUPNM up_nm up_nm_src vddl 0 sg13g2_buf_1
XBUFDNNM dn_nm dn_nm_src vddl 0 sg13g2_buf_1
XBUFUPNL up_nl up_nl_src vddl 0 sg13g2_buf_1
XBUFDNNL dn_nl dn_nl_src vddl 0 sg13g2_buf_1

* core: groups 0 to 7 of a side are its m half, 8 to 15 its l half
XCORE inp inn sample clkc fast
+ up_pm up_pm up_pm up_pm up_pm up_pm up_pm up_pm up_pl up_pl up_pl up_pl up_pl up_pl up_pl up_pl
+ up_nm up_nm up_nm up_nm up_nm up_nm up_nm up_nm up_nl up_nl up_nl up_nl up_nl up_nl up_nl up_nl
+ dn_pm dn_pm dn_pm dn_pm dn_pm dn_pm dn_pm dn_pm dn_pl dn_pl dn_pl dn_pl dn_pl dn_pl dn_pl dn_pl
+ dn_nm dn_nm dn_nm dn_nm dn_nm dn_nm dn_nm dn_nm dn_nl dn_nl dn_nl dn_nl dn_nl dn_nl dn_nl dn_nl
+ decp decn vref vcm vdd 0 falsar_core

* next stage
XLOADP decp_buf decp vddl 0 sg13g2_buf_1
XLOADN decn_buf decn vddl 0 sg13g2_buf_1

* breakpoints every 0.25 ns from 3 ns to 40 ns. under its longer step bound alone the low-power
* range stopped with "timestep too small" at VREF, at ss_cold on the clock edge and at ff_cold
* near the decision
VPACE pace 0 PWL(0 0
+ 3n 0 3.25n 0 3.5n 0 3.75n 0 4n 0 4.25n 0 4.5n 0 4.75n 0
+ 5n 0 5.25n 0 5.5n 0 5.75n 0 6n 0 6.25n 0 6.5n 0 6.75n 0
+ 7n 0 7.25n 0 7.5n 0 7.75n 0 8n 0 8.25n 0 8.5n 0 8.75n 0
+ 9n 0 9.25n 0 9.5n 0 9.75n 0 10n 0 10.25n 0 10.5n 0 10.75n 0
+ 11n 0 11.25n 0 11.5n 0 11.75n 0 12n 0 12.25n 0 12.5n 0 12.75n 0
+ 13n 0 13.25n 0 13.5n 0 13.75n 0 14n 0 14.25n 0 14.5n 0 14.75n 0
+ 15n 0 15.25n 0 15.5n 0 15.75n 0 16n 0 16.25n 0 16.5n 0 16.75n 0
+ 17n 0 17.25n 0 17.5n 0 17.75n 0 18n 0 18.25n 0 18.5n 0 18.75n 0
+ 19n 0 19.25n 0 19.5n 0 19.75n 0 20n 0 20.25n 0 20.5n 0 20.75n 0
+ 21n 0 21.25n 0 21.5n 0 21.75n 0 22n 0 22.25n 0 22.5n 0 22.75n 0
+ 23n 0 23.25n 0 23.5n 0 23.75n 0 24n 0 24.25n 0 24.5n 0 24.75n 0
+ 25n 0 25.25n 0 25.5n 0 25.75n 0 26n 0 26.25n 0 26.5n 0 26.75n 0
+ 27n 0 27.25n 0 27.5n 0 27.75n 0 28n 0 28.25n 0 28.5n 0 28.75n 0
+ 29n 0 29.25n 0 29.5n 0 29.75n 0 30n 0 30.25n 0 30.5n 0 30.75n 0
+ 31n 0 31.25n 0 31.5n 0 31.75n 0 32n 0 32.25n 0 32.5n 0 32.75n 0
+ 33n 0 33.25n 0 33.5n 0 33.75n 0 34n 0 34.25n 0 34.5n 0 34.75n 0
+ 35n 0 35.25n 0 35.5n 0 35.75n 0 36n 0 36.25n 0 36.5n 0 36.75n 0
+ 37n 0 37.25n 0 37.5n 0 37.75n 0 38n 0 38.25n 0 38.5n 0 38.75n 0
+ 39n 0 39.25n 0 39.5n 0 39.75n 0 40n 0)
RPACE pace 0 1meg

* period for the control block
VPROBEPERIOD probe_period 0 {period * 1e6}
RPROBEPERIOD probe_period 0 1meg

.control
save v(probe_period) v(vdd)
op
let value = v(probe_period) * 1e-6 / 2 + 3n
set stop = $&value
let value = v(probe_period) * 1e-8
set tstep = $&value
let value = v(probe_period) * 4e-9
set tmax = $&value
let value = v(vdd)
set supply = $&value

* the loop keeps its vectors in the const plot, and each transient is destroyed once read
setplot const

* states as levels of the p m, p l, n m and n l halves (0 VSS, 1 VCM, 2 VREF) and the
* common mode that the comparator sees there near its threshold. 0 and 1 are the track
* state at the common modes of comparisons 2 and 3, 2 to 7 the states after cycle 2, after
* cycle 3 with differing bits and after cycle 3 with equal bits, msb 1 and then msb 0
compose state_pm values 0 0 0 0 0 0 0 1
compose state_pl values 2 2 0 1 0 2 2 2
compose state_nm values 0 0 0 0 1 0 0 0
compose state_nl values 2 2 2 2 2 0 1 0
compose state_cm values 0.26 0.38 0.26 0.38 0.38 0.26 0.38 0.38

* each threshold is bisected eight times inside -2 to +2 LSB, to 0.016 LSB. one LSB at the
* top plates is 2*alpha*VREF/1024 = 1.883 mV. a threshold at either end of the bracket
* prints 1000 LSB
foreach state 0 1 2 3 4 5 6 7
  let up = (state_pm[$state] gt 1.5) * $supply
  let down = (state_pm[$state] lt 0.5) * $supply
  alter vuppm dc = $&up
  alter vdnpm dc = $&down
  let up = (state_pl[$state] gt 1.5) * $supply
  let down = (state_pl[$state] lt 0.5) * $supply
  alter vuppl dc = $&up
  alter vdnpl dc = $&down
  let up = (state_nm[$state] gt 1.5) * $supply
  let down = (state_nm[$state] lt 0.5) * $supply
  alter vupnm dc = $&up
  alter vdnnm dc = $&down
  let up = (state_nl[$state] gt 1.5) * $supply
  let down = (state_nl[$state] lt 0.5) * $supply
  alter vupnl dc = $&up
  alter vdnnl dc = $&down

  let low = -2
  let high = 2
  let step = 0
  while step < 8
    let middle = (low + high) / 2
    let vinp = state_cm[$state] + middle * 1.883m / 2
    let vinn = state_cm[$state] - middle * 1.883m / 2
    alter vinp dc = $&vinp
    alter vinn dc = $&vinn
    save v(decp) v(decn)
    tran $tstep $stop 0 $tmax
    let value = v(decp)[length(v(decp)) - 1] - v(decn)[length(v(decn)) - 1]
    set decision = $&value
    setplot const
    destroy all
    if $decision > 0
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end

  let value = (low + high) / 2
  if low < -1.99
    let value = 1000
  end
  if high > 1.99
    let value = 1000
  end
  set threshold_$state = $&value
end

let shift_cycle2_msb1_lsb = $threshold_2 - $threshold_0
let shift_cycle3_differ_msb1_lsb = $threshold_3 - $threshold_1
let shift_cycle3_equal_msb1_lsb = $threshold_4 - $threshold_1
let shift_cycle2_msb0_lsb = $threshold_5 - $threshold_0
let shift_cycle3_differ_msb0_lsb = $threshold_6 - $threshold_1
let shift_cycle3_equal_msb0_lsb = $threshold_7 - $threshold_1
let worst = shift_cycle2_msb1_lsb
foreach name shift_cycle3_differ_msb1_lsb shift_cycle3_equal_msb1_lsb shift_cycle2_msb0_lsb shift_cycle3_differ_msb0_lsb shift_cycle3_equal_msb0_lsb
  if abs($name) > abs(worst)
    let worst = $name
  end
end

echo "threshold_track_low_cm_lsb = $threshold_0"
echo "threshold_track_high_cm_lsb = $threshold_1"
foreach name shift_cycle2_msb1_lsb shift_cycle3_differ_msb1_lsb shift_cycle3_equal_msb1_lsb shift_cycle2_msb0_lsb shift_cycle3_differ_msb0_lsb shift_cycle3_equal_msb0_lsb
  let value = $name
  echo "$name = $&value"
end
echo "threshold_shift_lsb = $&worst"
rusage time
.endc

.end
