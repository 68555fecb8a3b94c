.subckt bias VBAT VSS IB_HYST IB_ONTIME IB_ZCD

* beta multiplier core
* i = vt ln(8) / r in weak inversion, 54 mV over 1.08 mohm
* the body effect of xmcoren raises the drop to about 66 mV, so r is 1.32 mohm for 50 na
* pfet w/l 0.5 per unit at 10 na, gm/gds about 1900 so vbat barely moves the copy (pfet table, l=4, vgs 0.90)
xmcorep n1 p1 VBAT VBAT sky130_fd_pr__pfet_01v8 w=2 l=4 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcorediode p1 p1 VBAT VBAT sky130_fd_pr__pfet_01v8 w=2 l=4 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 12.5 na/um, gm/id about 24 (nfet table, l=4, vgs 0.48), l=4 for low dibl across vbat
xmcorediodn n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* eight times the diode for a 54 mV difference at 27 C
xmcoren p1 n1 source VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degeneration, four segments of about 1010 squares
* res_high_po at 325 ohm/sq, tc +0.5e-3/K, so the current rises about 12% from 27 to 70 C
xrdegen1 source degen1 VSS sky130_fd_pr__res_high_po w=0.35 l=330
xrdegen2 degen1 degen2 VSS sky130_fd_pr__res_high_po w=0.35 l=330
xrdegen3 degen2 degen3 VSS sky130_fd_pr__res_high_po w=0.35 l=330
xrdegen4 degen3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=330

* cascode gate
* 20 na into a long stacked diode (l=30 in all) puts ncas near 0.64 v in simulation
* so the output devices keep about 0.15 v of drain voltage
xmcasref ncas p1 VBAT VBAT sky130_fd_pr__pfet_01v8 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcasdiode ncas ncas stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmcasdiode2 stack ncas VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* outputs, each sinks about 50 na
* same device as the core diode, cascodes at 12.5 na/um (nfet table, l=1, vgs 0.46)
xmouthyst foothyst n1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcashyst IB_HYST ncas foothyst VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoutontime footontime n1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcasontime IB_ONTIME ncas footontime VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoutzcd footzcd n1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcaszcd IB_ZCD ncas footzcd VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* kick starts low on the capacitor, so xmkick pushes current into n1 until the core charges kick to vbat
* no current flows once kick reaches vbat, and a later rise of vbat turns xmkick on again
xmcharge kick p1 VBAT VBAT sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkick n1 kick VBAT VBAT sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 200 fF holds kick low through a 10 us ramp
xckick kick VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends bias
