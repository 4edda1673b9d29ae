comparator decision time at a set clock duty, 0.5 LSB over the input common-mode range

* duty has no default here and comes from --at. CLKC is high while CLK is low, so
* evaluation takes (1 - duty) of the period

.param period = {625n - 562.5n * fast}
* 0.47 mV a side, 0.94 mV differential: half of the 1.883 mV LSB at the top plates
.param step = 0.47m

* supplies, logic drivers on their own rail
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* clock through a kit buffer, rising edges at period/2 + k*period
VCLK clk_src 0 PULSE(0 {vdd} {period/2} 1n 1n {(1 - duty)*period - 1n} {period})
RCLK clk_src clk_drive 50
XCLKBUF clkc clk_drive vddl 0 sg13g2_buf_1

VFAST fast_src 0 {fast * vdd}
RFAST fast_src fast 1k

* top plates behind 500 ohm
* comparison 0 is a warm-up at vcm, then common modes 0, 0.3 and 0.55 V, each with
* +0.5 LSB then -0.5 LSB, so every comparison must flip the latch
VINP inp_src 0 PWL(0 {vcm - 20m}
+ {period/4 + 1*period} {vcm - 20m} {period/4 + 1*period + 1n} {0.0 + step}
+ {period/4 + 2*period} {0.0 + step} {period/4 + 2*period + 1n} {0.0 - step}
+ {period/4 + 3*period} {0.0 - step} {period/4 + 3*period + 1n} {0.3 + step}
+ {period/4 + 4*period} {0.3 + step} {period/4 + 4*period + 1n} {0.3 - step}
+ {period/4 + 5*period} {0.3 - step} {period/4 + 5*period + 1n} {0.55 + step}
+ {period/4 + 6*period} {0.55 + step} {period/4 + 6*period + 1n} {0.55 - step})
VINN inn_src 0 PWL(0 {vcm + 20m}
+ {period/4 + 1*period} {vcm + 20m} {period/4 + 1*period + 1n} {0.0 - step}
+ {period/4 + 2*period} {0.0 - step} {period/4 + 2*period + 1n} {0.0 + step}
+ {period/4 + 3*period} {0.0 + step} {period/4 + 3*period + 1n} {0.3 - step}
+ {period/4 + 4*period} {0.3 - step} {period/4 + 4*period + 1n} {0.3 + step}
+ {period/4 + 5*period} {0.3 + step} {period/4 + 5*period + 1n} {0.55 - step}
+ {period/4 + 6*period} {0.55 - step} {period/4 + 6*period + 1n} {0.55 + step})
RINP inp_src inp 500
RINN inn_src inn 500
CINP inp 0 830f
CINN inn 0 830f

XDUT inp inn clkc fast outp outn vdd 0 comparator

* next stage
XLOADP decp outp vddl 0 sg13g2_buf_1
XLOADN decn outn vddl 0 sg13g2_buf_1

.save v(clkc) v(outp) v(outn) i(vdd)
.tran {period/125} {7 * period}

* each target edge is searched from its own clock edge on. a wrong or missing
* decision moves it to a later cycle, at least a period late, or leaves it
* unfound, which voids the run
.meas tran d1 trig v(clkc) val={vdd/2} rise=2 targ v(outp) val={vdd/2} rise=1 td={period/2 + 1*period}
.meas tran d2 trig v(clkc) val={vdd/2} rise=3 targ v(outn) val={vdd/2} rise=1 td={period/2 + 2*period}
.meas tran d3 trig v(clkc) val={vdd/2} rise=4 targ v(outp) val={vdd/2} rise=1 td={period/2 + 3*period}
.meas tran d4 trig v(clkc) val={vdd/2} rise=5 targ v(outn) val={vdd/2} rise=1 td={period/2 + 4*period}
.meas tran d5 trig v(clkc) val={vdd/2} rise=6 targ v(outp) val={vdd/2} rise=1 td={period/2 + 5*period}
.meas tran d6 trig v(clkc) val={vdd/2} rise=7 targ v(outn) val={vdd/2} rise=1 td={period/2 + 6*period}
.meas tran delay_ns param='max(max(max(d1, d2), max(d3, d4)), max(d5, d6)) * 1e9'

* supply energy of the six measured comparisons
.meas tran charge integ i(vdd) from={period/2 + 0.5*period} to={period/2 + 6.5*period}
.meas tran energy_fj param='-charge * vdd / 6 * 1e15'

.end
