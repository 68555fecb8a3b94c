Design failures
===============

Each failure met while the converter was built, with its cause and its fix. Runs are named by
their bench and corner. All figures here come from schematic runs.

Sequencer
---------

Stuck start after reset
   Cause: the packet start was clocked by the rising edge of its own enable term, which was
   already high while RST_N was low, so releasing RST_N with fire high gave no edge and no
   packet. The sequencer bench found it in the case that releases reset with fire high.
   Fix: RST_N is part of the enable term, so the release itself is the edge.

Reset test reporting every sample unknown
   Cause: the test held RST_N at 0 from its declaration, so the simulator saw no edge and the
   flip-flops never reset.
   Fix: RST_N starts unknown and is driven low at time zero, as a power-on reset is.

Whole converter
---------------

Two packets for every comparator event
   Cause: the hysteretic comparator took 1.6 us to fall after the packet's droop (harvest, tt),
   longer than a packet plus the one on-time holdoff. Fire was still high when the holdoff
   re-armed the sequencer, so a second packet followed every event.
   Fix: the comparator's falling delay is now a requirement of its own, below the packet plus
   one on-time at every corner (design review, finding 11). Its tail and sink reference carry
   three times the current (230 nA tail) at the same device ratios, and the gain-stage load is
   four times its mirror. Fire now falls 1.22 us after the packet starts and the holdoff ends at
   1.34 us (harvest, tt). Idle current rose from 0.57 to 0.78 uA (idle, tt).

Short second packet
   Cause: DONE was gated by START, so it fell within a nanosecond of START falling and the
   next packet started before the on-time capacitor had been emptied. The second packet of a
   pair ran 190 ns instead of 580 ns (harvest, tt).
   Fix: a reset timer in the one-shot holds DONE high for about 10 ns after START falls, and
   the reset switch empties CT within 1 ns.

Harvest run too slow
   Cause: a print step of 1 ns also set the largest time step, so 420 us took 11 CPU minutes.
   Fix: a 20 ns print step. The run now takes about 1 CPU minute at tt.

Benches
-------

Stale or wrong flags in ngspice control blocks
   Cause: a comparison written with > inside let is read as output redirection, so the flag
   printed the measured value instead of 0 or 1.
   Fix: comparisons are written with gt and lt.

Command benches missing the other blocks
   Cause: a command bench gets only the cells that it lists, and the trim searches simulate
   the whole converter.
   Fix: both trim benches list every block.

On-time one-shot
----------------

Trim nodes shorted to the trim pins
   Cause: the capacitor bottom nodes trim0 to trim3 and the ports TRIM0 to TRIM3 were the same
   nets, because SPICE ignores case. The pins drew 0.3 to 0.5 mA.
   Fix: the nodes were renamed.

Mirror error at narrow widths
   Cause: a 0.8 um tail copied from a 2 um diode carried 45 nA instead of 20 nA.
   Fix: every copy of the bias diode is built from the same 1 um unit.

Current while START is high over budget
   Cause: the first comparator bias drew 5.13 uA at fast_hot and vIN 0.5 V.
   Fix: a narrower bias diode and a longer resistor, 4.45 uA, with the comparator delay at tt
   going from 18 to 21 ns.

Zero-current detector and power stage
-------------------------------------

Detector idle current of 58 uA
   Cause: a pull-down on the second-stage output conducted through both second-stage devices
   while EN was low.
   Fix: that node and the mirror gate are pulled up to VBAT instead.

Input pair current five times low
   Cause: the narrow reference diode carried far more current per square than the wide pair.
   Fix: its length is set from the operating point.

Decision delay of 25 ns
   Cause: large gates on the gain node and 1.9 uA in the pair.
   Fix: smaller load units, a short second-stage pair, 3 uA in the pair and a lower first
   inverter threshold, giving 12 ns at tt.

Bias-line kick at EN
   Cause: the gate charge of the PMOS trim units on the bias line moved it by 17 mV.
   Fix: a 3.2 pF hold capacitor and shorter trim units.

Power stage idle of 10.4 uA at fast_hot
   Cause: pfet_01v8 at 0.15 um leaks 8.9 nA/um at ff and 70 C.
   Fix: every PMOS of both blocks is at 0.18 um, and MP was widened from 760 to 900 um to keep
   its resistance.

Untrimmed detector offset too wide (open)
   Cause: the load devices and the narrow trim and early-trip devices give an offset sigma of
   2.8 mV at tt (30 samples of the block bench), against 1.3 mV planned.
   Fix: larger load devices at lower gm/ID, traded against the decision delay. Not done yet.

Hysteretic comparator and bias
------------------------------

Rising delay of 7.2 us
   Cause: with a cross-coupled load ratio near 1.05 the latch hardly regenerated, and its
   100 fF node had to swing 0.35 V on the small current that a 1.25 mV/us ramp gives.
   Fix: current-subtracting sinks beside small load devices, then grounded-gate cascodes, a
   70 nA tail and a smaller gain-stage mirror (2.5 us).

Comparator that never tripped
   Cause: a mirror ratioed by width gave three times the intended current, because narrow
   devices have a lower threshold, so the sinks swallowed the signal.
   Fix: equal unit devices.

Hysteresis spread under mismatch
   Cause: the 1 um^2 latch loads gave a hysteresis sigma of 3.2 mV (40 samples of the block
   bench, tt), with 10 of 40 parts above 9.25 mV. Copies made with m= in the tail, the sinks
   and the bias diode each drew one mismatch sample, which added about 1.2 mV.
   Fix: cross devices at twice the diodes, sinks taking about 89% of each side's current, and
   every matched device one instance. The 40 samples then gave a hysteresis of 3.0 to 8.9 mV
   with a sigma of 1.33 mV, and a trip-window centre sigma of 1.69 mV (block bench, tt, before
   the tail current was tripled for speed, so this run must be repeated).

Larger latch devices too slow
   Cause: at 2 um by 2 um the rising delay went from 2.5 to 4.4 us, because the off node must
   charge while the input ramps slowly.
   Fix: the latch stays at 1 um^2 and the robustness comes from the ratio and the sink share.

Bias cascode refused by the models
   Cause: no model bin covers a 30 um long device.
   Fix: two 15 um devices in series.

Harvest bench and measurements
------------------------------

Step cap of 20 ns too coarse for the efficiency
   Cause: halving the cap from 20 to 10 ns moved the efficiency by 0.27 points (harvest, tt,
   codes 6 and 8), above the 0.2 points allowed.
   Fix: the harvest run caps the step at 10 ns, where halving moves it by 0.01 points at tt
   and 0.11 points at fast_hot.

Packet measure lost after the second run of the comparator deck
   Cause: the hysteretic deck read the packet's start and end from vectors made with let,
   which belong to the plot of the first run, so the droop measure found nothing and voided
   the run (hysteretic, slow_cold).
   Fix: those times are kept in control variables before the second run.

Power-up figure refused for its unit
   Cause: a first packet 2 ns after the release, printed in microseconds, looked to signoff
   like a figure without its prefix (powerup, tt).
   Fix: the figure is printed in nanoseconds.

MN above 1.95 V for the whole drain at fast_hot (open)
   Cause: at fast_hot the battery itself is at 1.95 V, so LX sits above 1.95 V for as long as
   MP conducts, and each packet gives 137 to 144 ns above the limit against 2 ns (harvest,
   fast_hot, 10 ns cap). The body-diode interval at MN's turn-off is 0.5 to 0.8 ns at tt.
   Fix: none yet. The row holds MN's drain-source voltage against 1.95 V as written.
