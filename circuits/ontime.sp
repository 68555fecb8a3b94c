* ramp current source
* SENSE is the amplifier input and FORCE the top of RT. They are joined in ontime
* and kept apart here so that the loop can be broken in its own testbench.
.subckt ontime_source VIN SENSE FORCE RAMPOUT VBAT VSS BIAS OUT START ON

* bias diode
* 5 units of 10 na, each 2/4 for matching. Every copy uses the same unit.
xmbias BIAS BIAS VBAT VBAT sky130_fd_pr__pfet_01v8 w=2 l=4 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* amplifier tail
* 20 na, 2 of the 5 units of the bias diode
xmtail tail BIAS VBAT VBAT sky130_fd_pr__pfet_01v8 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* l=0.15 for its low threshold, so the tail keeps 0.5 v at vin 0.5 v and vbat 1.6 v, slow and
* cold. 36 um (0.28 na/um) keeps the amplifier offset near 6 mv sigma.
xminm left SENSE tail VBAT sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xminp right VIN tail VBAT sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58

* nmos loads and mirrors
* 10 na at 1.25 na/um, l=1: vgs about 0.37 v, gm/gds 140 (nfet table, l=1 vgs 0.36)
xmloadl left left VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmloadr right right VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsink OUT left VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmturn turn right VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos output mirror
* 10 na at 8 na/um, l=6: vsg near the force device's, so the two nmos mirror outputs see
* nearly equal vds
xmturnd turn turn VBAT VBAT sky130_fd_pr__pfet_01v8 w=1.26 l=6 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmsource OUT turn VBAT VBAT sky130_fd_pr__pfet_01v8 w=1.26 l=6 ad=0.365 as=0.365 pd=3.1 ps=3.1

* dominant pole
* 2 pf to vbat puts the unity-gain frequency at 70 to 100 khz, below the pole of RT, and
* holds OUT still when the ramp branch switches
xcout OUT VBAT sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* force device and its tenfold copy
* 100 na at 17 na/um, l=4: 24 um^2 each for matching, at the current density of a 1.5/1 device
xmforce fdrain OUT VBAT VBAT sky130_fd_pr__pfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcopy cdrain OUT VBAT VBAT sky130_fd_pr__pfet_01v8 w=6 l=4 m=10 mult=10 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cascodes from the bias pin
* l=0.15 for its low threshold: vsg 0.60 v at 100 na (pfet table, l=0.15 vgs 0.64 gives 0.37 ua/um),
* which leaves about 0.25 v (0.14 v at slow_cold) across the force device and its copy.
* The copy's drain then moves by that much instead of vbat when the ramp switch closes.
xmcasf FORCE BIAS fdrain VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcasc RAMPOUT BIAS cdrain VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=10 mult=10 ad=0.122 as=0.122 pd=1.42 ps=1.42

* copy reset
* Holds the copy's drain at VBAT while START is low, so that an energize that follows a holdoff
* within a few ns starts from the same copy state as one from idle. Through the copy's channel
* that node carries about 0.7 pf in triode, so the switch is 2 um wide (0.6 ns).
xmrest cdrain START VBAT VBAT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* charge return
* When the ramp switch closes, the copy goes from triode at zero current to saturation and its
* long channel gives up charge to OUT, which would raise the ramp current by a quarter. ON swings
* this device's source and drain from VSS to VBAT, where its channel forms at the copy's own vsg,
* so the charge it takes back follows the copy's over process, supply, temperature and vin.
* 16.5/4 is 0.27 of the copy's area.
xmreturn ON OUT ON VBAT sky130_fd_pr__pfet_01v8 w=16.5 l=4 ad=4.79 as=4.79 pd=33.58 ps=33.58

* RT
* 8 segments of 0.35 x 500 um, 3.99 mohm at tt
xrt1 FORCE rt1 VSS sky130_fd_pr__res_high_po_0p35 l=500
xrt2 rt1 rt2 VSS sky130_fd_pr__res_high_po_0p35 l=500
xrt3 rt2 rt3 VSS sky130_fd_pr__res_high_po_0p35 l=500
xrt4 rt3 rt4 VSS sky130_fd_pr__res_high_po_0p35 l=500
xrt5 rt4 rt5 VSS sky130_fd_pr__res_high_po_0p35 l=500
xrt6 rt5 rt6 VSS sky130_fd_pr__res_high_po_0p35 l=500
xrt7 rt6 rt7 VSS sky130_fd_pr__res_high_po_0p35 l=500
xrt8 rt7 VSS VSS sky130_fd_pr__res_high_po_0p35 l=500
.ends ontime_source

.subckt ontime VIN VBAT VSS IBIAS START DONE TRIM3 TRIM2 TRIM1 TRIM0

* ramp current
xsource VIN vr vr rampout VBAT VSS IBIAS gate START on ontime_source

* threshold
* The bias current is ptat over its own res_high_po resistor, so its product with RV is ptat
* (+3.3e-3/K). RT and RV are both res_high_po (+0.55e-3/K), and ipk = ct vth rt / (10 l) is flat
* when vth falls by 0.55e-3/K. 0.22 v across RV plus the nfet diode (0.42 v, -1.1 mv/K) gives
* that. The diode alone shifts vth with process, by +1.7% at ss and -1.5% at ff (0.656, 0.645
* and 0.636 v at 27 C and 1.8 v), so the trim covers that shift on top of RT and CT.
* 50 na copy of the bias diode
xmvth vth IBIAS VBAT VBAT sky130_fd_pr__pfet_01v8 w=2 l=4 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 9 segments of RT's own size, 4.49 mohm
xrv1 vth rv1 VSS sky130_fd_pr__res_high_po_0p35 l=500
xrv2 rv1 rv2 VSS sky130_fd_pr__res_high_po_0p35 l=500
xrv3 rv2 rv3 VSS sky130_fd_pr__res_high_po_0p35 l=500
xrv4 rv3 rv4 VSS sky130_fd_pr__res_high_po_0p35 l=500
xrv5 rv4 rv5 VSS sky130_fd_pr__res_high_po_0p35 l=500
xrv6 rv5 rv6 VSS sky130_fd_pr__res_high_po_0p35 l=500
xrv7 rv6 rv7 VSS sky130_fd_pr__res_high_po_0p35 l=500
xrv8 rv7 rv8 VSS sky130_fd_pr__res_high_po_0p35 l=500
xrv9 rv8 vgate VSS sky130_fd_pr__res_high_po_0p35 l=500
* 50 na at 5 na/um, l=1: vgs 0.42 v (nfet table, l=1 vgs 0.42 gives 5.5 na/um)
xmvdiode vgate vgate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* holds vth against the comparator's kick, 1 pf
xcvth vth VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* start buffers
* minimum inverters, fanout below 4 (inverter delay table, 45 and 60 ps)
xmstartbn startb START VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmstartbp startb START VBAT VBAT sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmstartdn startd startb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmstartdp startd startb VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26

* charge return drive
xmonn on startb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmonp on startb VBAT VBAT sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94

* ramp switch and reset
* The switch is a pfet because an nfet from VBAT at 1.6 v, slow and cold, runs out of gate drive
* with its source near vth, and the copy's current then stalls before the ramp reaches vth.
xmswitch ramp startb rampout VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
* reset: 2 um, about 0.6 ns with CT, so the ramp is empty well inside the reset timer
xmreset ramp startb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CT array
* Fixed part and trim bits are one 5.79 um square unit cell (72 fF at tt, 7% of CT at code 6),
* so the unit's edge capacitance scales with the code at every process. Codes 0 and 15 give 0.57
* and 1.64 times the capacitance at code 6, which leaves a code spare at each end for three
* sigma of mismatch from ss to ff.
* fixed part, 8 units
xct1 ramp VSS sky130_fd_pr__cap_mim_m3_1 w=5.79 l=5.79
xct2 ramp VSS sky130_fd_pr__cap_mim_m3_1 w=5.79 l=5.79
xct3 ramp VSS sky130_fd_pr__cap_mim_m3_1 w=5.79 l=5.79
xct4 ramp VSS sky130_fd_pr__cap_mim_m3_1 w=5.79 l=5.79
xct5 ramp VSS sky130_fd_pr__cap_mim_m3_1 w=5.79 l=5.79
xct6 ramp VSS sky130_fd_pr__cap_mim_m3_1 w=5.79 l=5.79
xct7 ramp VSS sky130_fd_pr__cap_mim_m3_1 w=5.79 l=5.79
xct8 ramp VSS sky130_fd_pr__cap_mim_m3_1 w=5.79 l=5.79

* trim bits of 1, 2, 4 and 8 units
* switches: 2 kohm at most, 1.5 ns with the largest bit
xctrim0_1 ramp bottom0 sky130_fd_pr__cap_mim_m3_1 w=5.79 l=5.79
xctrim1_1 ramp bottom1 sky130_fd_pr__cap_mim_m3_1 w=5.79 l=5.79
xctrim1_2 ramp bottom1 sky130_fd_pr__cap_mim_m3_1 w=5.79 l=5.79
xctrim2_1 ramp bottom2 sky130_fd_pr__cap_mim_m3_1 w=5.79 l=5.79
xctrim2_2 ramp bottom2 sky130_fd_pr__cap_mim_m3_1 w=5.79 l=5.79
xctrim2_3 ramp bottom2 sky130_fd_pr__cap_mim_m3_1 w=5.79 l=5.79
xctrim2_4 ramp bottom2 sky130_fd_pr__cap_mim_m3_1 w=5.79 l=5.79
xctrim3_1 ramp bottom3 sky130_fd_pr__cap_mim_m3_1 w=5.79 l=5.79
xctrim3_2 ramp bottom3 sky130_fd_pr__cap_mim_m3_1 w=5.79 l=5.79
xctrim3_3 ramp bottom3 sky130_fd_pr__cap_mim_m3_1 w=5.79 l=5.79
xctrim3_4 ramp bottom3 sky130_fd_pr__cap_mim_m3_1 w=5.79 l=5.79
xctrim3_5 ramp bottom3 sky130_fd_pr__cap_mim_m3_1 w=5.79 l=5.79
xctrim3_6 ramp bottom3 sky130_fd_pr__cap_mim_m3_1 w=5.79 l=5.79
xctrim3_7 ramp bottom3 sky130_fd_pr__cap_mim_m3_1 w=5.79 l=5.79
xctrim3_8 ramp bottom3 sky130_fd_pr__cap_mim_m3_1 w=5.79 l=5.79
xmtrim0 bottom0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmtrim1 bottom1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmtrim2 bottom2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmtrim3 bottom3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* comparator bias
* The comparator runs only while START is high. Its current comes from a resistor rather than
* from IBIAS because switching a 40x copy of the bias diode kicks every mirror on that pin.
* about 0.5 ua at 0.5 ua/um, l=0.5: vsg 1.0 v (pfet table, l=0.5 vgs 1.02 gives 0.54 ua/um)
xmcbias cbias cbias VBAT VBAT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrcbias1 cbias rcb1 VSS sky130_fd_pr__res_high_po_0p35 l=500
xrcbias2 rcb1 rcb2 VSS sky130_fd_pr__res_high_po_0p35 l=500
xrcbias3 rcb2 rcb3 VSS sky130_fd_pr__res_high_po_0p35 l=500
xmcbiason rcb3 startd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* comparator first stage
* tail, four widths of the bias diode
xmctail ctail cbias VBAT VBAT sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* l=0.15 for its low threshold: vsg about 0.6 v at 0.2 ua/um, so the tail keeps 0.3 v at
* vbat 1.6 v with vth 0.65 v (pfet table, l=0.15 vgs 0.58 gives 0.15 ua/um)
xmcramp cleft ramp ctail VBAT sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcvth cmid vth ctail VBAT sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 1 ua at 0.5 ua/um, l=0.5: vgs near 0.61 v (nfet table, l=0.5 vgs 0.60 gives 0.39 ua/um)
xmcloadl cleft cleft VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcloadr cmid cleft VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcclear cmid startb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* comparator second stage
* a copy of the load against the bias current, a quarter of the tail. It trips slightly
* before balance and the trim absorbs that.
xmcgain cout cmid VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcpull cout cbias VBAT VBAT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcpreset cout startd VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset timer
* x rises about 10 ns after START falls and falls at once when START rises. DONE waits for it,
* so a packet can never start on a ramp that has not been emptied.
* 0.42/4 pmos, about 2 ua into 20 fF (pfet table, l=4 at 1.8 v gives 4.8 ua/um)
xmtimerp xslow startd VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtimern xslow startd VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xctimer xslow VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xmtimerbn xb xslow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtimerbp xb xslow VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmtimern2 x xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmtimerp2 x xb VBAT VBAT sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94

* on-time limit
* If the ramp current fails (vin collapsed, RT open), DONE would never rise and MN would stay on.
* One 10 na bias unit charges 23 fF while START is high and pulls cout low after about 2 us at
* tt (1.5 us fast and hot, 2.7 us slow and cold), beyond the longest normal on-time of 0.9 us.
xmlimsrc lsrc IBIAS VBAT VBAT sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlimsw limit startb lsrc VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlimrst limit startb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclimit limit VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xmlimbn limitb limit VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlimbp limitb limit VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmlimon expired limitb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlimop expired limitb VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmlimdone cout expired VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* done gate
* DONE = not (START and cout, or x). At START rising the first term is up before x falls, so
* DONE cannot glitch high at the start of a packet. Series devices twice the size.
xmdonen1 DONE startd dn1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmdonen2 dn1 cout VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmdonen3 DONE x VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmdonep1 dp1 startd VBAT VBAT sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.974 as=0.974 pd=7.3 ps=7.3
xmdonep2 dp1 cout VBAT VBAT sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.974 as=0.974 pd=7.3 ps=7.3
xmdonep3 DONE x dp1 VBAT sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.974 as=0.974 pd=7.3 ps=7.3
.ends ontime
