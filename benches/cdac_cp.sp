cdac_cp: top-plate capacitance of falsar_core in hold, and the array's groups alone

.include ../cells/falsar_core.spice

* the series-pair middle nodes and the lone unit have no DC path, and gmin does
* not reach a node with only capacitors on it, so the operating point would fail
* and fall back to a transient one. A 1 Tohm shunt on every node gives them one
* and moves the top plates by far less than a microvolt over a window.
.option rshunt=1e12

.param charge = 40f
.param current = {charge/10n}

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
* at its track level (M half at VSS, L half at VREF)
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
xbuf_up8 up8 high vdd vss sg13g2_buf_1
xbuf_dn8 dn8 low vdd vss sg13g2_buf_1
xbuf_up9 up9 high vdd vss sg13g2_buf_1
xbuf_dn9 dn9 low vdd vss sg13g2_buf_1
xbuf_up10 up10 high vdd vss sg13g2_buf_1
xbuf_dn10 dn10 low vdd vss sg13g2_buf_1
xbuf_up11 up11 high vdd vss sg13g2_buf_1
xbuf_dn11 dn11 low vdd vss sg13g2_buf_1
xbuf_up12 up12 high vdd vss sg13g2_buf_1
xbuf_dn12 dn12 low vdd vss sg13g2_buf_1
xbuf_up13 up13 high vdd vss sg13g2_buf_1
xbuf_dn13 dn13 low vdd vss sg13g2_buf_1
xbuf_up14 up14 high vdd vss sg13g2_buf_1
xbuf_dn14 dn14 low vdd vss sg13g2_buf_1
xbuf_up15 up15 high vdd vss sg13g2_buf_1
xbuf_dn15 dn15 low vdd vss sg13g2_buf_1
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
xbuf_up24 up24 high vdd vss sg13g2_buf_1
xbuf_dn24 dn24 low vdd vss sg13g2_buf_1
xbuf_up25 up25 high vdd vss sg13g2_buf_1
xbuf_dn25 dn25 low vdd vss sg13g2_buf_1
xbuf_up26 up26 high vdd vss sg13g2_buf_1
xbuf_dn26 dn26 low vdd vss sg13g2_buf_1
xbuf_up27 up27 high vdd vss sg13g2_buf_1
xbuf_dn27 dn27 low vdd vss sg13g2_buf_1
xbuf_up28 up28 high vdd vss sg13g2_buf_1
xbuf_dn28 dn28 low vdd vss sg13g2_buf_1
xbuf_up29 up29 high vdd vss sg13g2_buf_1
xbuf_dn29 dn29 low vdd vss sg13g2_buf_1
xbuf_up30 up30 high vdd vss sg13g2_buf_1
xbuf_dn30 dn30 low vdd vss sg13g2_buf_1
xbuf_up31 up31 high vdd vss sg13g2_buf_1
xbuf_dn31 dn31 low vdd vss sg13g2_buf_1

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

* known charge on each top plate in turn, P then N
* the source reaches the flattened top-plate node by name
iinject_p 0 xcore.topp pulse(0 {current} 92n 1n 1n 9n 1)
iinject_n 0 xcore.topn pulse(0 {current} 182n 1n 1n 9n 1)

* lone unit, same pulse scaled to one unit of 128
xunit unit 0 cap_cmim w=2u l=2u
iinject_unit 0 unit pulse(0 {current/128} 92n 1n 1n 9n 1)

* array alone, top plates ramped, charge counted in each group's bottom plate
vramp ramp 0 pwl(0 0 20n 0 30n 1)
rramp_p ramp lone_topp 50
rramp_n ramp lone_topn 50
xlone lone_topp lone_topn
+ lone_bp0 lone_bp1 lone_bp2 lone_bp3 lone_bp4 lone_bp5 lone_bp6 lone_bp7
+ lone_bp8 lone_bp9 lone_bp10 lone_bp11 lone_bp12 lone_bp13 lone_bp14 lone_bp15
+ lone_bn0 lone_bn1 lone_bn2 lone_bn3 lone_bn4 lone_bn5 lone_bn6 lone_bn7
+ lone_bn8 lone_bn9 lone_bn10 lone_bn11 lone_bn12 lone_bn13 lone_bn14 lone_bn15
+ 0 cdac_array
vsense_p0 lone_bp0 0 0
vsense_p1 lone_bp1 0 0
vsense_p2 lone_bp2 0 0
vsense_p3 lone_bp3 0 0
vsense_p4 lone_bp4 0 0
vsense_p5 lone_bp5 0 0
vsense_p6 lone_bp6 0 0
vsense_p7 lone_bp7 0 0
vsense_p8 lone_bp8 0 0
vsense_p9 lone_bp9 0 0
vsense_p10 lone_bp10 0 0
vsense_p11 lone_bp11 0 0
vsense_p12 lone_bp12 0 0
vsense_p13 lone_bp13 0 0
vsense_p14 lone_bp14 0 0
vsense_p15 lone_bp15 0 0
vsense_n0 lone_bn0 0 0
vsense_n1 lone_bn1 0 0
vsense_n2 lone_bn2 0 0
vsense_n3 lone_bn3 0 0
vsense_n4 lone_bn4 0 0
vsense_n5 lone_bn5 0 0
vsense_n6 lone_bn6 0 0
vsense_n7 lone_bn7 0 0
vsense_n8 lone_bn8 0 0
vsense_n9 lone_bn9 0 0
vsense_n10 lone_bn10 0 0
vsense_n11 lone_bn11 0 0
vsense_n12 lone_bn12 0 0
vsense_n13 lone_bn13 0 0
vsense_n14 lone_bn14 0 0
vsense_n15 lone_bn15 0 0

.save v(xcore.topp) v(xcore.topn) v(unit) v(lone_topp) v(lone_topn)
+ i(vsense_p0) i(vsense_p1) i(vsense_p2) i(vsense_p3) i(vsense_p4) i(vsense_p5) i(vsense_p6) i(vsense_p7)
+ i(vsense_p8) i(vsense_p9) i(vsense_p10) i(vsense_p11) i(vsense_p12) i(vsense_p13) i(vsense_p14) i(vsense_p15)
+ i(vsense_n0) i(vsense_n1) i(vsense_n2) i(vsense_n3) i(vsense_n4) i(vsense_n5) i(vsense_n6) i(vsense_n7)
+ i(vsense_n8) i(vsense_n9) i(vsense_n10) i(vsense_n11) i(vsense_n12) i(vsense_n13) i(vsense_n14) i(vsense_n15)
.tran 0.1n 222n

* top plates, with the hold drift of an equal window before the pulse taken off
.meas tran p_before find v(xcore.topp) at=50n
.meas tran p_start find v(xcore.topp) at=90n
.meas tran p_end find v(xcore.topp) at=130n
.meas tran n_before find v(xcore.topn) at=140n
.meas tran n_start find v(xcore.topn) at=180n
.meas tran n_end find v(xcore.topn) at=220n
.meas tran unit_start find v(unit) at=90n
.meas tran unit_end find v(unit) at=130n
.meas tran ctop_p_ff param='charge*1e15/((p_end-p_start)-(p_start-p_before))'
.meas tran ctop_n_ff param='charge*1e15/((n_end-n_start)-(n_start-n_before))'
.meas tran cu_ff param='charge*1e15/128/(unit_end-unit_start)'

* groups alone, in units
.meas tran lone_p_low find v(lone_topp) at=15n
.meas tran lone_p_high find v(lone_topp) at=50n
.meas tran lone_n_low find v(lone_topn) at=15n
.meas tran lone_n_high find v(lone_topn) at=50n
.meas tran q_p0 integ i(vsense_p0) from=15n to=50n
.meas tran group_p0 param='q_p0*1e15/(lone_p_high-lone_p_low)/cu_ff'
.meas tran q_p1 integ i(vsense_p1) from=15n to=50n
.meas tran group_p1 param='q_p1*1e15/(lone_p_high-lone_p_low)/cu_ff'
.meas tran q_p2 integ i(vsense_p2) from=15n to=50n
.meas tran group_p2 param='q_p2*1e15/(lone_p_high-lone_p_low)/cu_ff'
.meas tran q_p3 integ i(vsense_p3) from=15n to=50n
.meas tran group_p3 param='q_p3*1e15/(lone_p_high-lone_p_low)/cu_ff'
.meas tran q_p4 integ i(vsense_p4) from=15n to=50n
.meas tran group_p4 param='q_p4*1e15/(lone_p_high-lone_p_low)/cu_ff'
.meas tran q_p5 integ i(vsense_p5) from=15n to=50n
.meas tran group_p5 param='q_p5*1e15/(lone_p_high-lone_p_low)/cu_ff'
.meas tran q_p6 integ i(vsense_p6) from=15n to=50n
.meas tran group_p6 param='q_p6*1e15/(lone_p_high-lone_p_low)/cu_ff'
.meas tran q_p7 integ i(vsense_p7) from=15n to=50n
.meas tran group_p7 param='q_p7*1e15/(lone_p_high-lone_p_low)/cu_ff'
.meas tran q_p8 integ i(vsense_p8) from=15n to=50n
.meas tran group_p8 param='q_p8*1e15/(lone_p_high-lone_p_low)/cu_ff'
.meas tran q_p9 integ i(vsense_p9) from=15n to=50n
.meas tran group_p9 param='q_p9*1e15/(lone_p_high-lone_p_low)/cu_ff'
.meas tran q_p10 integ i(vsense_p10) from=15n to=50n
.meas tran group_p10 param='q_p10*1e15/(lone_p_high-lone_p_low)/cu_ff'
.meas tran q_p11 integ i(vsense_p11) from=15n to=50n
.meas tran group_p11 param='q_p11*1e15/(lone_p_high-lone_p_low)/cu_ff'
.meas tran q_p12 integ i(vsense_p12) from=15n to=50n
.meas tran group_p12 param='q_p12*1e15/(lone_p_high-lone_p_low)/cu_ff'
.meas tran q_p13 integ i(vsense_p13) from=15n to=50n
.meas tran group_p13 param='q_p13*1e15/(lone_p_high-lone_p_low)/cu_ff'
.meas tran q_p14 integ i(vsense_p14) from=15n to=50n
.meas tran group_p14 param='q_p14*1e15/(lone_p_high-lone_p_low)/cu_ff'
.meas tran q_p15 integ i(vsense_p15) from=15n to=50n
.meas tran group_p15 param='q_p15*1e15/(lone_p_high-lone_p_low)/cu_ff'
.meas tran q_n0 integ i(vsense_n0) from=15n to=50n
.meas tran group_n0 param='q_n0*1e15/(lone_n_high-lone_n_low)/cu_ff'
.meas tran q_n1 integ i(vsense_n1) from=15n to=50n
.meas tran group_n1 param='q_n1*1e15/(lone_n_high-lone_n_low)/cu_ff'
.meas tran q_n2 integ i(vsense_n2) from=15n to=50n
.meas tran group_n2 param='q_n2*1e15/(lone_n_high-lone_n_low)/cu_ff'
.meas tran q_n3 integ i(vsense_n3) from=15n to=50n
.meas tran group_n3 param='q_n3*1e15/(lone_n_high-lone_n_low)/cu_ff'
.meas tran q_n4 integ i(vsense_n4) from=15n to=50n
.meas tran group_n4 param='q_n4*1e15/(lone_n_high-lone_n_low)/cu_ff'
.meas tran q_n5 integ i(vsense_n5) from=15n to=50n
.meas tran group_n5 param='q_n5*1e15/(lone_n_high-lone_n_low)/cu_ff'
.meas tran q_n6 integ i(vsense_n6) from=15n to=50n
.meas tran group_n6 param='q_n6*1e15/(lone_n_high-lone_n_low)/cu_ff'
.meas tran q_n7 integ i(vsense_n7) from=15n to=50n
.meas tran group_n7 param='q_n7*1e15/(lone_n_high-lone_n_low)/cu_ff'
.meas tran q_n8 integ i(vsense_n8) from=15n to=50n
.meas tran group_n8 param='q_n8*1e15/(lone_n_high-lone_n_low)/cu_ff'
.meas tran q_n9 integ i(vsense_n9) from=15n to=50n
.meas tran group_n9 param='q_n9*1e15/(lone_n_high-lone_n_low)/cu_ff'
.meas tran q_n10 integ i(vsense_n10) from=15n to=50n
.meas tran group_n10 param='q_n10*1e15/(lone_n_high-lone_n_low)/cu_ff'
.meas tran q_n11 integ i(vsense_n11) from=15n to=50n
.meas tran group_n11 param='q_n11*1e15/(lone_n_high-lone_n_low)/cu_ff'
.meas tran q_n12 integ i(vsense_n12) from=15n to=50n
.meas tran group_n12 param='q_n12*1e15/(lone_n_high-lone_n_low)/cu_ff'
.meas tran q_n13 integ i(vsense_n13) from=15n to=50n
.meas tran group_n13 param='q_n13*1e15/(lone_n_high-lone_n_low)/cu_ff'
.meas tran q_n14 integ i(vsense_n14) from=15n to=50n
.meas tran group_n14 param='q_n14*1e15/(lone_n_high-lone_n_low)/cu_ff'
.meas tran q_n15 integ i(vsense_n15) from=15n to=50n
.meas tran group_n15 param='q_n15*1e15/(lone_n_high-lone_n_low)/cu_ff'

* switched capacitance of each side, from the groups alone above. The drawn array
* couples each strip to its own units' plate margins as well, which the bottom
* plates switch, so only the rest counts as parasitic.
.meas tran switched_p_ff param='(q_p0+q_p1+q_p2+q_p3+q_p4+q_p5+q_p6+q_p7+q_p8+q_p9+q_p10+q_p11+q_p12+q_p13+q_p14+q_p15)*1e15/(lone_p_high-lone_p_low)'
.meas tran switched_n_ff param='(q_n0+q_n1+q_n2+q_n3+q_n4+q_n5+q_n6+q_n7+q_n8+q_n9+q_n10+q_n11+q_n12+q_n13+q_n14+q_n15)*1e15/(lone_n_high-lone_n_low)'
.meas tran cp_p_ff param='ctop_p_ff-switched_p_ff'
.meas tran cp_n_ff param='ctop_n_ff-switched_n_ff'
.meas tran cp_ff param='max(cp_p_ff, cp_n_ff)'
.meas tran cp_imbalance_ff param='cp_p_ff-cp_n_ff'
.meas tran alpha param='min(switched_p_ff/ctop_p_ff, switched_n_ff/ctop_n_ff)'

.end
