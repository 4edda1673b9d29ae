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

* the L half of P falls at 92 ns, that of N at 182 ns
vup_p up_p 0 pwl(0 {vdd} 92n {vdd} 93n 0)
vdn_p dn_p 0 pwl(0 0 92n 0 93n {vdd})
vup_n up_n 0 pwl(0 {vdd} 182n {vdd} 183n 0)
vdn_n dn_n 0 pwl(0 0 182n 0 183n {vdd})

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
.tran 0.1n 222n

* each step against the drift of an equal window before it, in V
.meas tran p_before find v(xcore.topp) at=50n
.meas tran p_start find v(xcore.topp) at=90n
.meas tran p_end find v(xcore.topp) at=130n
.meas tran pn_start find v(xcore.topn) at=90n
.meas tran pn_end find v(xcore.topn) at=130n
.meas tran n_before find v(xcore.topn) at=140n
.meas tran n_start find v(xcore.topn) at=180n
.meas tran n_end find v(xcore.topn) at=220n
.meas tran np_start find v(xcore.topp) at=180n
.meas tran np_end find v(xcore.topp) at=220n
.meas tran step_p param='(p_end-p_start)-(p_start-p_before)'
.meas tran step_n param='(n_end-n_start)-(n_start-n_before)'
.meas tran step_p_other param='pn_end-pn_start'
.meas tran step_n_other param='np_end-np_start'

.end
