comparator input offset, one mismatch sample

.param period = {625n - 562.5n * fast}
.param cmode = 0.0
.param vdiff = 0

* supplies, logic drivers on their own rail
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* two evaluations, rising edges at 20 ns and 20 ns + period
VCLK clk_src 0 PULSE(0 {vdd} 20n 1n 1n {period/2 - 1n} {period})
RCLK clk_src clk_drive 50
XCLKBUF clkc clk_drive vddl 0 sg13g2_buf_1

VFAST fast_src 0 {fast * vdd}
RFAST fast_src fast 1k

* top plates behind 500 ohm
VINP inp_src 0 {cmode + vdiff/2}
VINN inn_src 0 {cmode - vdiff/2}
RINP inp_src inp 500
RINN inn_src inn 500
CINP inp 0 830f
CINN inn 0 830f

XDUT inp inn clkc fast outp outn vdd 0 comparator

* next stage
XLOADP decp outp vddl 0 sg13g2_buf_1
XLOADN decn outn vddl 0 sg13g2_buf_1

* timing for the control block
VPROBEPERIOD probe_period 0 {period * 1e6}
RPROBEPERIOD probe_period 0 1meg

.control
save v(outp) v(probe_period) v(vdd)
op
let value = v(probe_period) * 1e-6
let value = 20n + 1.5 * value
set stop = $&value
* in the fast range a step of at most period/500: at ff_hot the clock buffer's edge otherwise
* stopped one bisection with "timestep too small". the low-power range keeps ngspice's own
* bound, since period/500 stopped four of its thirty samples at tt the same way
let value = v(probe_period) * 1e-6 / 500
set most = $&value
let value = floor(100e-3 / v(probe_period))
set bounded = $&value
let value = v(vdd) / 2
set half = $&value

* at each common mode the threshold is bracketed by -30 mV and +30 mV, then bisected
* ten times to 0.06 mV. a common mode with no transition inside the bracket prints
* 1000 LSB, so the row fails. control variables are set, not let, to survive each reset
set worst = 0
set index = 0
foreach cm 0.0 0.25 0.5
  alterparam cmode = $cm
  set low = -30m
  set high = 30m
  set found = 1

  alterparam vdiff = $low
  reset
  if $bounded
    tran 0.2n $stop 0 $most
  else
    tran 0.2n $stop
  end
  let vout = v(outp)[length(v(outp)) - 1]
  if vout > $half
    set found = 0
  end

  alterparam vdiff = $high
  reset
  if $bounded
    tran 0.2n $stop 0 $most
  else
    tran 0.2n $stop
  end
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
    if $bounded
      tran 0.2n $stop 0 $most
    else
      tran 0.2n $stop
    end
    let vout = v(outp)[length(v(outp)) - 1]
    if vout > $half
      set high = $middle
    else
      set low = $middle
    end
    let value = $step + 1
    set step = $&value
  end

  * one LSB at the top plates, 2*alpha*VREF/1024 = 1.883 mV: VREF = 1.0 V at every corner and
  * alpha = 128Cu/(128Cu + Cp) = 0.964 with Cu = 6.32 fF (tt) and Cp at its 30 fF budget
  let offset = ($low + $high) / 2 / 1.883m
  if $found = 0
    let offset = 1000
  end
  set offset_$index = $&offset
  echo "common mode $cm V: offset $&offset LSB"
  if abs(offset) > abs($worst)
    set worst = $&offset
  end
  let value = $index + 1
  set index = $&value
end

* worst of the three by magnitude with its sign, and the change from 0.5 V to 0 V
let change = $offset_0 - $offset_2
echo "offset_cm0_lsb = $offset_0"
echo "offset_cm250_lsb = $offset_1"
echo "offset_cm500_lsb = $offset_2"
echo "offset_change_lsb = $&change"
echo "offset_lsb = $worst"
.endc

.end
