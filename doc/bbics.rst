BBICS sensor
============

The sensor is a bulk built-in current sensor with the structure of "Dual Detection of Heating and Photocurrent attacks (DDHP) Sensor using Hybrid CMOS/STT-MRAM", section II.B, on IHP SG13G2 with the 1.2 V devices sg13_lv_nmos and sg13_lv_pmos. Every NMOS body of the guarded region is the P-well sense net PW, which Mn2 ties to VSS in triode, and every PMOS body is the N-well sense net NW, which Mp2 ties to VDD. A photocurrent into the P-well raises PW until Mn1 pulls OUTB low, and a photocurrent out of the N-well lowers NW until Mp0 pulls OUT high. The latch then holds OUT high until RST is asserted.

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
   * - PW
     - inout
     - P-well sense net, the body of every guarded NMOS
   * - NW
     - inout
     - N-well sense net, the body of every guarded PMOS
   * - RST
     - input
     - active-high reset of the flag
   * - OUT
     - output
     - flag, high after a detection
   * - OUTB
     - output
     - complement of the flag

Sizing
------

``terbik size`` takes the target threshold current (63 uA by default, the geometric mean of the 20 uA that must not set the flag and the 200 uA that must) and the well capacitance of the guarded region (1 pF on PW and 0.2 pF on NW by default). The hand model sizes Mn1 and Mp0 from the holding current of the latch and Mn2 and Mp2 for the target. A bisection of the 60 ns pulse amplitude on the schematic netlist at tt then scales the width of Mn2 and Mp2 by the target over the simulated threshold until both wells are within 2%. The sizes are in design/bbics.tcl, whose second line records the rounds and the thresholds reached.

The latch units that hold OUTB high (mpb) and OUT low (mna) are at minimum width, so that Mn1 and Mp0 have little to overcome. The units that pull OUT up (mpa) are four times wider, because they set the P-well delay against the drain capacitance of Mp0 and take no part in either threshold.

Thresholds
----------

The tables below come from ``make characterise``, which bisects the threshold on the netlist that signoff extracts from the layout of bbics, with the bench loads of 1 pF on PW, 0.2 pF on NW and 10 fF on OUT. The flag counts as set when OUT is at 0.9 V or more 100 ns after the pulse ends.

.. image:: bbics_thresholds.png

.. include:: characterisation.rst

The spread over corners is set by temperature. The threshold rises at cold because the threshold voltage and the mobility of Mn2 and Mp2 both rise, and the thresholds span 32.7 uA (ss_hot) to 102.9 uA (ff_cold). That leaves at least 1.6 times the current of the quiet rows and 1.9 times below the detection rows.

A pulse of 600 ns gives the same threshold as one of 60 ns within 1% at tt, so the settling of PW and NW within the pulse does not limit the sensor with the bench loads.

Substrate path
--------------

In a chip the substrate under the guarded region also reaches the VSS taps of other blocks, through a spreading resistance that lies in parallel with Mn2 and that extraction does not see. The P-well threshold therefore rises as that resistance falls. A 200 uA pulse still sets the flag at every corner with 5 kOhm or more from PW to VSS, and at tt with 3 kOhm. The N-well side is not affected by this path. A chip with only a few kOhm to outside taps needs the guarded region in an isolated P-well, which is not part of this release.

Stretch sizing
--------------

The stretch rows ask for detection of 60 uA, which the default target of 63 uA cannot give at the cold corners. The attempt recorded below sized the sensor for a lower target and measured the threshold at every corner on the schematic netlist.

.. include:: stretch.rst
