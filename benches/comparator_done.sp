comparator DONE pulses and decisions at inputs near zero

.param period = {625n - 562.5n * fast}
* 0.05 LSB at the top plates is 94 uV differential, 47 uV a side
.param small = 47u
.param tiny = 0.5u
.param cmode = 0.26

* supplies, logic drivers on their own rail
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* clock through a kit buffer, rising edges at period/2 + k*period
VCLK clk_src 0 PULSE(0 {vdd} {period/2} 1n 1n {period/2 - 1n} {period})
RCLK clk_src clk_drive 50
XCLKBUF clkc clk_drive vddl 0 sg13g2_buf_1

VFAST fast_src 0 {fast * vdd}
RFAST fast_src fast 1k

* top plates behind 500 ohm
* comparison 0 is a warm-up that decides low, then +0.05, -0.05, +0.0005 and -0.0005 LSB,
* so a comparison that keeps the previous decision is told from a wrong one
VINP inp_src 0 PWL(0 {cmode - 20m}
+ {period/4 + 1*period} {cmode - 20m} {period/4 + 1*period + 1n} {cmode + small}
+ {period/4 + 2*period} {cmode + small} {period/4 + 2*period + 1n} {cmode - small}
+ {period/4 + 3*period} {cmode - small} {period/4 + 3*period + 1n} {cmode + tiny}
+ {period/4 + 4*period} {cmode + tiny} {period/4 + 4*period + 1n} {cmode - tiny})
VINN inn_src 0 PWL(0 {cmode + 20m}
+ {period/4 + 1*period} {cmode + 20m} {period/4 + 1*period + 1n} {cmode - small}
+ {period/4 + 2*period} {cmode - small} {period/4 + 2*period + 1n} {cmode + small}
+ {period/4 + 3*period} {cmode + small} {period/4 + 3*period + 1n} {cmode - tiny}
+ {period/4 + 4*period} {cmode - tiny} {period/4 + 4*period + 1n} {cmode + tiny})
RINP inp_src inp 500
RINN inn_src inn 500
CINP inp 0 830f
CINN inn 0 830f

XDUT inp inn clkc fast outp outn vdd 0 comparator

* next stage
XLOADP decp outp vddl 0 sg13g2_buf_1
XLOADN decn outn vddl 0 sg13g2_buf_1

VPROBEPERIOD probe_period 0 {period * 1e6}
RPROBEPERIOD probe_period 0 1meg

.control
save v(probe_period) v(vdd)
op
let value = v(probe_period) * 1e-6
set period = $&value
let value = $period / 500
set tmax = $&value
let value = 5.5 * $period
set stop = $&value
let value = $period / 100
set tstep = $&value

save v(xdut.done) v(outp) v(outn) v(vdd)
tran $tstep $stop 0 $tmax

* DONE rises once an evaluation, each evaluation from its clock edge to the next falling one
let half = v(vdd)[0] / 2
let value = length(time) - 1
set last = $&value
let value = length(time) - 2
set before = $&value
let high = v(xdut.done) gt half
let rising = high[1,$last] and not high[0,$before]
let later = time[1,$last]
let decision = v(outp) - v(outn)
let pulses_most = 0
let wrong = 0
let value = $period
set instant = $&value
meas tran warmup find decision at=$instant
let previous = 2 * (warmup gt 0) - 1

* outcome 1 is the right decision, 0 the previous one held, -1 a wrong one. at 1 uV
* either of the last two is within the comparator's own offset, so only the 0.05 LSB
* comparisons count as wrong
foreach comparison 1 2 3 4
  let from = $period / 2 + $comparison * $period
  let finish = from + $period / 2
  let inside = (later ge from) and (later lt finish)
  let pulses = mean(rising * inside) * $last
  if pulses > pulses_most
    let pulses_most = pulses
  end
  set instant = $&finish
  meas tran decided find decision at=$instant
  let right = 1 - 2 * (floor($comparison / 2) eq $comparison / 2)
  let sign = 2 * (decided gt 0) - 1
  let outcome = 1
  if sign ne right
    let outcome = -1
    if sign eq previous
      let outcome = 0
    end
  end
  if $comparison lt 3
    let wrong = wrong + (outcome ne 1)
  end
  let previous = sign
  echo "done_pulses_$comparison = $&pulses"
  echo "outcome_$comparison = $&outcome"
end

echo "done_pulses = $&pulses_most"
echo "decisions_wrong = $&wrong"
.endc

.end
