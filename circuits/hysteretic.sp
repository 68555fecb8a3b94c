.subckt hysteretic VIN VREF VBAT VSS IBIAS FIRE

* bias mirror
* 10 na a unit, vsg about 0.92 v at 27 C (pfet table, l=2, vgs 0.92)
xmbias IBIAS IBIAS VBAT VBAT sky130_fd_pr__pfet_01v8 w=1 l=2 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* seven units, 70 na tail
xmtail tail IBIAS VBAT VBAT sky130_fd_pr__pfet_01v8 w=1 l=2 m=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 5 na into the sink reference (pfet table, l=4, vgs 0.90)
xmref sinkref IBIAS VBAT VBAT sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 5 na/um, gm/id about 24 (nfet table, l=4, vgs 0.44)
xmsinkref sinkref sinkref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* body tied to the common source to keep vsg low, about 0.77 v at 35 na, gm/id 22 (pfet table, l=1, vgs 0.76)
* 30/28 width ratio places the trip window about 3 mV above VREF
* area 30 um2 a side for about 1.5 mV sigma of the pair
xminp sinp VIN tail tail sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xminn sinn VREF tail tail sky130_fd_pr__pfet_01v8 w=28 l=1 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16

* cascodes with grounded gates
* they hide the drain capacitance of the wide pair from the latch nodes
* vsg about 0.86 v at 35 na keeps the pair drains near 0.86 v (pfet table, l=0.5, vgs 0.86)
xmcasp latchp VSS sinp VBAT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcasn latchn VSS sinn VBAT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* current subtraction
* each sink takes about 21 na of the 35 na, so the latch carries only the rest
* and its small devices add less offset
* area 32 um2, gm/id about 24 (nfet table, l=4, vgs 0.44)
xmsinkp latchp sinkref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsinkn latchn sinkref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled load
* cross devices 1.25 times the diodes set about 6.6 mV of hysteresis at 27 C
* small area keeps the latch nodes near 16 fF, gm/id about 25 at 13 na (nfet table, l=1, vgs 0.44)
xmdiodep latchp latchp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdioden latchn latchn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcrossp latchp latchn VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08
xmcrossn latchn latchp VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08

* gain stage
* copies of the diode currents, about 15 na while FIRE is low and none while high
xmsensep mirror latchp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsensen out latchn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* small mirror for a light output node (pfet table, l=1, vgs 0.88)
xmmirror mirror mirror VBAT VBAT sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmload out mirror VBAT VBAT sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverter
* the l=0.15 pfet has the low threshold (pfet table, l=0.15), which raises the switching point
* so FIRE rises early in the fall of out
xminvp FIRE out VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xminvn FIRE out VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends hysteretic
