Photovoltaic harvesting boost converter
=======================================

The converter charges a 1.6 to 1.95 V battery from a photovoltaic source at 0.3 to 0.5 V above
VSS. It transfers energy in packets of fixed 5 mA peak inductor current through an
external 47 uH inductor and regulates the cell near a 0.40 V target by starting one packet each
time the cell voltage rises above it. The packet rate follows the cell power (about 63 kHz at
50 uW) while the loss of each packet stays the same, so the efficiency holds across cell power
until the idle current takes over at a few microwatts. A serial port sets the trims and the
enable, and reads a packet counter that meters the harvested energy.

The source must sit above VSS: a floating cell, or any 0.3 to 0.5 V source whose return is VSS.
An on-chip N-well-in-substrate cell cannot be connected. Its anode is the substrate, so a lit
cell holds its N-well 0.3 to 0.5 V below VSS, where MN's drain junction and channel would
conduct more than the cell's whole photocurrent (46 uA at tt and 199 uA at fast_hot with MN's
gate at VSS, extracted power stage). That cell needs an inverting packet converter referenced to
the substrate, with the same control, which is not part of this release.

Every transistor-level figure below comes from ngspice with the SKY130 models and the logic
co-simulated through Verilator, in the whole ``signoff run`` of the project's configurations
on a clean clone (2026-12-23). The source column says what was simulated. E means that the
power stage and the detector front end come from their extracted layout (capacitance only) and
every other block from its schematic with estimated wire loads, S means schematic alone, M
means the loss model (harvester/model.py) with its parameters from block runs at the same
corner, and RTL means the logic in Icarus.

Operation
---------

A packet runs through four states of the sequencer.

.. list-table::
   :header-rows: 1

   * - State
     - Switches
     - Ends
   * - idle
     - damping switch closed, LX held at VIN through 2.9 kohm
     - the comparator fires while the sequencer is armed and enabled
   * - energize
     - MN closed, one-shot running, detector biased
     - the one-shot's DONE, at 5 mA in the inductor, or its on-time limit after about 1.5 to
       2.7 us
   * - drain
     - MP closed, detector armed
     - the detector's ZERO, with the inductor current near +0.2 mA, which opens MP in its driver
   * - holdoff
     - damping switch closed, one-shot timing
     - the comparator's output falls, or three on-times pass

The sequencer is armed while the comparator's output is low and again at the end of a
holdoff, and a packet clears it, so one comparator event gives one packet. The comparator
falls about 1 to 1.4 us after a packet starts, later than the packet ends, so nearly every
packet is followed by a short holdoff. If the comparator stays high through three on-times
(a weak packet, or more light than the design point), the holdoff ends there and the next
packet follows at once, with the peak current of a packet from idle.
The comparator's tail and sinks are raised while a packet or a holdoff runs, so that its output
falls soon after the packet, and drop back to about a third between packets.
Both switches open and the damping switch closes while RST_N is low, and the inductor then
empties through MP's body diode into the battery. EN low lets the packet in flight finish.

The packet counter counts finished packets, at the end of each drain. The harvested energy is the
count times the energy of one packet, 0.77 nJ drawn from the cell at vIN 0.40 V (model, tt),
of which the efficiency below reaches the battery.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Battery voltage VBAT
     - 1.6 to 1.95 V
   * - Cell voltage VIN
     - 0.3 to 0.5 V
   * - Temperature
     - 0 to 70 C
   * - Inductor
     - 47 uH, 5.6 ohm series resistance
   * - Input capacitor
     - 100 nF
   * - Target VREF
     - 0.40 V
   * - Serial clock SCLK
     - at most 10 MHz

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VBAT, VSS
     - supply
     - battery and ground; every block runs from VBAT
   * - VIN
     - input
     - cell and input capacitor
   * - LX
     - inout
     - switching node, from VSS minus a diode drop to VBAT plus a diode drop
   * - VREF
     - input
     - regulation target
   * - RST_N
     - input
     - resets the logic, opens MN and MP and closes the damping switch
   * - SCLK, SDI, CS_N
     - input
     - serial port clock, data in and frame select
   * - SDO
     - output
     - serial port data out, driven at all times

The IP's top level (circuits/harvester_top.sp) has exactly these pins, with the serial port,
the packet counter and the sequencer inside it. The register's trim and enable outputs reach
the analog blocks as TON_TRIM[3:0], ZCD_TRIM[3:0] and EN. Most benches run the analog level
(circuits/harvester.sp) with those nets driven as static inputs, because they do not move
while packets run, and the top_level bench runs the whole top level through its pins.

Power-up
--------

RST_N must be held low for 200 us after VBAT reaches 1.6 V, so that the bias, the on-time
amplifier and its threshold have settled before the first packet (the bias settles in 22 us at
slow_cold, startup bench, and the threshold node needs about 25 us more). The powerup bench
ramps VBAT over 10 us with the cell lit and RST_N held for 200 us, and no packet starts before
the release at any corner. The startup_ramp bench ramps VBAT over 1 ms, and the bias has
settled before the ramp ends at every corner.

After reset CONTROL holds EN low with on-time code 6 and detector code 8. These codes are not a
part's own codes, so the host must write the codes found by the production trim, and only then
set EN, either in the same frame or in a later one. With the reset codes one packet at vIN
0.40 V gives the currents below (reset_codes bench, E, one part without mismatch), outside the
windows at slow_cold and fast_hot.

.. list-table:: One packet with the reset codes (reset_codes bench, E)
   :header-rows: 1

   * - Figure
     - slow_cold
     - tt
     - fast_hot
   * - Peak inductor current
     - 6.42 mA
     - 4.96 mA
     - 3.72 mA
   * - Inductor current at MP turn-off
     - -0.16 mA
     - 0.23 mA
     - 0.84 mA

EN stays low after reset, so the part harvests only once a host has written it. Harvesting with
no host needs a power-on reset of the IP's own, which is not part of this release.

Serial port
-----------

A frame is 24 bits, most significant first: a write bit, a 7-bit address and 16 data bits.
SDI is sampled on the rising edge of SCLK and SDO changes on the falling edge (mode 0). A frame
takes effect when CS_N rises after exactly 24 bits, so a shorter or longer frame, or CS_N
raised mid-word, changes nothing. SDO shifts out the addressed register in the 16 data bits
and carries no meaning during the command byte. CS_N must move at least 50 ns away from any SCLK
edge.

SDO is driven by a kit buffer (sky130_fd_sc_hd__buf_4) between VSS and VBAT whether CS_N is high
or low. It cannot share a line with another device's data output, so a host that reads several
devices on one line needs a buffer with an enable, or a line for each device. Every logic pin
switches between VSS and VBAT, so a host at another supply needs level shifters.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Access
     - Contents
     - Reset
   * - 0x00
     - CONTROL
     - read, write
     - TON_TRIM in bits 3:0, ZCD_TRIM in bits 7:4, EN in bit 8
     - 0x0086
   * - 0x01
     - PACKETS
     - read
     - packets finished since the last clear
     - 0
   * - 0x02
     - PACKETS_CLEAR
     - read
     - the same count, cleared when the frame completes
     - 0

Other addresses read as zero and ignore writes. The count runs on the packet events, and the
port samples its Gray-coded copy on the falling SCLK edge before the reply and converts it on
the next one, so a metastable bit has a whole SCLK period to settle. A clear moves the count's base to
the value that the frame reported, so a packet that ends while the reply is shifted out is
reported by the next read. The count wraps at 65536 packets, about 1 s at 50 uW, so it must
be read at least that often.

Characteristics
---------------

VBAT 1.80 V at tt, 1.60 V at slow_cold and 1.95 V at fast_hot, source at 50 uW and vIN 0.40 V.
Each corner's codes are those that the trim procedure finds at 27 C and 1.80 V for its
process: on-time codes 6, 3 and 11 and detector codes 8, 7 and 10 at tt, slow_cold and
fast_hot. The tt column is the typical value, and the slow_cold and fast_hot columns are the two
extremes simulated, which between them hold each figure's minimum and maximum. Every figure
comes from the bench runs of 2026-12-23 (make bench_times) on the present design, with the
harvest bench at tt and slow_cold run again alone after it reached its time-out in that load.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Specification
     - slow_cold
     - tt
     - fast_hot
     - Bench, source
   * - Net power into the battery
     - at least 30 uW
     - 44.0 uW
     - 43.1 uW
     - 41.2 uW
     - harvest, E
   * - Efficiency, battery power over cell power
     - at least 65%
     - 87.9%
     - 86.2%
     - 82.8%
     - harvest, E
   * - Efficiency from the loss model
     - within 3 points of the transistors
     - 88.6%
     - 87.1%
     - 84.1%
     - model, M
   * - Efficiency at 5 uW (stretch: at least 50%)
     -
     - 73.8%
     - 66.8%
     - 53.2%
     - model, M
   * - Cell power over whole packets
     - 47.5 to 52.5 uW
     - 50.1 uW
     - 50.0 uW
     - 49.7 uW
     - harvest, E
   * - Mean VIN
     - 0.385 to 0.415 V
     - 0.4003 V
     - 0.4001 V
     - 0.3990 V
     - harvest, E
   * - VIN ripple, peak to peak
     - at most 40 mV
     - 20.7 mV
     - 18.6 mV
     - 18.9 mV
     - harvest, E
   * - Packets per comparator event (20 events)
     - exactly 1
     - 1
     - 1
     - 1
     - harvest, E
   * - Peak inductor current, VIN 0.3 to 0.5 V
     - 4.25 to 5.75 mA
     - 4.96 to 5.27 mA
     - 4.84 to 5.05 mA
     - 4.92 to 5.12 mA
     - ontime, E
   * - Peak inductor current of packets that follow a holdoff at once, VIN held at 0.50 V
     - 4.25 to 5.75 mA
     - 5.27 to 5.28 mA
     - 5.07 mA
     - 5.17 mA
     - back_to_back, E
   * - Inductor current at MP turn-off, trimmed at 27 C and 1.80 V, 30 mismatch samples
     - -0.4 to +0.8 mA
     - -0.10 to 0.19 mA
     - 0.10 to 0.33 mA
     - 0.12 to 0.57 mA
     - zcd, E
   * - The same at mid-scale code 8, untrimmed
     -
     - -0.75 to 0.51 mA
     - -0.53 to 0.99 mA
     - -0.10 to 1.64 mA
     - zcd, E
   * - Detector decision delay, first-stage trip to MP's gate
     -
     - 12.26 to 12.30 ns
     - 9.06 to 9.10 ns
     - 7.30 ns
     - zcd, E
   * - Idle VBAT current, no packets, logic leakage included
     - at most 1.0 uA
     - 0.51 uA
     - 0.63 uA
     - 0.88 uA
     - idle, E
   * - RMN and RMP at 5 mA
     - RMN at most 1.6 ohm
     - 1.07, 5.42 ohm
     - 0.95, 4.24 ohm
     - 1.01, 3.71 ohm
     - model, E
   * - Phase margin of the on-time amplifier
     - at least 45 deg
     - 75.8 deg
     - 76.5 deg
     - 77.6 deg
     - ontime_loop, S
   * - Longest energize with the cell collapsed (on-time limit)
     -
     - 2717 ns
     - 2056 ns
     - 1491 ns
     - ontime_limit, S
   * - Bias start-up after a 10 us VBAT ramp, within 5%
     - at most 100 us
     - 22.3 us
     - 18.9 us
     - 16.3 us
     - startup, S
   * - Inductor emptied after RST_N in energize
     -
     - 78.8 ns
     - 74.3 ns
     - 75.8 ns
     - reset, E
   * - Time MN spends above 1.95 V and VBAT + 0.1 V at the handovers of one packet, with MP
       opened after the current reverses
     -
     - 0.86 ns
     - 0.75 ns
     - 0.99 ns
     - handover, E

Efficiency and losses
---------------------

.. image:: efficiency.png

The loss model splits each packet's energy into four parts. The Ohmic part is the inductor's
series resistance over the whole packet, RMN over tE and RMP over tD, each with iPK squared over
3. The gate-drive part is the charge that both chains draw from VBAT in one packet, times VBAT.
The controller part is the charge that the one-shot and the detector draw above their idle
current while START, EN and ARM are high, times VBAT. The quiescent part is the idle current,
with the logic's leakage, times VBAT over the packet period, so it alone grows as the cell power
falls. The model bench takes every parameter from block runs at the corner: RMN and RMP from an
operating point of the power stage, the gate charge from a transient of the chains through one
packet, the controller charge from the one-shot and the detector driven through one packet, the
number of on-times in a packet from the comparator's fall after a packet, the idle current from
the idle bench, and iPK, iOFF, tE and tD from one packet of the whole converter at the corner's
codes.

.. list-table:: Losses of one packet at 50 uW and vIN 0.40 V (model bench, M)
   :header-rows: 1

   * - Part
     - slow_cold
     - tt
     - fast_hot
   * - Energy drawn from the cell
     - 856 pJ
     - 771 pJ
     - 783 pJ
   * - Ohmic
     - 56.2 pJ
     - 45.6 pJ
     - 46.4 pJ
   * - Gate drive
     - 8.3 pJ
     - 11.0 pJ
     - 14.4 pJ
   * - Controller
     - 19.3 pJ
     - 25.6 pJ
     - 36.8 pJ
   * - Quiescent
     - 14.0 pJ
     - 17.4 pJ
     - 27.0 pJ
   * - Model efficiency
     - 88.6%
     - 87.1%
     - 84.1%
   * - Transistors (whole converter)
     - 87.9%
     - 86.2%
     - 82.8%
   * - Difference
     - 0.69 points
     - 0.88 points
     - 1.33 points
   * - Model at 5 uW
     - 73.8%
     - 66.8%
     - 53.2%

The model reads 0.7 to 1.3 points above the transistors at 50 uW. It leaves out the body diodes'
conduction through the dead times, the energy that the LX capacitance loses to the damping
switch after each drain, and the logic's own switching charge. The transistor points at 20 and
100 uW are run at tt alone, to keep CI within its budget.

Trim
----

.. image:: peak_current.png

.. image:: turn_off.png

The on-time trim sets the peak current and the detector trim sets the current left in the
inductor when MP opens. The detector's untrimmed spread (grey) is reported beside the trimmed
one in the plot above (zcd bench, 30 mismatch samples a corner, every packet of each sample).

A tester sees neither current, so the production procedure reads both from LX and the pins at
27 C and 1.80 V, with a 47 uH inductor of 5.6 ohm and VIN forced at 0.40 V.

1. Release RST_N with the reset codes (on-time 6, detector 8) and set EN, so that packets run.
2. Measure the time for which LX sits low in a packet and the mean VIN over it. The peak
   current is (vIN/R)(1 - exp(-t R/L)), with R the inductor's 5.6 ohm and a typical RMN of
   1 ohm. Step the on-time code by the predicted number of codes (0.36 mA a code), then one
   code at a time toward 5 mA until it is passed, and keep the code nearest 5 mA.
3. At that on-time code, digitize LX from MP's turn-off (LX leaving VBAT by more than 50 mV)
   for 120 ns and integrate LX minus VIN. The area divided by L is the current left when MP
   opened, of either sign, whatever path takes it. Search the detector code in the same way
   for +0.2 mA, starting at code 8 with a predicted 0.16 mA a code (a higher code leaves less).
4. Write both codes into CONTROL.

Two to five packets set each code. ``make production_trim`` applies the procedure to 30 mismatch
samples at each process corner in simulation, with the power stage and the detector front end
extracted, then runs each part with its codes at 0 C and 1.60 V and at 70 C and 1.95 V. It ran on
2026-12-23 on the present design and took 122 CPU minutes on a loaded machine.

.. list-table:: Parts trimmed by the production procedure, 30 mismatch samples a process (production bench, E)
   :header-rows: 1

   * - Figure
     - ss process
     - tt process
     - ff process
   * - Peak current at 0 C and 1.60 V
     - 4.86 to 5.28 mA
     - 4.87 to 5.19 mA
     - 4.91 to 5.16 mA
   * - Peak current at 70 C and 1.95 V
     - 4.76 to 5.21 mA
     - 4.82 to 5.16 mA
     - 4.88 to 5.15 mA
   * - Current at MP turn-off at 0 C and 1.60 V
     - -0.06 to 0.14 mA
     - -0.09 to 0.13 mA
     - -0.06 to 0.17 mA
   * - Current at MP turn-off at 70 C and 1.95 V
     - 0.31 to 0.60 mA
     - 0.20 to 0.57 mA
     - 0.21 to 0.54 mA
   * - Parts inside both windows at both ends
     - 30 of 30
     - 30 of 30
     - 30 of 30
   * - On-time codes
     - 2 to 3
     - 5 to 7
     - 10 to 12
   * - Detector codes
     - 1 to 11
     - 3 to 13
     - 5 to 14

No part needs an on-time code below 2 or above 12, so two codes at least are spare at each end
of the on-time range. The detector range has one code spare at each end (an ss part at code 1
and an ff part at code 14). Over every trial of that run the estimates lie within 0.008 mA of
the simulated peak current (265 trials) and 0.003 mA of the simulated current at MP turn-off
(252 trials).

Noise
-----

The input-referred noise of the two comparators is an estimate from ngspice's small-signal
noise analysis, because ngspice has no periodic noise analysis. Each first stage is linearised
at its decision point: the hysteretic comparator 30 uV below its upper trip point, and the
detector at its trip point while enabled and armed with MP's gate low. The density is
integrated from 1 Hz over a bandwidth set by the comparator's own response, 1/(4 t_d) of the
rising delay for the hysteretic comparator and the noise bandwidth of its first stage for the
detector. The latch's regeneration, the detector's bias changing through a packet and the
stages after the first are left out. The figures come from ``make noise`` (benches/noise/run.sh)
with every block from its schematic.

.. list-table:: Input-referred noise, estimate (noise decks, S)
   :header-rows: 1

   * - Figure
     - slow_cold
     - tt
     - fast_hot
   * - Hysteretic comparator, density at 1 kHz
     - 466 nV/rtHz
     - 430 nV/rtHz
     - 397 nV/rtHz
   * - Hysteretic comparator, density at 1 MHz
     - 193 nV/rtHz
     - 182 nV/rtHz
     - 173 nV/rtHz
   * - Hysteretic comparator, bandwidth and rms
     - 150 kHz, 100 uV
     - 163 kHz, 95 uV
     - 179 kHz, 90 uV
   * - Detector, density at 1 kHz
     - 198 nV/rtHz
     - 180 nV/rtHz
     - 172 nV/rtHz
   * - Detector, density at 1 MHz
     - 37 nV/rtHz
     - 35 nV/rtHz
     - 34 nV/rtHz
   * - Detector, bandwidth and rms
     - 7.5 MHz, 99 uV
     - 9.0 MHz, 101 uV
     - 10.1 MHz, 104 uV

The comparator's 0.1 mV rms is small against its 6 mV hysteresis, and the detector's 0.1 mV
rms is about 27 uA of inductor current at fast_hot, against the 1.2 mA window. The current
sinks of the hysteretic comparator and the loads of the detector's first stage set most of the
noise. With the detector front end from its extracted layout (tt) the density is the same and
the bandwidth falls to 4.9 MHz, giving 73 uV rms.

Logic timing
------------

The logic (serial port, packet counter and sequencer, 110 flip-flops) goes through the kit's
stock OpenROAD flow on sky130_fd_sc_hd (flow/), with ss, -40 C, 1.60 V as its slow corner and
ff, -40 C, 1.95 V as its fast one, and is timed at ss and ff at both -40 and 100 C with a 5%
derate. Each slack below is the worse of the two temperatures. The switch commands must follow
DONE and ZERO within 2 ns at the slow corners, and SCLK runs at 10 MHz. The gate-level run is the
logic bench on the routed netlist with the flow's delays (SDF) at ss and ff at -40 C.

.. list-table:: Logic through the flow (flow bench)
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Violations after detailed routing
     - 0
     - 0
   * - Worst setup slack, slow corners
     - at least 0
     - 0.103 ns
   * - Worst hold slack, slow corners
     - at least 0
     - 0.597 ns
   * - Worst setup slack, fast corners
     - at least 0
     - 1.402 ns
   * - Worst hold slack, fast corners
     - at least 0
     - 0.190 ns
   * - Failures and unknown outputs of the logic bench, routed netlist, slow and fast
     - 0
     - 0

The analog runs give every logic output the routed netlist's longest event-to-switch delay at
their corner: 6.27 ns at slow_cold (ss, -40 C), 2.76 ns at tt and 1.69 ns at fast_hot (ff,
100 C). ZERO opens MP in its driver without waiting for the logic. Paths between two events are
bounded by 5 ns and have no hold check, because the events share no time base. A fall of FIRE
within 5 ns of a rise of DONE is a race that no timing check covers.

Layout
------

.. image:: power_stage_layout.png

.. image:: zcd_layout.png

The power stage and the detector front end are drawn by gdstk scripts (layout/power_stage.py,
layout/zcd.py) and pass DRC in KLayout and Magic, LVS in netgen and extraction. MN has 80
fingers of 10 um at 0.15 um and MP 90 fingers of 10 um at 0.18 um, each in its own guard ring,
with Kelvin taps at MP's own source and drain for the detector. The detector's pair and loads
sit in a common-centroid array with dummies. The gate chains, the detector's decision stages,
the one-shot, the comparator and the bias are not drawn.

Known limitations
-----------------

* The source must sit above VSS. The on-chip N-well-in-substrate cell, whose N-well sits 0.3 to
  0.5 V below VSS, cannot be connected, and the inverting converter that it needs is not part of
  this release.
* The IP does not stop charging when VBAT reaches 1.95 V. Nothing senses VBAT.
* The IP is not specified below VBAT 1.6 V. At 1.3 V MN conducts 1287 and 1372 ns in the first
  two packets against 395 to 421 ns at 1.8 V (powerup bench, tt, E), about three times as long,
  so the peak current rises far above the window.
* VREF must come from the host within 5.5 mV of 0.40 V. The comparator's offset under mismatch
  and the peak current's window leave the mean of VIN within 9.4 mV of VREF (design notes,
  input regulation budget), and the specification allows 15 mV.
* EN stays low after reset, and the IP has no power-on reset of its own, so it harvests only
  once a host has written CONTROL.
* The untrimmed offset of the zero-current detector spreads by 0.44 mA sigma at fast_hot
  (zcd bench, 30 samples), above the 0.35 mA planned. Over 200 fast_hot samples every part
  trimmed into the window with detector codes 5 to 14 (make zcd_yield, sigma 0.37 mA, on the
  detector as it stood before the logic's delay and ZERO's path into the driver changed).
* The gate drivers and the detector's decision stages are not drawn, so their wiring is
  estimated.
* Through the drain phase at a 1.95 V battery LX, and with it MN's drain, holds VBAT plus at
  most 27 mV, 1.4% above the 0 to 1.95 V range in which the kit's 1.8 V device models are
  stated valid. When MP opens with current left, MP's body diode holds LX near VBAT plus a
  diode drop until the inductor empties.
* The packet count wraps after 65536 packets.
