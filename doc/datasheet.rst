Photovoltaic harvesting boost converter
=======================================

The converter charges a 1.6 to 1.95 V battery from a single on-chip N-well photovoltaic cell at
0.3 to 0.5 V. It transfers energy in packets of fixed 5 mA peak inductor current through an
external 47 uH inductor and regulates the cell near a 0.40 V target by starting one packet each
time the cell voltage rises above it. At 50 uW the packet rate is about 68 kHz.

Every figure below comes from schematic simulation in ngspice with the SKY130 models, the
sequencer co-simulated in Icarus, and estimated wire loads. No block is drawn or extracted yet.
Each figure names the signoff bench and corner that made it, in the whole ``signoff run`` of the
configuration signoff/harvester.toml unless it is marked as a block bench or a run by hand.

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
     - on-time trim, 4.5% of CT a step; the typical process trims to code 7
   * - ZCD_TRIM[3:0]
     - input
     - detector offset trim, about 0.23 mA a step at VBAT 1.8 V, mid-scale code 8

Logic levels are VSS and VBAT. Trim codes must be static while packets run. RST_N must be held low
for 200 us after VBAT reaches 1.6 V, so that the bias, the on-time amplifier and its threshold
have settled before the first packet (the bias settles in 22 us at slow_cold, startup bench, and
the threshold node needs about 25 us more).

Characteristics at typical
--------------------------

VBAT 1.80 V, 27 C, tt models, cell at 50 uW, on-time code 6 and detector code 8 unless stated.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Specification
     - Result
     - Bench
   * - Net power into the battery
     - at least 30 uW
     - 43.4 uW
     - harvest, tt
   * - Efficiency, battery power over cell power
     - at least 65%
     - 86.9%
     - harvest, tt
   * - Cell power over whole packets
     - 47.5 to 52.5 uW
     - 49.9 uW
     - harvest, tt
   * - Mean VIN
     - 0.385 to 0.415 V
     - 0.3994 V
     - harvest, tt
   * - VIN ripple, peak to peak
     - at most 40 mV
     - 17.5 mV
     - harvest, tt
   * - Packets per comparator event
     - exactly 1
     - 1 (20 of 20 events)
     - harvest, tt
   * - Packet rate
     -
     - 68.4 kHz
     - harvest, tt
   * - Peak inductor current, vIN 0.3 / 0.4 / 0.5 V, code trimmed at 27 C (7)
     - 4.25 to 5.75 mA
     - 4.87 / 5.00 / 5.08 mA
     - ontime, tt
   * - Inductor current at MP turn-off, code 8, no mismatch
     - -0.4 to +0.8 mA
     - 0.11 and 0.13 mA (packet from idle, packet after a holdoff)
     - zcd, tt
   * - Idle VBAT current, no packets
     - at most 1.0 uA
     - 0.78 uA
     - idle, tt
   * - Phase margin of the on-time amplifier
     - at least 45 deg
     - 76.7 deg at 84 kHz unity gain
     - ontime_loop, tt
   * - Bias start-up after a 10 us VBAT ramp, within 5%
     - at most 100 us
     - 18.9 us
     - startup, tt
   * - Inductor emptied after RST_N in energize
     -
     - 74 to 77 ns over the three corners
     - reset
   * - First packet after RST_N is released with VIN above target
     -
     - 2 ns
     - reset

A 1 ms VBAT ramp was also run by hand with the startup deck at the three corners: the bias settled
within 5% at 642 to 704 us, before the ramp ended.

Corners
-------

The corners are tt (1.80 V, 27 C), slow_cold (ss, 1.60 V, 0 C, high resistance and capacitance) and
fast_hot (ff, 1.95 V, 70 C, low resistance and capacitance).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - Bench
   * - On-time code trimmed at 27 C
     - 7
     - 2
     - 15 (range used up)
     - ontime
   * - Peak current over vIN 0.3 to 0.5 V
     - 4.87 to 5.08 mA
     - 4.88 to 5.16 mA
     - 4.98 to 5.19 mA
     - ontime
   * - Phase margin
     - 76.7 deg
     - 75.2 deg
     - 78.6 deg
     - ontime_loop
   * - Bias settling, 10 us ramp
     - 18.9 us
     - 22.0 us
     - 16.3 us
     - startup
   * - Hysteretic comparator, one packet's VIN waveform
     -
     - 1 event, hysteresis 8.6 mV, falling delay 1.48 us
     -
     - hysteretic
   * - Net battery power at 50 uW, on-time code 6, detector code 8
     - 43.4 uW
     - 43.4 uW
     - 21.5 uW
     - harvest
   * - Efficiency
     - 86.9%
     - 87.8%
     - 43.3%
     - harvest
   * - Mean VIN, ripple
     - 0.3994 V, 17.5 mV
     - 0.3948 V, 29.0 mV
     - 0.3980 V, 18.0 mV
     - harvest
   * - Packets per event
     - 1
     - 1
     - 2
     - harvest
   * - Detector code, trimmed at 27 C and 1.80 V (30 samples)
     - 3 to 14
     - 3 to 13
     - 4 to 15 (15 in 16 samples)
     - zcd
   * - Current at MP turn-off with that code frozen (both packets of each sample)
     - 0.07 to 0.34 mA
     - -1.05 to 0.48 mA
     - 2.72 to 4.70 mA
     - zcd

The whole converter at slow_cold and fast_hot runs with the typical trim codes so far, so the
slow_cold packets peak at 6.1 mA. At fast_hot the detector trips several mA early whatever the
code, MP opens while current still flows, and every event gives two packets. Those rows stand on
the pending list with their reasons.

Known limitations
-----------------

* The on-time trim runs out at fast_hot (code 15) when it is trimmed at 27 C.
* The untrimmed offset sigma of the zero-current detector is about 2.8 mV (block bench, tt),
  twice the planned 1.3 mV, so some parts cannot be trimmed into the window.
* The comparator falls 0.12 us before the holdoff ends at typical (harvest, tt). The margin at
  the other corners is not shown yet.
* MN sees up to 2.53 V drain to source for about 1 ns at each turn-off while LX rises to VBAT
  plus a diode drop (harvest, tt).
