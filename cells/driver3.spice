.subckt driver3 UP DN OUT VREF VCM VDD VSS

* UP and DN are never both high, which would set the vref and vss requests racing.

* interlock
* each path waits for the switch gates of the other two to cross off, sensed on the gates
* themselves or on an inverter behind them (GNB, GPB), never on a node ahead of a gate.
* the late input of each stack sits next to the output to avoid adding delay.

* vref request, GP = not(UP and GNB and GMP)
* 0.6u nmos for the three-high stack, 0.4u pmos
XMNP1 GP GMP p1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNP2 p1 GNB p2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNP3 p2 UP VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPP1 GP GMP VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMPP2 GP GNB VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMPP3 GP UP VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* vss request, NB = not(DN and GP and GMP)
XMNN1 NB GMP n1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNN2 n1 GP n2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNN3 n2 DN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPN1 NB GMP VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMPN2 NB GP VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMPN3 NB DN VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* vcm request, GMN = not(UP or DN or GN or GPB)
* 1.2u pmos for the four-high stack, since it charges the 2u vcm gate and the GMP inverter
XMPM1 GMN GPB m1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPM2 m1 GN m2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPM3 m2 DN m3 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPM4 m3 UP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNM1 GMN GPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNM2 GMN GN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNM3 GMN DN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNM4 GMN UP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* gate inverters
* minimum size, each drives at most three inputs
XMNNG GN NB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPNG GN NB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNNS GNB GN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPNS GNB GN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNPS GPB GP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPPS GPB GP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNMG GMP GMN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPMG GMP GMN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* vref switch
* kept small because its junctions and overlaps draw from VREF on every swing.
* 0.5u reaches VREF to 0.02 LSB 10 ns after the edge at ss_cold.
XMREF OUT GP VREF VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* vss switch
* full gate drive, 0.5u matches the vref switch
XMVSS OUT GN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* vcm gate
* l of 0.2u lowers the nmos threshold (reverse short channel), which sets the
* mid-rail conductance at ss_cold. 2u settles VREF to VCM, the slowest transition,
* in about 12 ns there. the pmos matters only at the faster corners.
XMCMN OUT GMN VCM VSS sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCMP OUT GMP VCM VDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends
