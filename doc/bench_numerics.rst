Bench numerics
==============

The benches of ``signoff/bbics.toml`` run on the extracted sensor and blocks with one kit ``isolbox`` per isolated P-well box. Until commit ebb94bb every transient stepped at most 0.1 ns, because coarser steps had voided runs with "Timestep too small". This study finds the causes of the voided runs, and the step and start of each transient that keep every figure in place at a lower cost. Each row below names the study of ``bin/terbik numerics run`` that made it, run through ``signoff sim`` at every corner of the bench's rows with 50 mismatch samples (7 nominal runs for the benches of the blocks and the region). A deck given as ``REV:benches/NAME.spice`` is the committed deck of that commit, and an edit is a sed expression applied to it. Commit 912a324 holds the benches chosen here, and commit 4e77d9b adds the KLU solver to the benches of the blocks. CPU time is the sum over the whole ``signoff sim`` divided by its runs, taken on a machine of 8 cores that ran other studies beside it, so it compares studies with each other and not with a quiet machine.

Causes
------

**A wrong operating point.** Every transient starts from an operating point that ngspice finds with RST high. In 91 of the 357 runs of the pulse bench at ebb94bb (study pulse_ref) that point had PW at -4 V to -9.3 V and NW up to 4.5 V, far outside the rails: 31 of 51 runs at ff_cold, 36 at tt_cold, 23 at ss_cold and 1 at tt_hot (sample 27, PW at -9.3 V and 0.23 A from VDD). The count takes the first initial transient solution of each run log with PW more than 50 mV from VSS. The transient then had to recover from that point, with large currents in the first nanoseconds, which gave a wrong peak_reset_v (10.3 mV instead of 5.5 mV in tt_hot sample 27) and made the first steps hard to converge. A ``.nodeset`` of PW at VSS, NW at VDD, OUT at VSS and OUTB at VDD (OUT at VDD and OUTB at VSS in the hold bench, which starts from a set flag) removes every such point, and the decks of ``terbik threshold`` carry the same seed.

**Newton stalls while the latch regenerates.** With the operating point seeded, steps of 0.2 ns and more still void runs. Every voided run stops in one of the diodes of the isolbox between PW and NW (dinner, dinneredge or dinrevl, all of the subcircuit dpwdnw), in a transient that sets the flag (200 uA, 60 uA or 1 mA), 1 ns to 17 ns after the onset, while OUT and OUTB swing. Once a step fails, ngspice cuts it by 8 down to 1e-21 s without converging again. No option tried removes it: trapezoidal and Gear integration and the KLU solver all void runs at 1 ns. The 20 uA runs, the reset run and the hits of the hold bench, in which the latch does not flip, never voided at 1 ns in these studies (pulse_ref_nodeset_1n and hold_new).

Studies of the pulse bench
--------------------------

All studies take the deck of ebb94bb, with the edits named.

.. list-table::
   :header-rows: 1

   * - study
     - edits
     - voided runs (ff_cold, ff_hot, ss_cold, ss_hot, tt, tt_cold, tt_hot)
     - CPU a run
   * - pulse_ref
     - none, 0.1 ns
     - 0 of 357
     - 10.8 s
   * - pulse_nodeset_02
     - seed, 0.2 ns
     - 1 of 357 (1, 0, 0, 0, 0, 0, 0), and t_pw1m_ns 0.051 ns late in ss_cold sample 1
     - 5.9 s
   * - pulse_ref_nodeset_1n
     - seed, 1 ns
     - 36 of 357 (0, 8, 2, 6, 5, 0, 15)
     - 2.2 s
   * - pulse_nodeset_1n_gear
     - seed, 1 ns, Gear
     - 49 of 357 (0, 12, 0, 17, 2, 4, 14)
     - 2.4 s
   * - pulse_nodeset_1n_klu
     - seed, 1 ns, KLU
     - 17 of 357 (1, 7, 1, 4, 1, 1, 2)
     - 2.3 s
   * - pulse_new
     - the deck of 912a324
     - 0 of 357
     - 5.0 s

Remedy by bench
---------------

Every bench seeds its operating point. RST falls at 5 ns instead of 20 ns and every pulse starts at 25 ns instead of 100 ns, 20 ns after RST falls, where OUT, PW and NW have settled from the edge of RST. Each read keeps its distance from the pulse (100 ns after its end for detection, 200 ns for the quiet rows, 500 ns after RST falls for the reset). The runs that may set the flag keep the 0.1 ns step, and the others step 1 ns. The reset run steps 1 ns from 20 ns on and takes the edge of RST again in a run of 20 ns at 0.1 ns, because a 1 ns step misses the peak after the edge by up to 3 mV. The hold bench starts from a set flag, which spares the 1 mA pulse that set it and its regeneration, and its hits step 1 ns. The benches of the blocks drop the 60 uA runs, whose stretch rows only the pulse bench holds.

.. list-table::
   :header-rows: 1

   * - bench
     - reference and new study
     - voided, reference and new
     - CPU a run, reference and new
     - largest shift (figure, run)
   * - pulse
     - pulse_ref, pulse_new
     - 0 and 0 of 357
     - 10.8 s and 5.0 s
     - peak_nw20_v by 0.12 mV (ff_hot sample 32), t_pw1m_ns by 0.0008 ns (ss_hot sample 1), and peak_reset_v by 4.8 mV in tt_hot sample 27, whose reference started from PW at -9.3 V
   * - hold
     - hold_ref, hold_new
     - 0 and 0 of 357
     - 12.9 s and 2.5 s
     - each of the twelve hits by at most 0.03 mV (hit_v of the 5 mA hit out of OUTB's drain, tt_cold sample 29), out_reset_v by 0.5 uV (ss_cold sample 43)
   * - static
     - static_ref, static_new
     - 0 and 0 of 357
     - 2.4 s and 0.5 s
     - idd_ua by 1e-8 uA of 0.079 uA (tt_hot sample 12)
   * - region
     - region_ref, region_new
     - 0 and 0 of 7
     - 3.1 s and 2.7 s
     - out_pw200_c30p_v by 0.53 mV, from 0.44 mV to -0.09 mV (tt_cold), a flag that stays clear
   * - pulse_block
     - block_ref, block_new (4e77d9b)
     - 0 and 0 of 7
     - 112.7 s and 28.1 s
     - peak_pw20_v by 0.18 mV (tt_hot), t_pw1m_ns by 0.0002 ns (ss_hot), c_nw_pf by 4e-7 pF (ff_cold)
   * - pulse_guard32
     - guard32_ref_klu, guard32_new (4e77d9b)
     - 1 and 0 of 7
     - 419.0 s and 131.4 s
     - peak_pw20_v by 0.13 mV (ss_hot), t_pw1m_ns by 0.0004 ns (ss_hot), over the six corners where the reference ran

The new benches of the blocks no longer print out_pw60_v and out_nw60_v, which ``compare`` reports as missing in every run. The reference of pulse_guard32 is the deck of ebb94bb with the KLU solver added (edit ``.option klu``), because with ngspice's default solver its run at ss_cold alone took about 1000 s in CI. It voided its run at tt at its initial timepoint (a step of 1e-22 s at 1.9 ps, in dinneredge), from a wrong operating point again (PW at -9.75 V and NW at VSS in its initial solution). At tt the new deck agrees with the same deck under the default solver to every printed digit, in the ``signoff run`` of ``.ci/run`` on a clean clone of d0ff442. The longest run of guard32_new took 141 s (ss_cold), so no bench needs splitting to stay under 5 minutes a run.

The block benches solve with KLU, since ngspice's default solver spent 0.12 s an iteration on bbics_guard32 at ss_cold. A 200 uA run out of NW at ss_cold took 502 s there and 26 s with KLU, with the same waveforms to ten digits (runs of the ss_cold deck of that CI run by hand, not through ``bin/terbik numerics``). The sensor's own benches keep the default solver.

The bisection of ``terbik threshold`` (bench thr) keeps its 0.1 ns step and its pulse at 100 ns, because the sizing refines on it and a moved threshold would move every size. It gained the seeded operating point only, which changes nothing at tt, where no run of pulse_ref started from a wrong point.
