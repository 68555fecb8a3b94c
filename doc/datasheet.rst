Photovoltaic harvesting boost converter
=======================================

The converter charges a 1.6 to 1.95 V battery from a single on-chip N-well photovoltaic cell at
0.3 to 0.5 V. It transfers energy in packets of fixed 5 mA peak inductor current through an
external 47 uH inductor and regulates the cell near a 0.40 V target by starting one packet each
time the cell voltage rises above it. At 50 uW the packet rate is about 63 kHz.

Every figure below comes from ngspice with the SKY130 models and the sequencer co-simulated
through Verilator, in the whole ``signoff run`` of the project's configurations on a clean clone
(2026-12-22). The power stage and the detector front end are simulated from their extracted
layout (capacitance only) wherever a bench contains them, and every other block from its
schematic with estimated wire loads. Each figure names the bench and corner that made it.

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
   * - EN
     - input
     - enables packets; a packet in flight completes when EN falls
   * - RST_N
     - input
     - resets the sequencer, opens MN and MP and closes the damping switch
   * - TON_TRIM[3:0]
     - input
     - on-time trim, 5% of CT at code 6 a step; the typical process trims to code 6
   * - ZCD_TRIM[3:0]
     - input
     - detector offset trim, about 0.15 mA of current at MP turn-off a step, mid-scale code 8

Logic levels are VSS and VBAT. Trim codes must be static while packets run. RST_N must be held low
for 200 us after VBAT reaches 1.6 V, so that the bias, the on-time amplifier and its threshold
have settled before the first packet (the bias settles in 22 us at slow_cold, startup bench, and
the threshold node needs about 25 us more). The powerup bench ramps VBAT over 10 us with the
cell lit and RST_N held for 200 us, and no packet starts before the release at any corner.

Characteristics
---------------

VBAT 1.80 V at tt, 1.60 V at slow_cold and 1.95 V at fast_hot, cell at 50 uW. The trim codes
are those that the trim procedure finds at 27 C and 1.80 V for the corner's process: on-time
codes 6, 1 and 13 and detector codes 8, 6 and 9 at tt, slow_cold and fast_hot.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Specification
     - tt
     - slow_cold
     - fast_hot
     - Bench
   * - Net power into the battery
     - at least 30 uW
     - 42.7 uW
     - 43.9 uW
     - 40.2 uW
     - harvest
   * - Efficiency, battery power over cell power
     - at least 65%
     - 85.8%
     - 87.7%
     - 81.0%
     - harvest
   * - Cell power over whole packets
     - 47.5 to 52.5 uW
     - 49.8 uW
     - 50.0 uW
     - 49.6 uW
     - harvest
   * - Mean VIN
     - 0.385 to 0.415 V
     - 0.3986 V
     - 0.3996 V
     - 0.3976 V
     - harvest
   * - VIN ripple, peak to peak
     - at most 40 mV
     - 18.9 mV
     - 19.2 mV
     - 18.9 mV
     - harvest
   * - Packets per comparator event (20 events)
     - exactly 1
     - 1
     - 1
     - 1
     - harvest
   * - Packet rate
     -
     - 63.0 kHz
     - 62.2 kHz
     - 63.2 kHz
     - harvest
   * - Peak inductor current, VIN 0.3 to 0.5 V
     - 4.25 to 5.75 mA
     - 4.88 to 5.10 mA
     - 4.81 to 5.08 mA
     - 4.92 to 5.13 mA
     - ontime
   * - Inductor current at MP turn-off, trimmed at 27 C and 1.80 V, 30 mismatch samples
     - -0.4 to +0.8 mA
     - 0.09 to 0.32 mA
     - -0.10 to 0.14 mA
     - 0.13 to 0.59 mA
     - zcd
   * - The same at mid-scale code 8, untrimmed
     -
     - -0.45 to 0.75 mA
     - -0.70 to 0.28 mA
     - 0.02 to 1.41 mA
     - zcd
   * - Idle VBAT current, no packets
     - at most 1.0 uA
     - 0.83 uA
     -
     -
     - idle
   * - Phase margin of the on-time amplifier
     - at least 45 deg
     - 76.7 deg
     - 76.6 deg
     - 77.4 deg
     - ontime_loop
   * - Bias start-up after a 10 us VBAT ramp, within 5%
     - at most 100 us
     - 18.9 us
     - 22.0 us
     - 16.3 us
     - startup
   * - Inductor emptied after RST_N in energize
     -
     - 72.5 ns
     - 73.6 ns
     - 75.1 ns
     - reset
   * - First packet after RST_N is released with VIN above target
     -
     - 1.8 ns
     - 2.0 ns
     - 1.7 ns
     - reset
   * - Time MN spends above 1.95 V and VBAT + 0.1 V at the handovers of one packet
     -
     - 0.74 ns
     - 0.75 ns
     - 0.93 ns
     - handover

Known limitations
-----------------

* The detector's decision delay, from the first stage's trip to MP's gate, is 9.76, 12.88 and
  8.03 to 8.04 ns at tt, slow_cold and fast_hot (zcd, no mismatch), inside the 7 to 13 ns it
  was designed for, with 0.12 ns to spare at slow_cold.
* The untrimmed offset of the zero-current detector spreads by 0.41 mA sigma at fast_hot
  (30 samples), above the 0.35 mA planned. Over 200 fast_hot samples every part trimmed into
  the window with detector codes 5 to 14 (make zcd_yield, sigma 0.37 mA).
* With mismatch the on-time trim runs out: 12 of 30 fast_hot samples need code 15 and 3 of 30
  slow_cold samples code 0 (zcd, on-time code predicted for each sample).
* The gate drivers and the detector's decision stages are not drawn, so their wiring is
  estimated.
* Through the drain phase at a 1.95 V battery LX, and with it MN's drain, holds VBAT plus at
  most 27 mV, 1.4% above the 0 to 1.95 V range in which the kit's 1.8 V device models are
  stated valid.
