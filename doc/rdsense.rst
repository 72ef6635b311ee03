rdsense, the read path of the tamper flag
==========================================

rdsense reads the resistive bit that keeps the tamper flag against a midpoint reference, after "Dual Detection of Heating and Photocurrent attacks (DDHP) Sensor using Hybrid CMOS/STT-MRAM" (sections III.A and III.C). The bit is R_P = 5 kOhm (tampered) or R_AP = 12.5 kOhm (intact). The reference is two series pairs of R_P and R_AP in parallel, 8.75 kOhm. Both are magnetic junctions that the kit does not hold, so they sit outside the cell, between BIT and BITN and between REF and REFN.

OUT and OUTB are precharged to VDD while PRE is low. RD turns on the read devices MnRd1 (bit branch) and MnRd2 (reference branch), and 1 ns later PRE releases the two nodes. Each node discharges through its latch NMOS, its junction and its read device, the bit branch also through the rhigh ROFF, and the cross-coupled pair resolves towards the branch of lower resistance. FLAG is OUT inverted, high for a bit in the low-resistance state. FLAGB, OUTB inverted, loads OUTB as FLAG loads OUT.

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
     - precharge of OUT and OUTB while low; must rise at least 1 ns after RD, and both edges must take at most 1 ns
   * - OUT, OUTB
     - inout
     - latch nodes
   * - BIT, BITN
     - analog
     - the bit junction, from the source of MNA to ROFF, which leads to the drain of MnRd1
   * - REF, REFN
     - analog
     - the reference, from the source of MNB to the drain of MnRd2
   * - FLAG
     - output
     - high for a bit in the low-resistance state, valid from 2.7 ns after RD, with FLAG unloaded, until RD falls (the slowest read is in the Rows table and the score below it)
   * - FLAGB
     - output
     - OUTB inverted, for balance

Devices
-------

The sizes are those of design/rdsense.tcl, written by ``bin/terbik readpath`` at commit 8a5841e.

.. list-table::
   :header-rows: 1

   * - devices
     - type
     - W/L (um)
     - role
   * - MnRd1
     - sg13_lv_nmos
     - 1.41/0.5
     - read device of the bit
   * - ROFF
     - rhigh
     - 2.0/0.925
     - offset of the bit branch, between BITN and the drain of MnRd1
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

The layout measures 186.98 um2 (``signoff run signoff/readpath.toml`` on the tree of commit 8a5841e). DRC, LVS and extraction pass in the same run. Magic extracts ROFF as 0.93 um long, against the 0.925 um drawn.

Trip point
----------

The bit branch wins while R_bit + R_off + R_on1 < R_ref + R_on2, so the trip point is R_ref + R_on2 - R_on1 - R_off. It must lie at the geometric mean of R_P and R_AP, 7.91 kOhm, which leaves each state ln(1.58) = 0.46 in the logarithm. The five junctions each spread by 10%, which gives ln(R_bit / R_ref) a sigma of 0.114, so each state keeps 4.0 sigma there before transistor mismatch. Each state keeps at least 3.5 sigma while the trip point lies between 7446 Ohm and 8394 Ohm.

The offset R_ref - 7.91 kOhm = 844 Ohm is split between the read devices and ROFF. The on-resistance of MnRd1 rises from tt_cold to tt_hot by 70% of its value at tt (hand model, from k_lin and V_T0 of design/process.tcl), while the kit's rhigh falls by 37% (its temperature coefficients of -2300 ppm/K and 2.1 ppm/K2). In the ratio of the two, MnRd1 takes about 290 Ohm and ROFF about 550 Ohm at tt, and the trip point keeps its place over temperature. MnRd2 is set to 1 kOhm at tt. The hand model takes the resistance of rhigh as 160 Ohm um / w for both heads plus the sheet resistance (1020, 1360 and 1700 Ohm per square at bcs, typ and wcs) times l / (w - 0.08 um), which agrees with a DC run of the kit's model within 0.5% at tt, tt_cold, ss_hot and ff_cold (test readpath-3.9).

``terbik readpath`` then bisects the trip point at the 7 corners and 10 crossings and trims ROFF until the middle of their spread, in the logarithm, lies within 0.5% of 7.91 kOhm. On the schematic netlist it took two rounds (ROFF 0.605 um). The extracted layout of those sizes tripped about 230 Ohm higher, because the packed tracks couple PRE and RD unequally into the two sides, so ROFF was trimmed again on the extracted layout, in two rounds, to 0.925 um.

.. list-table:: Trip point of the extracted layout (``bin/terbik readpath --trip build/extracted/rdsense.spice --corner all`` at commit 8a5841e, edges of 100 ps)
   :header-rows: 1

   * - corner
     - trip point (Ohm)
     - margin to R_AP (sigma)
     - margin to R_P (sigma)
   * - tt
     - 7938
     - 3.99
     - 4.06
   * - tt_cold
     - 7880
     - 4.05
     - 4.00
   * - tt_hot
     - 7967
     - 3.96
     - 4.09
   * - ss_cold
     - 7671
     - 4.29
     - 3.76
   * - ss_hot
     - 7770
     - 4.18
     - 3.87
   * - ff_cold
     - 8073
     - 3.84
     - 4.21
   * - ff_hot
     - 8131
     - 3.78
     - 4.27
   * - ss_cold_hv
     - 7702
     - 4.25
     - 3.80
   * - ss_hot_hv
     - 7859
     - 4.08
     - 3.97
   * - ff_cold_lv
     - 8057
     - 3.86
     - 4.19
   * - ff_hot_lv
     - 8071
     - 3.84
     - 4.21
   * - ss_cold_bcs
     - 8053
     - 3.86
     - 4.19
   * - ss_hot_bcs
     - 8031
     - 3.89
     - 4.16
   * - ff_cold_wcs
     - 7690
     - 4.27
     - 3.78
   * - ff_hot_wcs
     - 7868
     - 4.07
     - 3.98
   * - tt_lv
     - 7912
     - 4.02
     - 4.03
   * - tt_hv
     - 7954
     - 3.97
     - 4.08

The least margin is 3.76 sigma, to R_P at ss_cold. What is left of the spread (7671 Ohm to 8131 Ohm) is mostly the resistor corner of ROFF. The corners with the rhigh at wcs (ss_cold, ff_cold_wcs, ss_cold_hv) trip lowest, and those with it at bcs (ff_hot, ff_cold, ff_hot_lv, ss_cold_bcs) highest. The supply moves the trip point by at most 1.2% (ss_hot against ss_hot_hv), because the two read devices see the same gate voltage.

The schematic netlist of the final sizes trips at 7721 Ohm to 8091 Ohm over the same corners (least margin 3.82 sigma), so the layout widens the spread by about 90 Ohm.

Edges of RD and PRE
-------------------

PRE releases the latch 1 ns after RD starts to rise. With slower edges the read devices are not yet fully on when the latch decides, their on-resistance is higher, and the share of the offset that MnRd1 carries grows, so the trip point falls. ``bin/terbik readpath --trip build/extracted/rdsense.spice --corner all --edge E`` at commit 8a5841e gave:

.. list-table:: Trip point against the edge of RD and PRE (extracted layout)
   :header-rows: 1

   * - edge
     - trip point at tt (Ohm)
     - lowest trip point (Ohm)
     - least margin (sigma)
   * - 50 ps
     - 7951
     - 7685 (ss_cold)
     - 3.77 (R_AP at ff_hot)
   * - 100 ps
     - 7938
     - 7671 (ss_cold)
     - 3.76 (R_P at ss_cold)
   * - 300 ps
     - 7894
     - 7620 (ss_cold)
     - 3.70 (R_P at ss_cold)
   * - 1 ns
     - 7798
     - 7460 (ss_hot)
     - 3.51 (R_P at ss_hot)
   * - 1.2 ns
     -
     -
     - 3.40 (R_P at ss_hot)
   * - 1.5 ns
     -
     -
     - 3.13 (R_P at ss_hot)
   * - 2 ns
     -
     -
     - 2.38 (R_P at ss_hot)

So both states keep 3.5 sigma at every corner and crossing with edges of RD and PRE up to 1 ns, which the pin table requires. The first read path fell from 7879 Ohm to 7645 Ohm at tt between 50 ps and 1 ns. Its whole offset was in MnRd1, against about a third now.

Rows
----

``signoff run signoff/readpath.toml`` on the tree of commit 8a5841e passed every row. A read runs the bit in both states, each in its own ngspice run with the same seed, so that the two reads of a sample see the same junctions, transistors and ROFF. The nominal runs take the junctions at their values. The 50 mismatch samples of each corner draw each junction with agauss at 10% beside the kit's transistor and resistor mismatch. Beside the three corners of the specification, the project's rows read_ap_ss_hot_mc and read_p_ss_hot_mc judge ss_hot, where the first read path fell furthest, and the nominal rows are judged there too.

.. list-table:: Rows of the read bench
   :header-rows: 1

   * - corner
     - read_ap, read_p
     - both states over 50 samples
     - read time (ns), nominal
     - read time (ns), largest of 50 samples
     - least latch differential of 50 samples (mV)
   * - tt
     - 1, 1
     - 50 of 50
     - 1.341
     - 1.488
     - 1199.1
   * - ss_cold
     - 1, 1
     - 50 of 50
     - 1.527
     - 1.920
     - 1079.2
   * - ff_hot
     - 1, 1
     - 50 of 50
     - 1.281
     - 1.655
     - 1317.4
   * - ss_hot
     - 1, 1
     - 50 of 50
     - 1.509
     - 1.745
     - 1076.4

The read time runs from RD at half supply until FLAG last enters the 10% band of its rail. It holds the 1 ns from RD to PRE, so the latch itself resolves in 0.3 ns to 0.9 ns. The stretch row read_time allows 5 ns.

The latch's differential at the sense instant, 5 ns after RD at half supply, is V(OUT) - V(OUTB) signed so that it is positive where the latch leans towards the state of the bit. Its least value in every corner is within a few mV of the supply, so every sample had resolved to the rails by then.

A score beside the rows, not a gate: ``signoff sim signoff/readpath.toml read --samples 200 --seed 4711`` at ss_hot and at ss_cold, at commit 8a5841e, read both states right in 200 of 200 samples at each corner. The least latch differential was 1071.4 mV at ss_hot and 1078.4 mV at ss_cold, and the slowest read 2.66 ns (ss_hot) and 1.85 ns (ss_cold).

Read time, second measurement
-----------------------------

Test readpath-7.1 runs the read of a low-resistance bit at tt on the schematic netlist twice. The bench's figure, from RD at half supply to the last entry of FLAG into its band, is 1.177 ns at commit 8a5841e. The second run measures with ngspice's own trigger and target, from RD rising through 0.6 V to FLAG rising through 1.08 V, and gives 1.177 ns. The test allows 5%, so a swapped edge (RD's falling edge lies 20 ns later) or a lost factor of 2 fails.

Design history
--------------

The figures of the first two sizings come from ``terbik readpath --trip`` and ``signoff run signoff/readpath.toml`` on the uncommitted trees of those sizings, between commits 81a18aa and 304af03.

The first sizing released the latch on RD's own edge, with PRE and RD one signal and shorter latch devices (MNA and MNB 1.0/0.25 um, MPA and MPB 0.5/0.25 um, MPC1 and MPC2 0.5/0.13 um). The latch then decided while the on-resistance of the read devices still followed the edge. On the schematic the trip point moved from 8.16 kOhm at a 50 ps edge to 6.76 kOhm at 300 ps, and at 1 ns a bit of R_P read as intact. On the extracted layout it lay at 9.59 kOhm at tt, 2.33 sigma from R_AP, the case of design review finding R2.

The second sizing added PRE, released 1 ns after RD, which made the schematic's trip point independent of the edges (7.90 kOhm to 7.91 kOhm from 50 ps to 1 ns). Its extracted layout tripped at 8.92 kOhm, from the unequal coupling of PRE into OUT (0.91 fF) and OUTB (1.43 fF), and after the trim of MnRd1 to 0.65 um, 3 of the 150 samples read a low-resistance bit as intact. In sample 48 the reference had drawn 6.90 kOhm, where the trip point of nominal transistors falls to 5.74 kOhm, so the transistors of that sample moved it below the bit's 4.97 kOhm.

The third sizing made the latch pairs and the precharge devices 0.5 um long at the same W/L. Their mismatch is two to four times smaller, and the larger nodes take the coupling of PRE with a smaller step, so the extracted offset fell from 1.02 kOhm to 0.32 kOhm and its dependence on the edges from 9% to 3%. Every sample then read both states at the three corners of the specification. It kept the whole offset in MnRd1 (0.84/0.5 against 1.82/0.5 um), sized at tt alone.

That offset grows with the on-resistance, which rises with temperature and at the low supply. At ss_hot (mos_ss, 1.08 V, 125 C), which the specification's three corners leave out but its ranges allow, the extracted layout of commit dcdcb1c tripped at 6867 Ohm, 2.79 sigma from R_P, and a check with decks written apart from the project read an R_P bit as intact in 1 of 100 samples. The attempts below, each bisected at the 7 corners and 10 crossings with ``bin/terbik readpath --trip NETLIST --corner C``, led to the present design. The first row is on the extracted layout of dcdcb1c, the others on variants of the schematic netlist of this design, edited in the read devices and ROFF alone.

.. list-table:: Attempts at the margin over every corner and crossing
   :header-rows: 1

   * - attempt
     - MnRd1 (um)
     - ROFF (um)
     - lowest trip point (Ohm)
     - highest trip point (Ohm)
     - least margin (sigma)
   * - whole offset in MnRd1 (extracted, dcdcb1c)
     - 0.84/0.5
     - none
     - 6867 (ss_hot, ss_hot_bcs)
     - 8246 (ff_cold, ff_cold_wcs)
     - 2.79 (R_P at ss_hot)
   * - whole offset in ROFF, read devices equal
     - 1.82/0.5
     - 2.0/1.1
     - 7522 (ss_cold, ss_cold_hv, ff_cold_wcs)
     - 8220 (ff_hot, ff_hot_lv)
     - 3.59 (R_P at ss_cold)
   * - a quarter of the offset in MnRd1
     - 1.50/0.5
     - 2.0/0.81
     - 7630 (ss_cold)
     - 8062 (ff_hot)
     - 3.71 (R_P at ss_cold)
   * - hand split, about a third in MnRd1
     - 1.41/0.5
     - 2.0/0.665
     - 7680 (ss_hot)
     - 8053 (ff_cold)
     - 3.77 (R_P at ss_hot)
   * - hand split, ROFF trimmed on the schematic
     - 1.41/0.5
     - 2.0/0.605
     - 7721 (ss_hot)
     - 8091 (ff_cold)
     - 3.82 (R_P at ss_hot)

With the whole offset in ROFF the trip point no longer depends on the transistor corner or the supply (ss_cold, ss_cold_hv and ff_cold_wcs trip at the same 7522 Ohm), but it follows the rhigh's temperature coefficient and its corners of plus and minus 25%. The split cancels the temperature, so the resistor corner alone is left. The last row is the schematic of the present design, whose layout adds the trim described above.

What is not covered
-------------------

The trip point of the extracted layout depends on the coupling of the packed tracks, which ``terbik readpath`` trims for the bench's edges. A layout drawn symmetric about the two sides would need less trim. The margins count the junction spread alone. Transistor and resistor mismatch enter only the 50-sample rows and the 200-sample runs above. The ss and ff corners at 27 C were not run. At tt the trip point moves monotonically from -40 C through 27 C to 125 C (7880, 7938 and 7967 Ohm). Thermal noise, the read disturb of the junctions and the drift of their resistance are not modelled.
