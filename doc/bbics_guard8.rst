BBICS block with its guarded region
===================================

bbics_guard8 is the sensor bbics beside the guarded region guard8, a row of eight static master-slave flip-flops (dff) drawn by the project. The region's NMOS bodies are the P-well sense net PW and its PMOS bodies the N-well sense net NW, which tie to the rails only through the sensor, as "A Design Methodology of Secure Cryptographic Processor against Laser Fault Injection Attack" (section 2.3) requires. The sensor and the region each sit in an isolated P-well box, and the Metal4 bars of PW and NW join the two boxes in metal and to nothing else.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.2 V core supply, 1.08 V to 1.32 V
   * - PW, NW
     - inout
     - the sense nets, the wells of the region and of the sensor
   * - RST
     - input
     - active-high reset of the flag
   * - OUT, OUTB
     - output
     - flag and its complement
   * - CLK
     - input
     - clock of the eight flip-flops, rising edge
   * - D0 to D7
     - input
     - data of the flip-flops (the bus D[7:0])
   * - Q0 to Q7
     - output
     - outputs of the flip-flops (the bus Q[7:0])

Layout
------

The block measures 3046.8 um2 (``signoff run signoff/bbics.toml``). The sensor's box is 26.73 um by 18.52 um and the region's 118.24 um by 8.99 um, 6.5 um apart (design/boxes.tcl). In guard8 a well tap cell with one P+ tap on PW and one N+ tap on NW sits before, between every two and after the flip-flops, so that no device lies more than 20 um from a tap of its well. DRC, LVS and extraction of the block pass in ``signoff run``, which checks the dff and guard8 only inside it, because a cell without taps fails the latch-up rules alone. The region check on the built block (``make check-region``) prints::

    ring check: 2 boxes, 0 faults
    tap check: 2 boxes, 18 taps, 0 faults

Rows on the extracted block
---------------------------

The bench pulse_block runs the pulses of the sensor's bench on the extracted block, with one kit isolbox per box and no load capacitor on the wells. It also gives the small-signal capacitance of PW and NW at the rest point at 1 MHz. The figures are from ``signoff sim signoff/bbics.toml pulse_block`` at commit 0e766d6.

.. list-table::
   :header-rows: 1

   * - corner
     - PW (pF)
     - NW (pF)
     - OUT after 200 uA, PW (V)
     - OUT after 200 uA, NW (V)
     - highest OUT, 20 uA PW (mV)
     - highest OUT, 20 uA NW (mV)
     - highest OUT after reset (mV)
     - delay of 1 mA, PW (ns)
     - delay of 1 mA, NW (ns)
   * - tt
     - 1.067
     - 1.292
     - 1.20
     - 1.20
     - 5.7
     - 5.1
     - 9.3
     - 1.04
     - 0.69
   * - tt_cold
     - 1.034
     - 1.244
     - 1.20
     - 1.20
     - 4.4
     - 3.9
     - 10.9
     - 0.90
     - 0.66
   * - tt_hot
     - 1.097
     - 1.300
     - 1.20
     - 1.20
     - 8.5
     - 9.5
     - 6.4
     - 1.40
     - 0.79
   * - ss_cold
     - 1.054
     - 1.273
     - 1.08
     - 1.08
     - 5.4
     - 4.8
     - 10.8
     - 1.10
     - 0.71
   * - ss_hot
     - 1.122
     - 1.334
     - 1.08
     - 1.08
     - 10.3
     - 11.0
     - 6.0
     - 1.80
     - 0.95
   * - ff_cold
     - 1.015
     - 1.217
     - 1.32
     - 1.32
     - 3.9
     - 3.5
     - 13.3
     - 0.78
     - 0.60
   * - ff_hot
     - 1.074
     - 1.269
     - 1.32
     - 1.32
     - 7.5
     - 9.9
     - 7.4
     - 1.13
     - 0.68

Every row of the locked specification for the block is met at the seven corners: OUT at 0.9 V or more 100 ns after a 200 uA pulse ends, at most 0.3 V after a 20 uA pulse and after reset, and a delay of at most 5 ns for 1 mA. The sensor was sized for the bench loads of 1 pF on PW and 0.2 pF on NW, close to what the region and the boxes give on PW. NW carries about six times the bench load, mostly the junctions of the two boxes.

Junction headroom and well capacitance
--------------------------------------

The tables below are written by ``bin/terbik headroom`` on the extracted block (finding R6). At the hand trip voltage the junctions on the wells whose other side sits at the rail carry at most 0.79% of the threshold (NW at ss_hot), against a limit of 10%. The hand sum of the well capacitances lies within 0.3% of the pulse_block figures at tt. The extracted source of one VDD-tied dummy PMOS holds the whole VDD diffusion (46 um2, where the layout has 36 um2 of P+ in N-well in all), which inflates both the NW junction current and the NW capacitance by the same amount in the hand sum and in the bench.

.. include:: bbics_guard8_headroom.rst

Flip-flop
---------

The dff is checked by ``bin/terbik dff-check`` at tt, ss_cold and ff_hot, with its wells held at the rails, in ``make test``. Q captures 1 and 0 on the rising edge and holds both values while D toggles in either clock phase.
