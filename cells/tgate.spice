.subckt tgate IN OUT SAMPLE VDD VSS

* clock inverter
* drives the pmos gate and both well switches, about 4 fF
XMINVN SAMPLEB SAMPLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMINVP SAMPLEB SAMPLE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* nmos stack
* three in series with floating middle nodes cut the off-state leakage at ff_hot to
* about a fifth of one device. 0.5u each still passes 0.4 V in time at ss_cold.
XMN1 IN SAMPLE MID1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2 MID1 SAMPLE MID2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3 MID2 SAMPLE OUT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pmos in its own well
* the well follows IN while sampling, which removes the body effect that otherwise leaves
* a dead band near 0.5 V at ss_cold. l of 0.3u raises mid-rail conductance (reverse short
* channel). 3u gives 20 uS at 0.45 V against about 50 pA of drain leakage at ff_hot.
XMP IN SAMPLEB OUT WELL sg13_lv_pmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* well switches
* the well goes to VDD on the falling edge of SAMPLE, one inverter ahead of the pmos gate,
* so the well never sits below OUT once the switch is open. minimum size, they carry
* only the well's junction charge. the VDD switch sits in the VDD well, since in the
* switched well its source would forward-bias whenever IN is low.
XMWI WELL SAMPLEB IN WELL sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMWV WELL SAMPLE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends
