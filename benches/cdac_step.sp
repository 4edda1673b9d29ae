cdac_step: top-plate step of falsar_core when one side's L half falls from VREF to VSS through its drivers

.include ../cells/falsar_core.spice

* the series-pair middle nodes have no DC path, and gmin does not reach a node
* with only capacitors on it, so every node gets a 1 Tohm shunt
.option rshunt=1e12

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vref_source vref_source 0 {vref}
rref vref_source vref 50
vcm_source vcm_source 0 {vcm}
rcm vcm_source vcm 50

* inputs at the common mode
vinput input 0 {vcm}
rip input vip 500
rin input vin 500

* logic through kit buffers
* sample once, then hold with the comparator in reset and every bottom plate
* at its track level (M half at VSS, L half at VREF) until its step
vsample sample_drive 0 pulse({vdd} 0 10n 1n 1n 1 2)
vlow low 0 0
vhigh high 0 {vdd}
xbuf_sample sample sample_drive vdd vss sg13g2_buf_1
xbuf_clkc clkc low vdd vss sg13g2_buf_1
xbuf_fast fast low vdd vss sg13g2_buf_1
xbuf_up0 up0 low vdd vss sg13g2_buf_1
xbuf_dn0 dn0 high vdd vss sg13g2_buf_1
xbuf_up1 up1 low vdd vss sg13g2_buf_1
xbuf_dn1 dn1 high vdd vss sg13g2_buf_1
xbuf_up2 up2 low vdd vss sg13g2_buf_1
xbuf_dn2 dn2 high vdd vss sg13g2_buf_1
xbuf_up3 up3 low vdd vss sg13g2_buf_1
xbuf_dn3 dn3 high vdd vss sg13g2_buf_1
xbuf_up4 up4 low vdd vss sg13g2_buf_1
xbuf_dn4 dn4 high vdd vss sg13g2_buf_1
xbuf_up5 up5 low vdd vss sg13g2_buf_1
xbuf_dn5 dn5 high vdd vss sg13g2_buf_1
xbuf_up6 up6 low vdd vss sg13g2_buf_1
xbuf_dn6 dn6 high vdd vss sg13g2_buf_1
xbuf_up7 up7 low vdd vss sg13g2_buf_1
xbuf_dn7 dn7 high vdd vss sg13g2_buf_1
xbuf_up8 up8 up_p vdd vss sg13g2_buf_1
xbuf_dn8 dn8 dn_p vdd vss sg13g2_buf_1
xbuf_up9 up9 up_p vdd vss sg13g2_buf_1
xbuf_dn9 dn9 dn_p vdd vss sg13g2_buf_1
xbuf_up10 up10 up_p vdd vss sg13g2_buf_1
xbuf_dn10 dn10 dn_p vdd vss sg13g2_buf_1
xbuf_up11 up11 up_p vdd vss sg13g2_buf_1
xbuf_dn11 dn11 dn_p vdd vss sg13g2_buf_1
xbuf_up12 up12 up_p vdd vss sg13g2_buf_1
xbuf_dn12 dn12 dn_p vdd vss sg13g2_buf_1
xbuf_up13 up13 up_p vdd vss sg13g2_buf_1
xbuf_dn13 dn13 dn_p vdd vss sg13g2_buf_1
xbuf_up14 up14 up_p vdd vss sg13g2_buf_1
xbuf_dn14 dn14 dn_p vdd vss sg13g2_buf_1
xbuf_up15 up15 up_p vdd vss sg13g2_buf_1
xbuf_dn15 dn15 dn_p vdd vss sg13g2_buf_1
xbuf_up16 up16 low vdd vss sg13g2_buf_1
xbuf_dn16 dn16 high vdd vss sg13g2_buf_1
xbuf_up17 up17 low vdd vss sg13g2_buf_1
xbuf_dn17 dn17 high vdd vss sg13g2_buf_1
xbuf_up18 up18 low vdd vss sg13g2_buf_1
xbuf_dn18 dn18 high vdd vss sg13g2_buf_1
xbuf_up19 up19 low vdd vss sg13g2_buf_1
xbuf_dn19 dn19 high vdd vss sg13g2_buf_1
xbuf_up20 up20 low vdd vss sg13g2_buf_1
xbuf_dn20 dn20 high vdd vss sg13g2_buf_1
xbuf_up21 up21 low vdd vss sg13g2_buf_1
xbuf_dn21 dn21 high vdd vss sg13g2_buf_1
xbuf_up22 up22 low vdd vss sg13g2_buf_1
xbuf_dn22 dn22 high vdd vss sg13g2_buf_1
xbuf_up23 up23 low vdd vss sg13g2_buf_1
xbuf_dn23 dn23 high vdd vss sg13g2_buf_1
xbuf_up24 up24 up_n vdd vss sg13g2_buf_1
xbuf_dn24 dn24 dn_n vdd vss sg13g2_buf_1
xbuf_up25 up25 up_n vdd vss sg13g2_buf_1
xbuf_dn25 dn25 dn_n vdd vss sg13g2_buf_1
xbuf_up26 up26 up_n vdd vss sg13g2_buf_1
xbuf_dn26 dn26 dn_n vdd vss sg13g2_buf_1
xbuf_up27 up27 up_n vdd vss sg13g2_buf_1
xbuf_dn27 dn27 dn_n vdd vss sg13g2_buf_1
xbuf_up28 up28 up_n vdd vss sg13g2_buf_1
xbuf_dn28 dn28 dn_n vdd vss sg13g2_buf_1
xbuf_up29 up29 up_n vdd vss sg13g2_buf_1
xbuf_dn29 dn29 dn_n vdd vss sg13g2_buf_1
xbuf_up30 up30 up_n vdd vss sg13g2_buf_1
xbuf_dn30 dn30 dn_n vdd vss sg13g2_buf_1
xbuf_up31 up31 up_n vdd vss sg13g2_buf_1
xbuf_dn31 dn31 dn_n vdd vss sg13g2_buf_1

* one side's L half falls at 92 ns in each of two runs, P in the first and N in the second.
* both runs start from the same state because the other plate follows a step partly through
* the comparator's tail node, which a first step leaves discharged
.param step_p_at = 92n
.param step_n_at = 1
vup_p up_p 0 pwl(0 {vdd} {step_p_at} {vdd} {step_p_at + 1n} 0)
vdn_p dn_p 0 pwl(0 0 {step_p_at} 0 {step_p_at + 1n} {vdd})
vup_n up_n 0 pwl(0 {vdd} {step_n_at} {vdd} {step_n_at + 1n} 0)
vdn_n dn_n 0 pwl(0 0 {step_n_at} 0 {step_n_at + 1n} {vdd})

* core, decisions loaded with the next stage
xcore vip vin sample clkc fast
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15
+ up16 up17 up18 up19 up20 up21 up22 up23 up24 up25 up26 up27 up28 up29 up30 up31
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15
+ dn16 dn17 dn18 dn19 dn20 dn21 dn22 dn23 dn24 dn25 dn26 dn27 dn28 dn29 dn30 dn31
+ decp decn vref vcm vdd vss falsar_core
xload_p decp_load decp vdd vss sg13g2_buf_1
xload_n decn_load decn vdd vss sg13g2_buf_1

* the comparator's output latch is balanced at the operating point; start it in one state
.nodeset v(decp)=0 v(decn)=1


.save v(xcore.topp) v(xcore.topn) v(vref)
.tran 0.1n 132n

* each step against the drift of an equal window before it, in V
.control
run
meas tran own_before find v(xcore.topp) at=50n
meas tran own_start find v(xcore.topp) at=90n
meas tran own_end find v(xcore.topp) at=130n
meas tran other_before find v(xcore.topn) at=50n
meas tran other_start find v(xcore.topn) at=90n
meas tran other_end find v(xcore.topn) at=130n
let step_p = (own_end - own_start) - (own_start - own_before)
let step_p_other = (other_end - other_start) - (other_start - other_before)
print step_p step_p_other

alterparam step_p_at = 1
alterparam step_n_at = 92n
reset
run
meas tran own_before find v(xcore.topn) at=50n
meas tran own_start find v(xcore.topn) at=90n
meas tran own_end find v(xcore.topn) at=130n
meas tran other_before find v(xcore.topp) at=50n
meas tran other_start find v(xcore.topp) at=90n
meas tran other_end find v(xcore.topp) at=130n
let step_n = (own_end - own_start) - (own_start - own_before)
let step_n_other = (other_end - other_start) - (other_start - other_before)
print step_n step_n_other
.endc

.end
