comparator input-referred noise, estimated from .noise

* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the figure is an estimate made in three steps at each input
* common mode (0, 0.3 and 0.55 V). a transient of the working comparator gives
* the integration window, from the clock edge to the latch nodes dp and dn
* leaving ground (their mean at 0.1 V, where the cross-coupled pmos take over
* from the input pair). a second copy is held by dc sources in evaluation,
* with the integrating nodes xp and xn pinned at the voltage that the transient
* has at mid-window through 1 MH chokes, which are open at every analysed
* frequency. .noise and .ac of that copy give the input-referred density,
* which is integrated with the sinc squared weight of the window from 1 kHz up.
* only the noise of the integration phase is counted, not the latch's own.
* the 500 ohm source resistors are noiseless, because the top plates float
* during conversion and their kT/C belongs to the sampling budget

.param cmode = 0.55
.param vpin = 0.2
* pin chokes: 1 MH, open in .ac and .noise; 1 pH in the transient, where a 1 MH choke
* lets the held copy's inner nodes float and its latch stops the transient at its first step
.param lpin = 1meg
.param step = 0.47m
.param period = {625n - 562.5n * fast}

* supplies, logic drivers on their own rail
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

VFAST fast_src 0 {fast * vdd}
RFAST fast_src fast 1k

* working copy, one evaluation from 20 ns
VCLK clk_src 0 PULSE(0 {vdd} 20n 1n 1n {period/2 - 1n} {period})
RCLK clk_src clk_drive 50
XCLKBUF clkc clk_drive vddl 0 sg13g2_buf_1

VINP inp_src 0 {cmode + step}
VINN inn_src 0 {cmode - step}
RINP inp_src inp 500
RINN inn_src inn 500
CINP inp 0 830f
CINN inn 0 830f

XDUT inp inn clkc fast outp outn vdd 0 comparator
XLOADP decp outp vddl 0 sg13g2_buf_1
XLOADN decn outn vddl 0 sg13g2_buf_1

* copy held in evaluation
VHOLD hold_src 0 {vdd}
RHOLD hold_src hold 50

VNOISEP noisep_src 0 DC {cmode} AC 1
VNOISEN noisen_src 0 DC {cmode}
RNOISEP noisep_src noisep 500 noisy=0
RNOISEN noisen_src noisen 500 noisy=0
CNOISEP noisep 0 830f
CNOISEN noisen 0 830f

XNOISE noisep noisen hold fast noise_outp noise_outn vdd 0 comparator
XNOISELOADP noise_decp noise_outp vddl 0 sg13g2_buf_1
XNOISELOADN noise_decn noise_outn vddl 0 sg13g2_buf_1

* pins on the inner nodes of the held copy
VPINXP pin_xp 0 {vpin}
VPINXN pin_xn 0 {vpin}
LPINXP pin_xp xnoise.xp {lpin}
LPINXN pin_xn xnoise.xn {lpin}
LPINDP 0 xnoise.dp {lpin}
LPINDN 0 xnoise.dn {lpin}

* timing for the control block
VPROBEPERIOD probe_period 0 {period * 1e6}
RPROBEPERIOD probe_period 0 1meg

.control
save v(probe_period) v(vdd)
op
let value = v(probe_period) * 1e-6
let value = 20n + 0.5 * value
set stop = $&value
let value = v(vdd) / 2
set half = $&value

set worst = 0
foreach cm 0.0 0.3 0.55
  alterparam cmode = $cm
  alterparam lpin = 1p
  reset
  save v(clkc) v(xdut.xp) v(xdut.xn) v(xdut.dp) v(xdut.dn)
  tran 0.02n $stop
  let xmean = (v(xdut.xp) + v(xdut.xn)) / 2
  let dmean = (v(xdut.dp) + v(xdut.dn)) / 2
  meas tran tstart when v(clkc) = $half rise = 1
  meas tran tend when dmean = 0.1 rise = 1
  let window = tend - tstart
  let middle = (tstart + tend) / 2
  meas tran xmiddle find xmean at = $&middle
  set window = $&window
  set xmiddle = $&xmiddle

  alterparam vpin = $xmiddle
  alterparam lpin = 1meg
  reset
  save v(noisep) v(xnoise.xp) v(xnoise.xn)
  ac dec 20 1k 100g
  let gain = mag(v(xnoise.xp) - v(xnoise.xn)) / mag(v(noisep))
  set acplot = $curplot
  * the save lists above hold no noise vector; clear them so that .noise keeps its own
  delete all
  noise v(xnoise.xp, xnoise.xn) vnoisep dec 20 1k 100g
  setplot previous
  let density = onoise_spectrum / {$acplot}.gain
  let f = frequency
  let x = pi * f * $window
  let weight = (sin(x) / x) ^ 2
  let integrand = density ^ 2 * weight
  let total = 0
  let k = 1
  while k < length(f)
    let total = total + 0.5 * (integrand[k] + integrand[k - 1]) * (f[k] - f[k - 1])
    let k = k + 1
  end
  let rms = sqrt(total)
  * one LSB at the top plates, 2*alpha*VREF/1024 = 1.883 mV: VREF = 1.0 V at every corner and
  * alpha = 128Cu/(128Cu + Cp) = 0.964 with Cu = 6.32 fF (tt) and Cp at its 30 fF budget
  let lsb = rms / 1.883m
  echo "common mode $cm V: window $window s, xp and xn at $xmiddle V, $&rms V rms, $&lsb LSB"
  if lsb > $worst
    set worst = $&lsb
  end
end
echo "noise_lsb = $worst"
.endc

.end
