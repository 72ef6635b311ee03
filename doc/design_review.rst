Design review
=============

The table holds every finding against the plan of the sensor and its read path, with the case that showed it, the change made and the test or run that covers it. Findings R1 to R10 come from the review of the plan before any design work. Findings S1 and S2 come from a second review of the plan and the specification, and the run given beside each was made here to test the case.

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
     - Tcl test of the hand model against a DC sweep of Mn2 at W/L = 0.5/0.5 with its body on PW (tests/tcl/model.test), which also shows that the zero-drain shortcut misses. Rows prediction_pw and prediction_nw wait for the bisection of the sizing issue.
   * - R2
     - A stronger read transistor in the bit branch moves the trip point to about 9.6 kOhm, which leaves the high-resistance state 2.2 sigma of margin, so read_ap_mc fails with a probability of 39% to 85%.
     - high
     - MnRd1 in the bit branch is weaker than MnRd2 by about 0.84 kOhm, which puts the trip point near 7.9 kOhm.
     - Not built yet. The read path issue adds the sweep of the bit resistance at tt, a test with the two read devices in both orders and rows read_ap_mc and read_p_mc.
   * - R3
     - Multiplying the width of Mn2 by simulated over target threshold squares the error each round. The bisection had no bracket check and a failed simulation counted as unflagged.
     - high
     - Width times target over simulated threshold, longer L below the minimum width, both ends of the bisection checked first, and a failed run never counted as unflagged.
     - Not built yet. The sizing issue adds the tests with a first guess 30% high and 30% low, an unbracketed range and a crashing run.
   * - R4
     - A fault that edits the generated sizes file is undone by the sizing in the CI build. Untargeted fault builds pushed CI to about 65 minutes on 2 cores.
     - medium
     - Both writers read a device's size through one procedure (terbik::device_size), where a fault patch can plant a wrong width. A fault's build remakes only the cells that its patch touches and never sizes.
     - The faults come with the sizing issue. CI time is reported in the closing note of each landing.
   * - R5
     - The rule tau_pw < 6 ns cannot hold at 63 uA with the 1 pF bench load, because tau = C V_trip / I_th is 6.3 ns to 8.8 ns.
     - medium
     - The rule is dropped, and the settling factor of a 60 ns pulse enters the predicted threshold.
     - The hand model (tests/tcl/model.test). The comparison of a 600 ns bisection with a 60 ns one waits for the sizing issue.
   * - R6
     - The source junctions on PW and NW forward-bias as the wells move. Their forward voltage falls by about 2 mV/K against about 1 mV/K for the trip voltage, so the headroom is smallest at ss_hot, and the 1 pF bench load hides the guarded region's junctions.
     - medium
     - The junction current at V_trip must stay below 10% of the threshold at every corner, with the extracted source area of bbics_guard8, and the detection, quiet and delay rows are repeated on the extracted central block.
     - Not built yet. The guarded-region issue adds the headroom report and the rows on bench pulse_block.
   * - R7
     - The rule LU.b wants a P-well tie within 20 um of every N+ active, so a tapless flip-flop or a latch without a tap fails DRC alone.
     - medium
     - The latch carries its own PW tap and VDD N-well tap. The flip-flop and guard8 are checked only inside bbics_guard8.
     - DRC of bbics_latch by signoff.
   * - R8
     - The VSS taps of other blocks reach PW through the substrate with a few kOhm, in parallel with Mn2 (about 6.5 kOhm), which can raise the threshold in silicon 2 to 3.5 times. Extraction does not see that path.
     - high
     - The datasheet will give the threshold against a resistor from PW to VSS, from 1 kOhm to open, and the smallest value that keeps both detection rows.
     - Pending row terbik:study:substrate_shunt until the characterisation run of the sizing issue. See also S2.
   * - R9
     - The 60 uA stretch rows cannot pass with a target of 63 uA at tt.
     - low
     - A separate stretch sizing near 35 uA with a spread below 3:1, each attempt recorded.
     - Rows detect60_pw and detect60_nw, printed as stretch rows. The attempt comes with the sizing issue.
   * - R10
     - At a 2 um step the map grid over the guarded region and its margin holds 560 to 750 spots, not 400.
     - low
     - The step is chosen to keep at most 400 spots, and 100 in CI.
     - Not built yet. The laser map issue adds a test on the spot count.
