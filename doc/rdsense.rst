rdsense, the read path of the tamper flag
==========================================

rdsense reads the resistive bit that keeps the tamper flag against a midpoint reference, after "Dual Detection of Heating and Photocurrent attacks (DDHP) Sensor using Hybrid CMOS/STT-MRAM" (sections III.A and III.C). The bit is R_P = 5 kOhm (tampered) or R_AP = 12.5 kOhm (intact). The reference is two series pairs of R_P and R_AP in parallel, 8.75 kOhm. Both are magnetic junctions that the kit does not hold, so they sit outside the cell, between BIT and BITN and between REF and REFN.

OUT and OUTB are precharged to VDD while PRE is low. RD turns on the read devices MnRd1 (bit branch) and MnRd2 (reference branch), and 1 ns later PRE releases the two nodes. Each node discharges through its latch NMOS, its junction and its read device, and the cross-coupled pair resolves towards the branch of lower resistance. FLAG is OUT inverted, high for a bit in the low-resistance state. FLAGB, OUTB inverted, loads OUTB as FLAG loads OUT.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.2 V nominal, bodies of every PMOS and NMOS
   * - RD
     - input
     - read enable, high during the read
   * - PRE
     - input
     - precharge of OUT and OUTB while low; must rise at least 1 ns after RD
   * - OUT, OUTB
     - inout
     - latch nodes
   * - BIT, BITN
     - analog
     - the bit junction, from the source of MNA to the drain of MnRd1
   * - REF, REFN
     - analog
     - the reference, from the source of MNB to the drain of MnRd2
   * - FLAG
     - output
     - high for a bit in the low-resistance state, valid from 1.7 ns after RD until RD falls
   * - FLAGB
     - output
     - OUTB inverted, for balance

Devices
-------

The sizes are those of design/rdsense.tcl, written by ``bin/terbik readpath`` at commit 304af03.

.. list-table::
   :header-rows: 1

   * - devices
     - type
     - W/L (um)
     - role
   * - MnRd1
     - sg13_lv_nmos
     - 0.84/0.5
     - read device of the bit
   * - MnRd2
     - sg13_lv_nmos
     - 1.82/0.5
     - read device of the reference
   * - MNA, MNB
     - sg13_lv_nmos
     - 2.0/0.5
     - latch pair
   * - MPA, MPB
     - sg13_lv_pmos
     - 1.0/0.5
     - cross-coupled pair
   * - MPC1, MPC2
     - sg13_lv_pmos
     - 2.0/0.5
     - precharge
   * - MPF, MPFB and MNF, MNFB
     - sg13_lv_pmos and sg13_lv_nmos
     - 0.45/0.13 and 0.3/0.13
     - flag inverters

The layout measures 158.8 um2 (``signoff run signoff/readpath.toml`` on the tree of commit 304af03). DRC, LVS and extraction pass in the same run.

Trip point
----------

The bit branch wins while R_bit + R_on1 < R_ref + R_on2, so the trip point is R_ref + R_on2 - R_on1. The sizing puts it at the geometric mean of R_P and R_AP, 7.91 kOhm, which leaves each state ln(1.58) = 0.46 in the logarithm. The five junctions each spread by 10%, which gives ln(R_bit / R_ref) a sigma of 0.114, so each state keeps 4.0 sigma before transistor mismatch.

The hand model sets MnRd2 to 1 kOhm at tt from k_lin and V_T0 of design/process.tcl and makes MnRd1 weaker by 0.84 kOhm. With PRE released after the read devices are fully on, the schematic at tt trips at 7.90 kOhm with the hand sizes, within 0.2% of the hand trip point of 7.91 kOhm. The extracted layout of the same sizes tripped 317 Ohm higher, because the packed tracks couple PRE and RD unequally into the two sides, so ``terbik readpath`` trimmed MnRd1 on the extracted layout in three rounds to 0.84 um.

.. list-table:: Trip point of the extracted layout (``bin/terbik readpath --trip build/extracted/rdsense.spice --corner C`` at commit 304af03)
   :header-rows: 1

   * - corner
     - trip point (Ohm)
     - margin to R_AP (sigma)
     - margin to R_P (sigma)
   * - tt
     - 7868
     - 4.07
     - 3.98
   * - ss_cold
     - 8010
     - 3.91
     - 4.14
   * - ff_hot
     - 7472
     - 4.52
     - 3.53

The schematic netlist of the final sizes trips at 7550 Ohm at tt. The trip point of the extracted layout at tt moves with the edges of RD and PRE, from 7878 Ohm at 50 ps through 7868 Ohm at 100 ps (the bench's) and 7815 Ohm at 300 ps to 7646 Ohm at 1 ns (``--edge``).

Rows
----

``signoff run signoff/readpath.toml`` on the tree of commit 304af03 passed every row. A read runs the bit in both states, each in its own ngspice run with the same seed, so that the two reads of a sample see the same junctions and the same transistors. The nominal runs take the junctions at their values. The 50 mismatch samples of each corner draw each junction with agauss at 10% beside the kit's transistor mismatch.

.. list-table:: Rows of the read bench
   :header-rows: 1

   * - corner
     - read_ap, read_p
     - read_ap_mc, read_p_mc
     - read time (ns), nominal
     - read time (ns), largest of 50 samples
   * - tt
     - 1, 1
     - 1 in 50 of 50 samples, both
     - 1.354
     - 1.428
   * - ss_cold
     - 1, 1
     - 1 in 50 of 50 samples, both
     - 1.504
     - 1.636
   * - ff_hot
     - 1, 1
     - 1 in 50 of 50 samples, both
     - 1.319
     - 1.379

The read time runs from RD at half supply until FLAG last enters the 10% band of its rail. It holds the 1 ns from RD to PRE, so the latch itself resolves in 0.3 ns to 0.6 ns. The stretch row read_time allows 5 ns.

The latch's differential at the sense instant, 5 ns after RD at half supply, is V(OUT) - V(OUTB) signed so that it is positive where the latch leans towards the state of the bit. Over the 3 x 50 samples its least value is 1079.6 mV, at ss_cold, where the supply is 1.08 V, so every sample had resolved to the rails by then.

Read time, second measurement
-----------------------------

Test readpath-7.1 runs the read of a low-resistance bit at tt on the schematic netlist twice. The bench's figure, from RD at half supply to the last entry of FLAG into its band, is 1.184 ns. The second run measures with ngspice's own trigger and target, from RD rising through 0.6 V to FLAG rising through 1.08 V, and gives 1.184 ns. The test allows 5%, so a swapped edge (RD's falling edge lies 20 ns later) or a lost factor of 2 fails.

Design history
--------------

The figures of the first two sizings come from ``terbik readpath --trip`` and ``signoff run signoff/readpath.toml`` on the uncommitted trees of those sizings, between commits 81a18aa and 304af03.

The first sizing released the latch on RD's own edge, with PRE and RD one signal and shorter latch devices (MNA and MNB 1.0/0.25 um, MPA and MPB 0.5/0.25 um, MPC1 and MPC2 0.5/0.13 um). The latch then decided while the on-resistance of the read devices still followed the edge. On the schematic the trip point moved from 8.16 kOhm at a 50 ps edge to 6.76 kOhm at 300 ps, and at 1 ns a bit of R_P read as intact. On the extracted layout it lay at 9.59 kOhm at tt, 2.33 sigma from R_AP, the case of design review finding R2.

The second sizing added PRE, released 1 ns after RD, which made the schematic's trip point independent of the edges (7.90 kOhm to 7.91 kOhm from 50 ps to 1 ns). Its extracted layout tripped at 8.92 kOhm, from the unequal coupling of PRE into OUT (0.91 fF) and OUTB (1.43 fF), and after the trim of MnRd1 to 0.65 um, 3 of the 150 samples read a low-resistance bit as intact. In sample 48 the reference had drawn 6.90 kOhm, where the trip point of nominal transistors falls to 5.74 kOhm, so the transistors of that sample moved it below the bit's 4.97 kOhm.

The third sizing made the latch pairs and the precharge devices 0.5 um long at the same W/L. Their mismatch is two to four times smaller, and the larger nodes take the coupling of PRE with a smaller step, so the extracted offset fell from 1.02 kOhm to 0.32 kOhm and its dependence on the edges from 9% to 3%. Every sample then reads both states.

What is not covered
-------------------

The trip point of the extracted layout depends on the coupling of the packed tracks, which ``terbik readpath`` trims for the bench's edges at tt. A layout drawn symmetric about the two sides would need no trim. The margin to R_P at ff_hot is 3.53 sigma before transistor mismatch, the smallest of the three corners. Thermal noise, the read disturb of the junctions and the drift of their resistance are not modelled.
