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

The spread over corners is set by temperature. The threshold rises at cold because the threshold voltage and the mobility of Mn2 and Mp2 both rise, and the thresholds span 33.1 uA (ss_hot) to 103.1 uA (ff_cold). That leaves at least 1.65 times the current of the quiet rows and 1.94 times below the detection rows. The thr bench of ``signoff run`` bisects the same thresholds at every corner, and agrees at tt and at both extremes within 0.1 uA.

A pulse of 600 ns gives the same threshold as one of 60 ns within 1.0% at tt, so the settling of PW and NW within the pulse does not limit the sensor with the bench loads.

Substrate path
--------------

In a chip the substrate under the guarded region also reaches the VSS taps of other blocks, through a spreading resistance that lies in parallel with Mn2 and that extraction does not see. The P-well threshold therefore rises as that resistance falls. In the substrate table of ``make characterise`` above, a 200 uA pulse still sets the flag at every corner with 5 kOhm or more from PW to VSS. With 3 kOhm it does so only at the hot corners, and at tt the threshold is then 201 uA. The N-well side is not affected by this path. The stretch row detect_pw_shunt3k of ``signoff run`` prints the 200 uA detection with 3 kOhm at every corner. A chip with only a few kOhm to outside taps needs the guarded region in an isolated P-well, which is not part of this release.

Front-end area
--------------

The front end (Mn2, Mn1, Mp2, Mp0 and their taps) must fit in 40 um2. Three layouts were drawn, each signed off with ``signoff run signoff/bbics.toml``.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - bbics_fe.area_um2
   * - 1
     - NMOS row below a PMOS row with a routing channel between them and tracks outside, as in the latch; Mp0 15.7 um wide, because two latch units at 0.15/0.5 um hold OUT with about 70 uA
     - 102.2
   * - 2
     - the holding units mna and mpb lengthened to 1 um, which brings Mp0 down to 9.0 um and Mn1 to 0.76 um; same router
     - 79.0
   * - 3
     - the front end drawn by a procedure of its own: Mp2 and Mp0 side by side in one N-well, Mp0 in two fingers of 4.48 um with VDD on its outer contacts, Mn2 and Mn1 below with their sources joined in Metal1, and the gates wired in Metal1 and Metal2 around the devices
     - 34.7

The stretch row of 15 um2 is not met. The diffusion of Mp0 alone is 2.06 um by 4.48 um at the sizes of design/bbics.tcl, about 9 um2.

Stretch sizing
--------------

The stretch rows ask for detection of 60 uA, which the default target of 63 uA cannot give at the cold corners. One attempt sized the sensor for 35 uA with ``make stretch`` and bisected the threshold at every corner on its schematic netlist.

.. include:: stretch.rst

The thresholds span 18.9 uA (ss_hot) to 56.3 uA (ff_cold), a spread of 2.98:1. Every corner then detects 60 uA, but a 20 uA P-well pulse sets the flag at ss_hot, so this sizing would break the quiet rows that bind. A stretch sizing needs a spread well below 3:1, for which an rhigh resistor in parallel with Mn2 and Mp2 is the next candidate. It is not drawn in this release.
