BBICS sensor
============

The sensor is a bulk built-in current sensor with the structure of "Dual Detection of Heating and Photocurrent attacks (DDHP) Sensor using Hybrid CMOS/STT-MRAM", section II.B, on IHP SG13G2 with the 1.2 V devices sg13_lv_nmos and sg13_lv_pmos. Every NMOS body of the guarded region is the P-well sense net PW, which Mn2 ties to VSS in triode, and every PMOS body is the N-well sense net NW, which Mp2 ties to VDD. A photocurrent into the P-well raises PW until Mn1 pulls OUTB low, and a photocurrent out of the N-well lowers NW until Mp0 pulls OUT high. The latch then holds OUT high until RST is asserted. The flag's state after power-up is not defined and it can come up set, so RST must be asserted after power-up and after any loss of supply. The sensor sits in its own isolated P-well box, so PW is apart from the chip's substrate, and the latch has its NMOS bodies on PW and its PMOS bodies on NW, inside the wells it guards.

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
     - active-high reset of the flag, which must be asserted after power-up and after any loss of supply
   * - OUT
     - output
     - flag, high after a detection
   * - OUTB
     - output
     - complement of the flag

Sizing
------

``terbik size`` takes the target threshold current (63 uA by default, the geometric mean of the 20 uA that must not set the flag and the 200 uA that must) and the well capacitance of the guarded region (1 pF on PW and 0.2 pF on NW by default). The hand model sizes Mn1 and Mp0 from the holding current of the latch and Mn2 and Mp2 for the target. A bisection of the 60 ns pulse amplitude on the schematic netlist at tt then scales the width of Mn2 and Mp2 by the target over the simulated threshold until both wells are within 2%. The sizes are in design/bbics.tcl, whose second line records the rounds and the thresholds reached.

A 1 mA pulse from NW into PW, the current of a laser spot over the junction of a box, must charge that junction by the sum of both wells' swings, while a pulse from a rail lets the other well follow across it. For a current I, the capacitance of PW (C_pw) and of NW (C_nw), each with the other well held, and the junction C_j between them, PW rises at I (C_nw - C_j) / (C_pw C_nw - C_j^2) and NW falls at I (C_pw - C_j) / (C_pw C_nw - C_j^2), against I C_nw / (C_pw C_nw - C_j^2) for the same current from VDD into PW. The switch of the well that the junction pulse brings to its trip first is therefore widened for a large region: its overdrive at tt steps down from 0.25 V to 0.2, 0.16, 0.13 and 0.11 V, with Mn2 and Mp2 refined for the threshold at each step, until that pulse sets the flag within 4.5 ns at every corner on the schematic, with the region's boxes as the kit's isolbox and the rest of its loads as capacitors. The third line of the design file records the slowest corner and both overdrives. A lower overdrive lowers the trip voltage, so the pulse reaches it sooner and Mn1 then pulls OUTB faster. It lowers the trip at every corner, though, and at the hot ones the edges of a clocked region lift PW by about 0.1 V for a few ns, which a 20 uA pulse then carries past the trip: with its region at work, bbics_guard32 set the flag at ff_hot with Mn1 at 0.105 V and not at 0.11 V (the active run of pulse_guard32 through ``signoff sim`` on the extracted block of e2cdbf5, with Mn1 and Mn2 set in its netlist to the sizes of each overdrive), so the steps end there. The target leaves 0.5 ns of the delay rows' 5 ns for the sensor's wiring, which the schematic lacks, and for mismatch: at ss_cold the extracted bbics_guard32 took 0.31 ns longer than its schematic with Mn1 at 0.11 V (4.79 ns in ``signoff run signoff/bbics.toml`` at 91be094) and 0.32 ns at 0.12 V (``make block REGION=guard32`` at d772a2a), and the slowest of 50 mismatch samples 0.06 ns and 0.155 ns longer than the block (``signoff sim`` of the junction pulse alone, seed 4711). Mn1 is split into fingers of at most 2 um: bbics_fe_guard32 is 4.93 um wide, and Mp0's fingers, the space between the wells and the wiring take 6.10 um of the 8.11 um of height that 40 um2 leave (4.93 um by 8.06 um in ``signoff run signoff/bbics.toml`` at 91be094). bbics with its bench loads and bbics_guard8 meet it at 0.25 V (0.84 ns and 1.71 ns at their slowest corners, the third lines of design/bbics.tcl and design/bbics_guard8.tcl). A region is refused when even 0.11 V would leave the hand time to reach the trip above 2.8 ns at any corner by any path: the latch of bbics_guard32 took 2.07 ns after the hand trip at 0.11 V at ss_cold (4.79 ns in ``signoff run signoff/bbics.toml`` at 91be094, against 2.72 ns by hand), and 0.1 ns is kept for mismatch.

The latch units that hold OUTB high (mpb) and OUT low (mna) are at minimum width, so that Mn1 and Mp0 have little to overcome. The units that hold a set flag, mpa (3.0/0.25 um) and mnb (2.0/0.5 um), take no part in either threshold and are sized so that a hit on the latch's own drains cannot clear the flag (row hold_set). The reset devices Mn0 and Mp1 (4.0/0.13 um) are wide enough that RST still clears a set flag against them (row reset_set). The hand model and the refinement add the junction capacitance of the box to both well loads.

A hit on OUT's N+ drain with the flag set pulls OUT below VSS, and most of its current returns to PW through the forward-biased drains on OUT. Only the part that mpa sources reaches PW, and OUT below VSS overdrives mpb. The flag survives if mpa holds OUT until PW is high enough for Mn1 to keep OUTB low. The table gives the smallest 60 ns hit that clears a set flag, and every amplitude from 1 uA to 5 mA that cleared it, from ``bin/terbik threshold --hit out`` and ``--hit outb`` at each corner. The runs were made on the schematic netlists without mismatch, before the change (commit 5c08b9d, latch PMOS bodies on VDD, no box) and after it (these sizes, with the box). The mismatch runs of row hold_set_mc cover the samples.

.. list-table::
   :header-rows: 1

   * - corner
     - OUT's drain, before
     - OUTB's drain, before
     - OUT's drain, after
     - OUTB's drain, after
   * - tt
     - 100 uA (100 uA to 5 mA)
     - none
     - none
     - none
   * - ss_cold
     - 50 uA (50 uA to 5 mA)
     - 50 uA (50 uA only)
     - none
     - none
   * - ss_hot
     - 50 uA (50 uA to 5 mA)
     - none
     - none
     - none
   * - ff_cold
     - 200 uA (200 uA to 2 mA)
     - 100 uA (100 uA only)
     - none
     - none

The first trial with mpa at 3.0/0.5 um passed these sweeps but lost the flag at ss_cold in 16 of 50 mismatch samples of the extracted sensor in ``signoff run signoff/bbics.toml`` (on the uncommitted tree of that trial; the waveforms are from its run of ss_cold sample 8), to 300 uA and 500 uA into OUT. OUT sat at -0.43 V, which overdrives mpb, while PW reached only 0.54 V, so OUTB rose to 0.65 V, where mpa is off, and mna held OUT low after the hit. mpa at L = 0.25 um sources the hit until PW is high enough for Mn1 to keep OUTB low.

Thresholds
----------

The tables below come from ``make characterise``, which bisects the threshold on the netlist that signoff extracts from the layout of bbics, with the bench loads of 1 pF on PW, 0.2 pF on NW and 10 fF on OUT. The flag counts as set when OUT is at 0.9 V or more 100 ns after the pulse ends.

.. image:: bbics_thresholds.png

.. include:: characterisation.rst

The spread over corners is set by temperature. The threshold rises at cold because the threshold voltage and the mobility of Mn2 and Mp2 both rise, and the thresholds span 33.3 uA (ss_hot) to 102.3 uA (ff_cold). That leaves at least 1.66 times the current of the quiet rows and 1.96 times below the detection rows. The thr bench of ``signoff run`` bisects the same thresholds at every corner, and agrees with the tables within 0.1 uA at every corner.

A pulse of 600 ns gives the same threshold as one of 60 ns within 1.7% at tt, so the settling of PW and NW within the pulse does not limit the sensor with the bench loads and the box.

Isolated P-well box
-------------------

bbics sits in one isolated P-well box: Magic's nBuLay under bbics_fe and bbics_latch, 1.24 um past the outermost P-well active, and an N-well ring 0.85 um wide over its edge, tied to NW by two N+ taps. PW therefore reaches the chip's substrate only through the reverse-biased junction under the buried layer, and the VSS taps of other blocks no longer load it. The box of the current layout is 26.73 um by 18.52 um (495.0 um2, design/boxes.tcl), and its capacitance at each corner and the peak well voltages are in the tables of ``make characterise`` above. At tt the box adds 332 fF to PW at its trip and 397 fF to NW, a third of the 1 pF bench load of PW and twice the 0.2 pF of NW. The kit's isolbox model, which the benches add because extraction leaves the box's junctions out, loads PW with the P-well to N-well junction and NW with that junction and the N-well to substrate junction. The hand model takes both at 27 C, so it reads up to 5.4% high at -40 C and up to 4.1% low at 125 C.

The kit's models hold no parasitic bipolar transistor, so latch-up through P+, NW, PW and N+ cannot be simulated. During a 5 mA pulse the sources of the sensor are forward-biased by up to about 1 V (excursion table), which a chip must survive by its layout rules, not by this simulation.

A box that leaks brings back the path to the substrate. The stretch row detect_pw_shunt3k of ``signoff run`` keeps that case with 3 kOhm from PW to VSS, and the resistor table above gives the P-well threshold against it.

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

With the sizes of this release (Mn2 at 0.38/0.58 um) the front end measures 34.9 um2 in ``signoff run``. The stretch row of 15 um2 is not met. The diffusion of Mp0 alone is 2.06 um by 4.48 um at the sizes of design/bbics.tcl, about 9 um2.

Stretch sizing
--------------

The stretch rows ask for detection of 60 uA, which the default target of 63 uA cannot give at the cold corners. One attempt sized the sensor for 35 uA with ``make stretch`` and bisected the threshold at every corner on its schematic netlist.

.. include:: stretch.rst

The thresholds span 19.7 uA (ss_hot) to 53.7 uA (ff_cold), a spread of 2.73:1, with the sensor's box on both wells. Every corner then detects 60 uA, but a 20 uA P-well pulse sets the flag at ss_hot, so this sizing would break the quiet rows that bind. A stretch sizing needs a spread well below 3:1, for which an rhigh resistor in parallel with Mn2 and Mp2 is the next candidate. It is not drawn in this release.
