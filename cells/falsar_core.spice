.subckt falsar_core VIP VIN SAMPLE CLKC FAST
+ UP0 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14 UP15
+ UP16 UP17 UP18 UP19 UP20 UP21 UP22 UP23 UP24 UP25 UP26 UP27 UP28 UP29 UP30 UP31
+ DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15
+ DN16 DN17 DN18 DN19 DN20 DN21 DN22 DN23 DN24 DN25 DN26 DN27 DN28 DN29 DN30 DN31
+ DECP DECN VREF VCM VDD VSS

* sampling switches
xsample_p VIP TOPP SAMPLE VDD VSS tgate
xsample_n VIN TOPN SAMPLE VDD VSS tgate

* array
xarray TOPP TOPN
+ BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13 BP14 BP15
+ BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 BN12 BN13 BN14 BN15
+ VSS cdac_array

* bottom-plate drivers, P side then N side
xdrive_p0 UP0 DN0 BP0 VREF VCM VDD VSS driver3
xdrive_p1 UP1 DN1 BP1 VREF VCM VDD VSS driver3
xdrive_p2 UP2 DN2 BP2 VREF VCM VDD VSS driver3
xdrive_p3 UP3 DN3 BP3 VREF VCM VDD VSS driver3
xdrive_p4 UP4 DN4 BP4 VREF VCM VDD VSS driver3
xdrive_p5 UP5 DN5 BP5 VREF VCM VDD VSS driver3
xdrive_p6 UP6 DN6 BP6 VREF VCM VDD VSS driver3
xdrive_p7 UP7 DN7 BP7 VREF VCM VDD VSS driver3
xdrive_p8 UP8 DN8 BP8 VREF VCM VDD VSS driver3
xdrive_p9 UP9 DN9 BP9 VREF VCM VDD VSS driver3
xdrive_p10 UP10 DN10 BP10 VREF VCM VDD VSS driver3
xdrive_p11 UP11 DN11 BP11 VREF VCM VDD VSS driver3
xdrive_p12 UP12 DN12 BP12 VREF VCM VDD VSS driver3
xdrive_p13 UP13 DN13 BP13 VREF VCM VDD VSS driver3
xdrive_p14 UP14 DN14 BP14 VREF VCM VDD VSS driver3
xdrive_p15 UP15 DN15 BP15 VREF VCM VDD VSS driver3
xdrive_n0 UP16 DN16 BN0 VREF VCM VDD VSS driver3
xdrive_n1 UP17 DN17 BN1 VREF VCM VDD VSS driver3
xdrive_n2 UP18 DN18 BN2 VREF VCM VDD VSS driver3
xdrive_n3 UP19 DN19 BN3 VREF VCM VDD VSS driver3
xdrive_n4 UP20 DN20 BN4 VREF VCM VDD VSS driver3
xdrive_n5 UP21 DN21 BN5 VREF VCM VDD VSS driver3
xdrive_n6 UP22 DN22 BN6 VREF VCM VDD VSS driver3
xdrive_n7 UP23 DN23 BN7 VREF VCM VDD VSS driver3
xdrive_n8 UP24 DN24 BN8 VREF VCM VDD VSS driver3
xdrive_n9 UP25 DN25 BN9 VREF VCM VDD VSS driver3
xdrive_n10 UP26 DN26 BN10 VREF VCM VDD VSS driver3
xdrive_n11 UP27 DN27 BN11 VREF VCM VDD VSS driver3
xdrive_n12 UP28 DN28 BN12 VREF VCM VDD VSS driver3
xdrive_n13 UP29 DN29 BN13 VREF VCM VDD VSS driver3
xdrive_n14 UP30 DN30 BN14 VREF VCM VDD VSS driver3
xdrive_n15 UP31 DN31 BN15 VREF VCM VDD VSS driver3

* comparator
xcompare TOPP TOPN CLKC FAST DECP DECN VDD VSS comparator

* top-plate wiring, tgate to array, 20 um of shielded Metal4 at 0.1 fF/um
cwire_sample_p TOPP VSS 2f
cwire_sample_n TOPN VSS 2f

* top-plate wiring, array to comparator, 30 um of shielded Metal4 at 0.1 fF/um
cwire_compare_p TOPP VSS 3f
cwire_compare_n TOPN VSS 3f

* driver to array, 25 um of Metal3 at 0.08 fF/um a group
cwire_drive_p0 BP0 VSS 2f
cwire_drive_p1 BP1 VSS 2f
cwire_drive_p2 BP2 VSS 2f
cwire_drive_p3 BP3 VSS 2f
cwire_drive_p4 BP4 VSS 2f
cwire_drive_p5 BP5 VSS 2f
cwire_drive_p6 BP6 VSS 2f
cwire_drive_p7 BP7 VSS 2f
cwire_drive_p8 BP8 VSS 2f
cwire_drive_p9 BP9 VSS 2f
cwire_drive_p10 BP10 VSS 2f
cwire_drive_p11 BP11 VSS 2f
cwire_drive_p12 BP12 VSS 2f
cwire_drive_p13 BP13 VSS 2f
cwire_drive_p14 BP14 VSS 2f
cwire_drive_p15 BP15 VSS 2f
cwire_drive_n0 BN0 VSS 2f
cwire_drive_n1 BN1 VSS 2f
cwire_drive_n2 BN2 VSS 2f
cwire_drive_n3 BN3 VSS 2f
cwire_drive_n4 BN4 VSS 2f
cwire_drive_n5 BN5 VSS 2f
cwire_drive_n6 BN6 VSS 2f
cwire_drive_n7 BN7 VSS 2f
cwire_drive_n8 BN8 VSS 2f
cwire_drive_n9 BN9 VSS 2f
cwire_drive_n10 BN10 VSS 2f
cwire_drive_n11 BN11 VSS 2f
cwire_drive_n12 BN12 VSS 2f
cwire_drive_n13 BN13 VSS 2f
cwire_drive_n14 BN14 VSS 2f
cwire_drive_n15 BN15 VSS 2f

.ends falsar_core
