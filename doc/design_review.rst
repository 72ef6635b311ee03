Design review
=============

The table holds every finding against the plan of the sensor and its read path, with the case that showed it, the change made and the test or run that covers it. Findings R1 to R10 come from the review of the plan before any design work. Findings S1 and S2 come from a second review of the plan and the specification. Each was tested here on the first sizing, and each names the run that gave its figures. Findings T1 to T4 come from the review of the change that put the sensor in an isolated P-well box. Findings C1 and C2 were found when CI was tried as a new user would. Findings U1 to U5 come from the review of regions given as files, before that change was built. Finding M1 came from reading the map's comparison against the figures of the committed map. Finding H1 came from a check of the read path with decks written apart from the project, at a corner that the specification's ranges allow and its three read-path corners leave out. Finding J1 came from a pulse between the wells that no bench drove. Finding A1 came from runs of bbics_guard32 with its region at work, which no bench drove, and from the area of its front end, which no row judged. Finding P1 came from reading the pages against their own tables and from power-up runs of the sensor and its blocks.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - finding and failing case
     - severity
     - change
     - covered by
   * - R1
     - The hand model took the on-resistance of Mn2 at zero drain voltage and zero-bias thresholds. At tt the latch trips at PW = 0.49 V to 0.56 V, where Mn2 carries 108 uA to 116 uA, while V_trip / R_on gives 142 uA to 186 uA. That error of 32% to 62% does not depend on the width, so the prediction rows could never pass.
     - high
     - The hand model uses the triode current at V_DS = V_trip, thresholds at a body bias of V_trip and the settling of a 60 ns pulse.
     - Test model-2.1 compares the hand current of Mn2 at W/L = 0.5/0.5 and PW = 0.5 V with a DC sweep with its body on PW, and shows that the zero-drain shortcut misses. Rows prediction_pw and prediction_nw at tt on the extracted sensor (bench thr). Tests stay listed as known misses: the hand conductance of Mn2 at PW = 0.5 V is about 40% above the sweep (model-2.2), and the hand trip voltages lie above slow ramps of the latch as widened for T1, by 18 mV on PW (model-6.1, 10 mV allowed) and 56 mV on NW (model-6.2 and model-6.3, 50 mV allowed), which also puts characterise-3.1 at 5.2% against its 5%. Tests model-6.4, model-6.5 and characterise-3.3 hold the same quantities within 20%, with a factor of 2 and a swapped rail outside.
   * - R2
     - A stronger read transistor in the bit branch moves the trip point to about 9.6 kOhm, which leaves the high-resistance state 2.2 sigma of margin, so read_ap_mc fails with a probability of 39% to 85%.
     - high
     - MnRd1 in the bit branch is weaker than MnRd2 by about 0.84 kOhm, which puts the trip point near 7.9 kOhm.
     - ``terbik readpath`` sizes MnRd1 weaker and refines the trip point by bisection of the bit resistance at tt, on the schematic and then on the extracted layout (7868 Ohm at tt, 4.07 and 3.98 sigma, doc/rdsense.rst). Tests readpath-2.1 to readpath-2.3 (a trip point just inside and just past each margin, and the two read devices in both orders) and readpath-3.3 (swapped devices raise the hand trip point by twice the share of MnRd1 in the offset). Finding H1 moved part of the offset into the rhigh ROFF. Rows read_ap_mc and read_p_mc in ``signoff run signoff/readpath.toml`` pass in 150 samples each. The case itself came back on the first layout, whose latch decided on RD's own edge: the extracted trip point lay at 9.59 kOhm, 2.33 sigma from R_AP, which PRE and the trim on the layout mended (doc/rdsense.rst, design history).
   * - R3
     - Multiplying the width of Mn2 by simulated over target threshold squares the error each round. The bisection had no bracket check and a failed simulation counted as unflagged.
     - high
     - Width times target over simulated threshold, longer L below the minimum width, both ends of the bisection checked first, and a failed run never counted as unflagged.
     - Tests refine-1.1 and refine-1.2 (first guess 30% high and 30% low), refine-1.3 (out of rounds, design file untouched), threshold-2.1 and threshold-2.2 (a range that does not bracket the threshold, either end) and threshold-2.3 (a crashing run). Test threshold-3.1 compares the bisected threshold at tt with a slow ramp of PW.
   * - R4
     - A fault that edits the generated sizes file is undone by the sizing in the CI build. Untargeted fault builds pushed CI to about 65 minutes on 2 cores.
     - medium
     - Both writers read a device's size through one procedure (terbik::device_size), where a fault patch can plant a wrong width. A fault's build remakes only the cells that its patch touches and never sizes.
     - Faults mn2_width_x4 (caught by detect_pw) and threshold_term (caught by prediction_pw) in signoff/bbics.toml, with the build of mn2_width_x4 limited to the netlists and the layouts of bbics. On a clean clone of commit 96af3c2 limited to 2 cores, ``.ci/run`` took 779 s, 491 s of it in the spec check and 23 s in the faults.
   * - R5
     - The rule tau_pw < 6 ns cannot hold at 63 uA with the 1 pF bench load, because tau = C V_trip / I_th is 6.3 ns to 8.8 ns.
     - medium
     - The rule is dropped, and the settling factor of a 60 ns pulse enters the predicted threshold.
     - Rows prediction_pw and prediction_nw. The 600 ns bisection at tt lies within 1% of the 60 ns one (``make characterise``, doc/bbics.rst).
   * - R6
     - The source junctions on PW and NW forward-bias as the wells move. Their forward voltage falls by about 2 mV/K against about 1 mV/K for the trip voltage, so the headroom is smallest at ss_hot, and the 1 pF bench load hides the guarded region's junctions.
     - medium
     - The junction current at V_trip must stay below 10% of the threshold at every corner, with the extracted source area of bbics_guard8, and the detection, quiet and delay rows are repeated on the extracted central block.
     - ``terbik headroom`` sums the kit's junction current over the rail junctions of the extracted bbics_guard8 at the hand V_trip of every corner (doc/bbics_guard8_headroom.rst). The largest share is 0.79% of the threshold, at ss_hot on NW. Test headroom-4.1 holds the hand current within 20% of an operating point of the extracted block, and tests headroom-2.1 and headroom-2.2 the 10% rule and the choice of the worst corner. Rows *_block of bench pulse_block repeat detection, quiet and delay on the extracted block.
   * - R7
     - The rule LU.b wants a P-well tie within 20 um of every N+ active, so a tapless flip-flop or a latch without a tap fails DRC alone.
     - medium
     - The latch carries its own PW tap and N-well tap, the latter on NW since the sensor moved into its box. The flip-flop and guard8 are checked only inside bbics_guard8.
     - DRC by ``signoff run signoff/bbics.toml`` of bbics_latch, guard8, bbics_guard8, guard32 and bbics_guard32 as drawn by ``terbik layout``. The flip-flop dff has no taps and is not in the library of signoff, so the kit's deck judges it only inside guard8, guard32 and their blocks. Alone it fails LU.a and LU.b and nothing else.
   * - R8
     - The VSS taps of other blocks reach PW through the substrate with a few kOhm, in parallel with Mn2 (about 6.5 kOhm), which can raise the threshold in silicon 2 to 3.5 times. Extraction does not see that path.
     - high
     - The datasheet will give the threshold against a resistor from PW to VSS, from 1 kOhm to open, and the smallest value that keeps both detection rows.
     - The P-well threshold against a resistor from PW to VSS, from 1 kOhm to open, at every corner on the extracted sensor (``make characterise``, doc/bbics.rst), and ``benches/review/run`` (see S2). The isolated P-well box removes the path (S2).
   * - R9
     - The 60 uA stretch rows cannot pass with a target of 63 uA at tt.
     - low
     - A separate stretch sizing near 35 uA with a spread below 3:1, each attempt recorded.
     - Rows detect60_pw and detect60_nw are printed as stretch rows by bench pulse. One stretch sizing near 35 uA is recorded in doc/bbics.rst (``make stretch``).
   * - R10
     - At a 2 um step the map grid over the guarded region and its margin holds 560 to 750 spots, not 400.
     - low
     - The step is chosen to keep at most 400 spots, and 100 in CI.
     - Tests map-4.1 and map-4.2 (360 spots at a 3.5 um step for a limit of 400, 100 at 7 um for 100, and the next step for a limit just under). The full map of doc/laser_map.rst has 360 spots. The map bench of CI keeps 39 spots at an 11 um step, so that its 84 runs stay near 6 minutes on two cores.
   * - S1
     - The sizing took only a target current, and the sensor was judged with the bench loads of 1 pF on PW and 0.2 pF on NW, not with the region it guards. With 30 pF on PW, a 60 ns P-well pulse sets the flag only above 245 uA at tt, 276 uA at ff_cold and 203 uA at ss_hot, so a 200 uA pulse is missed. No width of Mn2 helps, because charging 30 pF to V_trip (0.418 V at tt) within 60 ns alone takes 209 uA. A 200 uA pulse still sets the flag with up to 23.3 pF on PW at tt, 19.1 pF at ff_cold and 29.5 pF at ss_hot.
     - high
     - ``terbik size`` takes the region's well capacitance with ``--pw-load`` and ``--nw-load`` (1 pF and 0.2 pF by default), sizes Mn2 and Mp2 and the corner table against it, and writes it into design/bbics.tcl as ``loads_pf``, from which the pulse bench takes its loads. A load on which the hand model cannot reach the target is refused with the charge floor C V_trip / 60 ns of the well and a request for a smaller region per sensor, as in the sensor grid. At 63 uA and tt that limit is 7.43 pF on PW, since the hand model linearises Mn2 and its own floor lies about 20% above the charge floor. The central block is still to be built around the region's extracted loads and junction areas (pending row terbik:cell:bbics_guard8).
     - Tests size-3.1 to size-4.6 (refusal at 30 pF with the floor named and the design file unchanged, loads 2% past and 2% inside the limit, 1.5 pF, bad values) and writer-loads in the schematic tests. Stretch row detect_pw_c30p (bench region) prints the case at every corner on the extracted sensor. Figures from ``benches/review/run tt ff_cold ss_hot`` (its P-well load cases, run on the old decks before the script called ``bin/terbik threshold``), on the schematic netlist with the sizes written by ``bin/terbik size --target 63``.
   * - S2
     - The VSS taps of other blocks reach PW through the substrate, and that path takes V_trip / R beside Mn2. With 3 kOhm from PW to VSS, the threshold of a 60 ns P-well pulse rises from 64.2 uA to 201 uA at tt, from 103 uA to 244 uA at ff_cold and from 32.4 uA to 152 uA at ss_hot. A 200 uA pulse sets the flag only with at least 3.02 kOhm at tt, 4.37 kOhm at ff_cold and 2.15 kOhm at ss_hot. The hand model at tt plus V_trip / 3 kOhm gives 204 uA, within 2% of the simulation. The extracted sensor gives the same figures within 1% (``make characterise``).
     - high (in silicon)
     - Fixed for the sensor. bbics sits in one isolated P-well box (nBuLay under both parts, an N-well ring on NW over its edge), so PW no longer touches the chip's substrate. The extracted netlist of bbics holds the substrate as its own node (``Rfloat0 untied_substrate 0 1e15``), with no device between it and PW. The guarded regions get boxes of their own in the later issues.
     - ``benches/review/run tt ff_cold ss_hot`` (its resistor cases, run on the old decks before the script called ``bin/terbik threshold``), on the schematic netlist with the sizes written by ``bin/terbik size --target 63``, with the resistor at 1, 2, 3, 5, 10 and 20 kOhm and open. Stretch row detect_pw_shunt3k (bench region) keeps the case of a leaky box at every corner on the extracted sensor. The box: ``signoff run signoff/bbics.toml`` (DRC, LVS and extraction of bbics pass, and the line above is from its extracted netlist), the ring check and the fault ring_gap (T4).
   * - T1
     - A hit on the latch's own drains cleared a set flag unseen. With the flag set, a 60 ns current into OUT's N+ drain (OUT to PW) drives OUT below VSS, and the current that reaches PW stays below both thresholds. On the schematic of the sizes before this change, ``bin/terbik threshold --hit out`` cleared the flag from 100 uA at tt, 50 uA at ss_hot and 200 uA at ff_cold, and a hit out of OUTB's drain (NW to OUTB) cleared it at 100 uA at ff_cold.
     - high
     - mpa at 3.0/0.25 um and mnb at 2.0/0.5 um hold the set state, and Mn0 and Mp1 at 4.0/0.13 um keep the reset ahead of them. None of the four sets a threshold. The first trial with mpa at 3.0/0.5 um still lost the flag at ss_cold in 16 of 50 samples of the extracted sensor in ``signoff run signoff/bbics.toml`` on the uncommitted tree of that trial, to 300 uA into OUT (waveforms of its ss_cold sample 8): OUT sat at -0.43 V, which overdrives mpb, while PW reached only 0.54 V, so OUTB rose to 0.65 V, where mpa is off and mna holds OUT low after the hit. mpa at L = 0.25 um sources the hit until PW is high enough for Mn1 to keep OUTB low.
     - Rows hold_set and hold_set_mc (bench hold: 10 uA to 5 mA into OUT's drain and out of OUTB's drain on a set flag, 7 corners and 50 samples) and reset_set and reset_set_mc (a 20 ns reset of the set flag) in ``signoff run``. The sweeps of ``bin/terbik threshold --hit`` on the schematic netlists before and after, at tt, ss_hot and ff_cold (doc/bbics.rst). Tests threshold-6.1 to threshold-8.2.
   * - T2
     - The second method of the laser map at every CI spot would take about 80 minutes on one core.
     - high
     - CI compares the second method at three spots, ``make map`` at every spot.
     - Row map_methods of the map bench compares the centre, a spot over the ring and one outside in every CI run. ``make map`` compared all 363 spots at the three strengths with no disagreement (doc/laser_map.rst). It took 6634 s on 6 cores at commit 98c5353, where 82 runs failed because another extraction removed the netlist for a while, and ``bin/terbik map --doc doc --resume`` at 67949a4 ran those again and finished in 49 s on 8 cores, taking the other 4701 runs from their folders. The map now works on a copy of the netlist of its own.
   * - T3
     - Scaling the width of the sense device by target over simulated threshold converges only slowly near the charge floor, so a region of 8.5 pF on PW ends the refinement 4% off.
     - medium
     - Secant on log(W/L), and a refusal when the floor at the coldest corner comes within 20% of the target.
     - ``terbik size`` and ``terbik size --region`` solve for W/L by the secant on log(W/L). Tests refine-2.6 (a charge floor at 90% of the target and a first guess at half the W/L reach 2% within 6 rounds) and refine-2.7 (plain scaling on that floor is still more than 2% off), refine-3.1 to refine-3.4 (the secant step, its fallback and its limit), refine-4.1 (a region of 8.5 pF on PW sized on the schematic within 2% in at most 6 rounds), and size-6.1 to size-6.3 (the floor at the coldest corner in either order, and the refusal 0.1% past 80% of the target).
   * - T4
     - A resistor from the isolbox's substrate terminal to VSS can never fail a row, because that terminal touches only the reverse-biased junction under the buried layer. A broken ring brings the path back and passes the kit's deck, LVS and extraction.
     - low
     - No such row. The ring check guards the box, and the stretch row with 3 kOhm straight from PW to VSS stays as the case of a leaky box.
     - ``checks/ring.py`` through ``make check-ring`` in CI (on the built bbics: "ring check: 1 boxes, 0 faults"), its tests in tests/python/test_ring.py, and the fault ring_gap (the top side of the ring left out), which the ring check catches with "ring gap at (...) in bbics". The pending row terbik:drc:isolation_ring states that the kit's deck and LVS pass the broken ring.
   * - C1
     - CI ran past its limit on 2 cores. On a clean clone of ebb94bb ``.ci/run`` took 2094 s on 8 cores and 165 minutes of CPU, near 90 minutes on 2 cores, with 1440 s in the spec check. Every bench stepped 0.1 ns, a run of pulse_guard32 at ss_cold took about 1000 s, and the Tcl test files ran one after another. Behind the 0.1 ns step, 91 of 357 runs of the pulse bench started from an operating point with PW between -4 V and -9.3 V, and coarser steps void runs in the isolbox diodes while the latch regenerates.
     - high
     - Every bench seeds its operating point, starts its pulses 20 ns after RST falls and steps 1 ns in the runs that set no flag. The hold bench starts from a set flag, the block benches use the KLU solver and drop the 60 uA runs, and the Tcl test files run one process each, as many at once as there are cores.
     - doc/bench_numerics.rst (studies of ``bin/terbik numerics`` on every bench, with voided runs, CPU time and figure shifts). ``.ci/run`` on a clean clone of 4e77d9b under ``taskset -c 0,1``, with other studies on the remaining six cores: green in 2904 s, of which tests 472 s, build 78 s, region check 73 s, spec 2224 s and faults 56 s, with no voided run.
   * - C2
     - With Debian's python3 first on PATH, the first step of ``.ci/run`` stopped, because pip refuses to install into an externally managed environment.
     - medium
     - ``make`` and ``make test`` create the project's own environment build/venv with ``python3 -m venv`` and install pytest, numpy and klayout into it, and ``.ci/run`` installs Debian's python3-venv where the module is missing. The checks, pytest and the two check faults run with its python.
     - ``.ci/run`` with PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME, as in the run of C1.
   * - H1
     - The whole offset of the read path sat in the on-resistance of MnRd1, sized at tt, and grows with temperature and at the low supply. At ss_hot (mos_ss, 1.08 V, 125 C) the extracted rdsense of dcdcb1c tripped at 6867 Ohm, 2.79 sigma from R_P against the sizing's 3.5, and 1 of 100 samples with another seed read an R_P bit as intact. tt_hot, ss_hot_hv and ff_hot_lv fell below 3.5 sigma too, and the trip point fell with slower edges of RD and PRE (7879 Ohm at 50 ps, 7645 Ohm at 1 ns, at tt).
     - high
     - The offset is split between a weaker MnRd1 and the rhigh ROFF in series with the bit, whose temperature coefficients cancel between tt_cold and tt_hot. ``terbik readpath`` bisects the trip point at the 7 corners and 10 crossings, trims ROFF until the middle of their spread lies at the geometric mean of R_P and R_AP, and fails naming the corner and state that keep less than 3.5 sigma. RD and PRE must have edges of at most 1 ns.
     - ``bin/terbik readpath --trip build/extracted/rdsense.spice --corner all`` at 8a5841e: 7671 Ohm to 8131 Ohm, least margin 3.76 sigma (R_P at ss_cold), and 3.51 sigma with 1 ns edges (doc/rdsense.rst, with the three attempts before). Rows read_ap_ss_hot_mc and read_p_ss_hot_mc of signoff/readpath.toml (50 samples at ss_hot). 200 of 200 samples at ss_hot and at ss_cold with seed 4711. Tests readpath-2.1 to readpath-2.6 (a trip point just inside and past each margin at one corner, the worst of two corners in both orders, a corner without a trip point), readpath-3.6 (the hand split holds the trip point over temperature), readpath-3.7 (a process file that lacks a corner or crossing), readpath-3.9 (the hand resistance of rhigh against a DC run of the kit's model) and readpath-6.8 (a netlist that breaks fails naming the corner).
   * - M1
     - The map's second method compared only three spots at 1 times K0, where the centre's threshold lies at 1.011 K0 and the outside spot's at 1.362 K0, and its row map_methods was a stretch row. A direct run whose currents were halved by a bug stays unflagged at all three and agrees, so the check could neither catch a factor of 2 nor fail CI.
     - medium
     - map_methods is a binding row at tt. Each compared spot is also run directly at 0.7 and 1.4 times its own bisected threshold, which a halved or doubled current puts on the wrong side, and the bench fails where a compared spot's threshold lies outside the bisection's range. Every direct run of the map goes through one procedure.
     - Faults map_direct_halved and map_direct_doubled of signoff/bbics.toml (the direct runs' currents halved and doubled, the bisections untouched): ``signoff sim signoff/bbics.toml map`` on patched copies of this change gave 3 and 6 disagreements, against 0 on the design. Tests map-10.1 to map-10.4. A patch that swaps the PW and substrate faces of the direct runs (tests/faults/map_faces_swapped.patch) is not caught: it gave 0 disagreements and the same 15.38% flagged, because both faces draw their current out of NW and the N-well threshold follows their sum. It stays a listed miss and no [[fault]].
   * - U1
     - ``terbik region`` extracts through ``signoff extract``, which fails for a cell that is not in library.cells ("lab1 is not in library.cells and has no [[cell]] entry"), while the plan wrote the region's configuration only after the measurement. Writing it first from the measurement would have left a refused region in a committed file.
     - high
     - ``make`` writes signoff/regions.toml from the files in regions/ (``bin/terbik config``) before any extraction, and signoff/bbics.toml includes it. ``terbik region`` writes only the region's loads.
     - Test regions-8.1 (the committed signoff/regions.toml is what ``bin/terbik config`` writes) and regions-8.2 (a new region's bench and its seven rows). ``make block REGION_FILE=/tmp/lab/lab16.tcl`` (rows 2, bits 16), whose ``terbik region`` extracted lab16 through the configuration written before it. A refused region leaving every committed file unchanged was not run.
   * - U2
     - An outside region has no boxes in design/boxes.tcl, which only the layout writer fills, so ``terbik region`` stops, and the block would record only the sensor's box. The kit's isolbox at guard8's box gives 0.686 pF of the 0.789 pF on PW at tt, so the loads would be taken at about an eighth of the real load.
     - high
     - Reading each nBuLay box of an outside region from its layout is not built. An outside region file is refused with that reason.
     - Test regions-7.4 (an outside region file is refused). The outside test case that would reproduce guard8's box and loads within 1% is not built.
   * - U3
     - Magic replaces a cell already in memory when a GDS read brings one of the same name, so a lab subcell named dff would replace the project's flip-flop. A region pin named RST would give the block two RST ports or join the region's reset to the flag's.
     - high
     - A region whose name is one of the project's cells is refused. checks/contract.py refuses a cell, subcircuit or port named, in any case, as a sensor cell or a sensor port. The renaming of an outside region's subcells on import is not built.
     - Tests regions-7.4 (a region file named bbics_latch) and the names cases of tests/python/test_contract.py (a subcell Bbics_Latch, a subcircuit BBICS_FE, a port rst, and the names just beside them that pass).
   * - U4
     - Lab regions committed into the configuration would stay in CI for ever. Their layouts are outside the repository, so a clean clone fails, and each region the size of guard32 adds about 12 minutes on 2 cores.
     - high
     - A lab region stays outside the repository. ``make block REGION_FILE=PATH`` writes everything under build/block/NAME, with a configuration of its own there, and CI signs off only the regions in regions/.
     - ``make block REGION_FILE=/tmp/lab/lab16.tcl`` (rows 2, bits 16) at commit 7849848: 24 min 55 s on 8 cores, the first 15 minutes beside ``make map``, ending SIGNOFF OPEN bbics-lab16 with only the tool: row sense_short_detect open (spec 39 of 39), and ``git status`` clean afterwards. CI's time is unchanged by it, since CI never names a lab region.
   * - U5
     - A device outside every box, with its body on VSS, passes the ring check, the tap check, LVS and the load measurement, and a laser hit on it never reaches PW.
     - medium
     - checks/contract.py refuses every NMOS whose body is not PW and every PMOS whose body is not NW in the region's netlist, flattened through its subcircuits, naming the device by its path.
     - The body cases of tests/python/test_contract.py (an NMOS on VSS inside a subcircuit, a PMOS on VDD, a body on a continuation line, an instance of an undefined subcircuit). The check does not yet run in a flow, since outside regions are not taken.
   * - J1
     - 1 mA from NW into PW charges the boxes' junction by both wells' swings: 5.77 ns at ss_cold on bbics_guard32 (signoff sim, 9c3e83d).
     - high
     - Mn1 widened to 0.11 V overdrive; admission counts that path.
     - Rows delay_junction*; tests junction-*.
   * - A1
     - Clocked guard32: 20 uA set bbics_guard32's flag at ff_hot (1.40 V, signoff sim, 42ef79b); one 4.75 um Mn1 finger made its front end 53.4 um2.
     - high
     - Mn1 at 0.11 V overdrive, 2 um fingers.
     - Rows quiet_active*, frontend_area_*; tests size-5.5, layout-5.21.
   * - P1
     - FLAG was said valid 1.7 ns after RD, before the slowest read (2.66 ns at ss_hot), and no page said that the flag can come up set after power-up.
     - low
     - The pin tables say so, and that RST must follow power-up.
     - doc/rdsense.rst, doc/bbics.rst and the block datasheets.
