.subckt comparator INP INN CLKC FAST OUTP OUTN VDD VSS

* clock and range decode
XCLKINV CLKB CLKC VDD VSS sg13g2_inv_2
XWIDEGATE WIDEB CLKC FAST VDD VSS sg13g2_nand2_1

* tail legs
* narrow leg, on in both ranges: long l keeps its current low for the low-power range
XMTN LEGS CLKB VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* wide leg, fast range only: 3u decides 0.5 LSB at 0.55 V common mode in 9.5 ns at ss_cold
XMTW LEGS WIDEB VDD VDD sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* tail cut
* in the fast range the tail opens once either latch node has flipped. the pair's sources
* and drains then stop short of VDD, which takes about 40 % off the kick of its channel
* charge onto the top plates. 6u costs 0.7 ns of decision time at 0.55 V common mode and
* ss_cold. the cut is held off in the low-power range: there the nodes share their charge
* at mid-rail after the cut, and the latch inverters then draw crowbar current for the
* rest of the 300 ns evaluation
XMCUT TAIL CUT LEGS VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XDONE DONE DPB DNB VDD VSS sg13g2_nand2_1
* nand2 and inv rather than and2_1, whose operating point failed in cdac_cp at ss_cold
XCUTGATE CUTB DONE FAST VDD VSS sg13g2_nand2_1
XCUTINV CUT CUTB VDD VSS sg13g2_inv_1

* input pair
* 10u/0.2u: 3 sigma offset inside 12 LSB, gate load inside the 30 fF top-plate budget
XM1 XP INP TAIL VDD sg13_lv_pmos w=10u l=0.2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2 XN INN TAIL VDD sg13_lv_pmos w=10u l=0.2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* integration capacitors
* 3u x 3u: integration long enough for 0.3 LSB rms noise at ss_hot
XCXP XP VSS cap_cmim w=3u l=3u
XCXN XN VSS cap_cmim w=3u l=3u

* latch
* cross-coupled pair: short l for regeneration speed, 2u to carry the integrated charge
XM3 DP DN XP VDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 DN DP XN VDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* nmos half: l of 0.6u keeps its mismatch small against the input pair's
XM5 DP DN VSS VSS sg13_lv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM6 DN DP VSS VSS sg13_lv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reset
* reset switches: minimum size, they discharge a few tens of fF within the half cycle
XMRXP XP CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRXN XN CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRDP DP CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRDN DN CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output latch
* the inverters give both latch nodes the same load in every state, so the held
* decision neither kicks back into them nor biases the next one
XINVP DPB DP VDD VSS sg13g2_inv_1
XINVN DNB DN VDD VSS sg13g2_inv_1
XNANDP OUTP DNB OUTN VDD VSS sg13g2_nand2_1
XNANDN OUTN DPB OUTP VDD VSS sg13g2_nand2_1

.ends
