.subckt zcd LX VBAT VSS IBIAS EN GP GP_B A B S R

* LX and VBAT are Kelvin taps at the drain and source of mp, routed apart from the power metal. In
* the schematic they are the same nets as the power stage's.

* bias line
* The 50 nA reference stays on between packets, so this line is held at no cost to the block. The
* diode is two fingers of the pair in series, so the pair current is about 96 times the
* reference at every corner: 4.8 uA a side keeps b's time constant, and with it the lag of the
* first stage behind LX, near half of what 48 times gave.
xm0a IBIAS IBIAS ibias_mid VBAT sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xm0b ibias_mid IBIAS VBAT VBAT sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.58 pd=2.29 ps=4.58

* sense switch and hold
* The sense switch is a 1/1000 replica of mp (same length, gate on GP), so the sink currents below
* set the trip as an inductor current that does not move with rmp. While mp is off the switch is
* open and the hold device keeps the sense node at VBAT, so the pair never starts a drain phase
* from LX near 0 V. The sense switch sits in its own n-well with a guard ring, because its LX
* side swings a diode drop beyond both rails; its body is tied to VBAT.
xss S GP LX VBAT sky130_fd_pr__pfet_01v8 w=0.9 l=0.18 ad=0.261 as=0.261 pd=2.38 ps=2.38
xsh S GP_B VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.9 l=0.18 ad=0.261 as=0.261 pd=2.38 ps=2.38
* always on, matches the sense switch
xsr R VSS VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.9 l=0.18 ad=0.261 as=0.261 pd=2.38 ps=2.38

* common-gate pair
xm1 A IBIAS R VBAT sky130_fd_pr__pfet_01v8 w=96 l=1 nf=48 ad=13.92 as=14.5 pd=109.92 ps=114.5
xm2 B IBIAS S VBAT sky130_fd_pr__pfet_01v8 w=96 l=1 nf=48 ad=13.92 as=14.5 pd=109.92 ps=114.5

* pair loads
xm3 A A ns VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm4 B A ns VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=7 mult=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
* one unit in eight as a diode sets the gain and time constant at b
xm4d B B ns VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmen ns EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends zcd
