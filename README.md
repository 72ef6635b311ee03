# Terbik

Terbik sizes, draws and signs off a bulk built-in current sensor (BBICS) for a region guarded against laser fault injection on IHP SG13G2. Every cell uses the 1.2 V devices sg13_lv_nmos and sg13_lv_pmos, and the read path one kit rhigh besides. The rhigh was also studied for a smaller threshold spread of the sensor and is in no cell of the sensor. The sensor ties every NMOS body of the guarded region to the P-well sense net `PW` and every PMOS body to the N-well sense net `NW`. The sensor sits in its own isolated P-well box (an N-well ring over a buried N layer), so `PW` is apart from the chip's substrate, and its flag latch has its bodies on `PW` and `NW` too. A photocurrent raises `PW` (or lowers `NW`) across a triode sense device until a pull device flips a latch, which holds the flag `OUT` until `RST` is asserted. The read path rdsense reads the resistive bit that keeps the tamper flag against a midpoint reference, and the laser map (`terbik map`) shows where a laser spot over the guarded region sets the flag.

## Set-up

On a fresh machine two commands do all the set-up, from the root of a clone:

    make          # sizes the sensor, writes schematics, netlists and layouts, and signs them off
    make test     # Tcl tests and the independent Python checks; ends with "tests: N passed, N failed"

`make` ends with the verdicts of `signoff run signoff/bbics.toml` and `signoff run signoff/readpath.toml`, the read path's last, and fails where either fails. Only a line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.

Both commands make the project's own Python environment in `build/venv`, once. The rule `make venv` creates it with `python3 -m venv` and installs pytest, NumPy and the klayout module into it from PyPI, and it writes `build/venv/.stamp` last, so that an install cut short is made again. The checks in `checks`, the tests in `tests/python`, every Makefile rule and the faults of `signoff/bbics.toml` run with its interpreter `build/venv/bin/python`, which also works from a copy of the tree, as signoff makes for a fault. Debian's python3 has the venv module only from the package python3-venv, which `.ci/run` installs where it is missing.

`tests/run` runs every Tcl test file in a tclsh of its own and pytest beside them, as many at once as `nproc` gives. Each test file has its scratch folder `build/tests/NAME`, and each log is kept in `build/tests/logs` and printed whole when its file ends. The tests marked knownBug run once more after their file and are listed as misses, which do not fail the run.

## Tools

| tool | version found | used for |
|---|---|---|
| Tcl (tclsh, tcltest) | 8.6.16 | the tool and its tests |
| ngspice | 45 | process extraction, sizing and every bench |
| xschem | 3.4.7 | schematics, symbols and testbenches, and their netlists |
| Magic | 8.3.629 | layout, through the PDK's device generators |
| KLayout | 0.30.8 | the PDK's DRC deck, run by `signoff` |
| signoff | as installed on the machine | the project's sign-off: DRC, LVS, extraction and every row of the specification |
| Python, in `build/venv` with NumPy, pytest and the klayout module from PyPI | 3.13 (Debian's python3) | independent checks only, among them the region check of isolated P-well boxes (`checks/ring.py` and `checks/taps.py`) |
| gnuplot | 6.0 (Debian's gnuplot-nox) | the plots of `make characterise`, `make map` and `make crossings` only |

The PDK is read from `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` defaults to /opt/pdk). No PDK file is copied into the repository.

## Commands

| command | does |
|---|---|
| `bin/terbik process` | extracts V_T, k' and the body-effect slope of single devices at every corner into `design/process.tcl` |
| `bin/terbik size` | sizes the sensor from the hand model and refines Mn2 and Mp2 by bisection on the schematic at tt, into `design/bbics.tcl`; `--target UA` sets the threshold (63 uA by default), `--pw-load PF` and `--nw-load PF` the well capacitance of the guarded region (1 pF and 0.2 pF by default), `--hand-only` skips the refinement and the widening below. The junctions of the sensor's box, from `design/boxes.tcl`, are added to both loads. A 1 mA pulse from `NW` into `PW` must charge the junction between the wells by both wells' swings: the switch of the well that such a pulse brings to its trip first (Mn1 or Mp0) keeps 0.25 V of overdrive at tt while that pulse sets the flag within 4.5 ns at every corner on the schematic, and otherwise is widened, its overdrive stepping down 0.2, 0.16, 0.13 and 0.11 V, with Mn2 and Mp2 refined at each step; the sizing fails, naming each step's slowest corner, when even 0.11 V misses. Below 0.11 V the trip at the hot corners falls under what a clocked region and a 20 uA pulse together lift PW to (row quiet_active_guard32). Mn1 is split into fingers of at most 2 um, which keep the front end within 40 um2. The second line of the design file records the rounds and thresholds, the third that pulse's slowest corner and both overdrives |
| `bin/terbik region CELL` | extracts the guarded region CELL through `signoff extract` (the cell must be listed in the configuration's regions file, `signoff/regions.toml` by default, which `--config` changes), measures the small-signal capacitance of `PW` and `NW` at every corner at 1 MHz with one kit `isolbox` per box, each well at the hand trip voltage and the other at its rail, and that of the junction between them (`pwnw`, the current that reaches `NW`'s held source when `PW` is driven), sums the junctions on the far rail of each well, and writes `design/regions/CELL.tcl`. It stops, writing nothing, when the layout or the schematic netlist is missing, when the region has no `PW` or `NW` port or lies in no box, when the extraction fails or shorts a well to a rail (a tap on a rail inside the box), and when a capacitance at tt lies more than 20% from the hand sum of the extracted devices and the box (for the junction, the boxes' isolbox junctions and the wiring between the wells), or the junction is not smaller than either well's capacitance |
| `bin/terbik size --region CELL` | sizes the sensor against the loads of `design/regions/CELL.tcl` at every corner into `design/bbics_CELL.tcl`, which the block bbics_CELL is drawn from. The refinement solves W/L of Mn2 and Mp2 by the secant method on log(W/L). Every sizing refuses a region whose charge floor C V_trip / 60 ns at the coldest corners comes within 20% of the target, and names the floor and the number of front ends that would share it. It also refuses a region where, with Mn1 and Mp0 at 0.11 V of overdrive, the hand model's time for 1 mA to bring a well to its trip passes 2.8 ns at any corner by any of three paths (from VDD into `PW`, from `NW` to VSS, from `NW` into `PW`), from the capacitance matrix of the wells, and names the path and corner: the delay rows' 5 ns less the 2.07 ns that the latch of bbics_guard32 took after the hand trip at that overdrive at ss_cold, where the hand time is longest (the junction pulse in `signoff run signoff/bbics.toml` at 91be094), and 0.1 ns for mismatch. A region that passes is still refused by the sizing when the junction pulse misses 4.5 ns |
| `bin/terbik schematic` | writes the xschem schematics, symbols and testbenches, and netlists them into `build/netlist` and `benches`. The front end, block and bench of each guarded region R take their sizes from `design/bbics_R.tcl` beside the file given with `--design`, and a block whose design file is missing is left out with a line that names the file. The read path's sense amplifier rdsense takes its sizes from `design/rdsense.tcl` beside it and is left out in the same way where that file is missing |
| `bin/terbik layout` | writes the Magic scripts in `layout` and runs them into `build/gds`, and records the length and width of every isolated P-well box it draws in `design/boxes.tcl`, which the sizing and the benches read. `--cells LIST` draws the cells named and the parts of each. A block or rdsense asked for without its design file fails with the file's name, and the default set of every cell leaves such a cell out with a line that names the file |
| `bin/terbik threshold` | bisects the threshold of one well on a netlist at a corner (with `--cell bbics_REGION` on a block, whose wells carry only the region and one kit `isolbox` per box, with the region's other ports tied to VSS through 10 kOhm); with `--bench` it is the thr bench under signoff; with `--hit out` or `--hit outb` it sweeps a hit on the latch's own drains with the flag set and prints the smallest current that clears it |
| `make check-region` | the region check on the built `bbics.gds`, `guard8.gds`, `bbics_guard8.gds`, `guard32.gds` and `bbics_guard32.gds`: the ring check `checks/ring.py` (every P-well over nBuLay inside an unbroken N-well ring at least 0.62 um wide; it prints each gap with its place) and the tap check `checks/taps.py` (no tap inside a box on VSS or VDD; it prints each offending tap with its net and place) |
| `make characterise` | thresholds over corners, against a resistor from PW to VSS and against the pulse length, the box's capacitance at every corner (AC run of the kit's isolbox beside the hand figure) and the peak well voltages of 1 mA and 5 mA pulses, on the extracted sensor, into `doc/characterisation.rst` and `doc/bbics_thresholds.png` (needs gnuplot, outside CI) |
| `make stretch` | the stretch sizing near 35 uA on the schematic netlist, into `doc/stretch.rst` |
| `benches/review/run CORNER...` | the threshold against a large P-well load and against a resistor from PW to VSS, on the schematic netlist (design review S1 and S2) |
| `bin/terbik datasheet REGION --region-check FILE --signoff-run TEXT` | bisects both thresholds at every corner on the extracted block bbics_REGION, beside the hand model with the region's loads, and writes the block's datasheet `doc/bbics_REGION.rst` from the region file, the design file, the last `signoff run` (`build/signoff/bbics`, named by TEXT, which `make block` takes with `bin/terbik run-name` before it writes anything), the headroom report and the region check's output in FILE |
| `bin/terbik run-name` | prints the name of a run on the tree as it is, `commit HASH`, followed by `with uncommitted changes` where a committed file outside `doc` differs from the commit. It fails where the tree has no commit or git cannot read it |
| `make block REGION=guard32` | the weekly flow for one region: first the run's name into `build/block/REGION/run_name.txt` (`make block-run-name`), before the flow rewrites any committed file, then its layout and netlist, `terbik region`, `terbik size --region`, the block's netlists and layout, the region check, `terbik headroom --region`, the whole `signoff run signoff/bbics.toml` and `terbik datasheet`. It ends with the verdict line of `signoff run` and exits with its status |
| `bin/terbik config` | writes `signoff/regions.toml` from the region files (also `make config`, which `make` runs first); `--regions`, `--benches` and `--out` write another regions file, and `--configuration FILE` a copy of `signoff/bbics.toml` that takes its regions from it |
| `make block REGION_FILE=PATH` | the same flow for a lab's region file outside the repository (see "Guarded regions"), with everything it writes under `build/block/NAME` |
| `bin/terbik headroom` | on the extracted bbics_guard8 (or bbics_REGION with `--region REGION`), the current of the junctions that forward-bias at the hand V_trip of each well, against the hand threshold at every corner, and the capacitance of PW and NW at tt against a hand sum, into `doc/bbics_guard8_headroom.rst` (also `make headroom`). It fails where a junction current exceeds 10% of the threshold, where the hand current lies more than 20% from an operating point of the extracted block, or where the hand capacitance lies more than 20% from bench pulse_block, which it runs through `signoff sim` unless `--bench-output` names a saved output |
| `bin/terbik dff-check` | the function bench of the flip-flop dff at tt, ss_cold and ff_hot on `build/netlist/dff.spice`, or on the netlist given with `--netlist`; it fails unless Q captures and holds both values at every corner. `--bench` is the same bench under signoff, at the run's corner on the netlist that signoff extracts, printing each figure and `fails`, the count of levels and delays past their limits |
| `bin/terbik map` | the laser map of bbics_guard8 (`--region REGION` for another block). It flattens the block's GDS in Magic, cuts its buried layer and N-wells into patches of at most 1 um by 1 um, and sums area times the topology factor of "Laser attacks on integrated circuits: from CMOS to FD-SOI" (Eq. 2, Table I) into PW and into the substrate at every spot of a grid over the region's box and 10 um around it (at most 400 spots, `--spots N`). It bisects the block's N-well threshold, sets the map strength so that the centre spot draws it, and runs every spot on the extracted block at 1, 3 and 10 times that strength, `--jobs` runs at a time (all cores by default). At every spot (`--compare three`: the centre, over the ring and outside) it bisects the strength that just sets the flag for the spot's split of currents and lists each direct run that disagrees beyond the bisection's step. Each compared spot whose threshold the bisection brackets is run directly once more at 0.7 and 1.4 times that threshold, where a direct run that drew half or twice its currents would disagree, and with three spots compared a spot whose threshold lies outside the bisection's range fails. The table `spots.tsv` in the work folder gives each compared spot's threshold. With `--doc DIR` it writes `laser_map.rst` and `laser_map.png` there. `terbik map alpha D...` prints the factor at each distance in um, and `--bench` is the map bench under signoff (39 spots at an 11 um step at the first strength, three compared) |
| `bin/terbik readpath` | sizes the read devices and the offset resistor of rdsense (also `make readpath`). MnRd2 is set to 1 kOhm at tt from the process file. The offset that puts the trip point at the geometric mean of R_P and R_AP below the reference (8.75 kOhm less 7.91 kOhm) is split between a weaker MnRd1, whose on-resistance rises with temperature, and the rhigh ROFF, whose resistance falls, in the ratio that cancels the two between tt_cold and tt_hot. ROFF is then trimmed by the secant until the middle, in the logarithm, of the trip points bisected at the 7 corners and 10 crossings lies within 0.5% of the geometric mean, first on the schematic netlist and then on the layout, drawn and extracted for each trial, because the wiring moves the trip point. It fails, writing nothing, where MnRd1 is not the weaker device or where either state keeps less than 3.5 sigma of the junction spread at any corner or crossing, naming the corner and the state. It writes `design/rdsense.tcl`, and the trip points and margins of every corner in `build/readpath/corners.tsv` and the sweep of the bit resistance at tt in `build/readpath/sweep.tsv`, both on the extracted layout. `--hand-only` skips both trims and judges the hand trip points. `--trip NETLIST --corner NAME` prints the trip point of a netlist and the margins of both states, `--corner all` those of every corner and crossing and the least margin, failing where it is under 3.5 sigma, `--edge NS` sets the edges of RD and PRE, `--jobs N` the bisections run at once, and `--bench` is the read bench under signoff |
| `make map` | `bin/terbik map --doc doc`: the full map into `doc/laser_map.rst` and `doc/laser_map.png` (needs gnuplot, outside CI) |
| `bin/terbik crossings` | each block's shortest bench (pulse, pulse_block, pulse_guard32, the dff function bench and read with 50 samples) and the thr bench, through `signoff sim` on the extracted layouts, at the seven corners of the specification and at the ten crossings of its ranges in `terbik::crossings` (the other end of the supply, the passives against the transistors, tt at both supply ends). It writes the configurations `build/crossings/*.toml`, keeps each run under `build/crossings/runs`, and writes `crossings.rst`, `crossings.tsv` and `crossings_thresholds.png` into `--doc DIR`; `--only BENCH,...` reruns some benches, `--collect` writes the documents from the kept runs. It fails where a run gave no figure and lists every row missed |
| `make crossings` | `bin/terbik crossings --doc doc` (needs gnuplot, outside CI) |
| `bin/terbik process --crossings` | the process parameters at the crossings into `design/process_crossings.tcl`, which the thr bench and the hand check of the crossings read |
| `bin/terbik numerics` | a study of bench numerics. `run NAME --bench BENCH --deck DECK` runs one bench of `signoff/bbics.toml` on DECK (a file, or `REV:PATH` as git shows it) through `signoff sim`, after each `--edit` sed expression in turn (an edit that changes nothing fails), with `--samples` (50 by default) and `--corner` passed on. It writes the study's configuration and deck, the output of signoff in `sim.log`, the figures of every run in `figures.tsv`, the runs voided by an ngspice error or a time step too small in `voids.tsv`, and the runs, voided runs and CPU time of each corner in `summary.txt`, all under `build/numerics/NAME`. `compare REF NAME` prints the largest shift of each figure between two studies over the runs that neither voided. A figure may move by 1%, one under 0.1 by 1 mV, and one in ns by 0.05 ns or 1% where that is more. It exits with status 1 where a figure moves further or is missing |

Files under `design`, `xschem`, `benches` and `layout` are written by these commands and are committed. Each says in its first line which command made it, except the xschem files, whose first line is xschem's own version line. GDS, waveforms, extraction output and logs stay in `build` and are never committed.

## Guarded regions

A guarded region is a file NAME.tcl that sets `region`. A drawn region gives its rows of dff and its bits in all, and the region writer draws it from tapless dff rows and gtap cells inside one isolated P-well box:

    set region {rows 2 bits 16}

The project's own regions are the files in `regions/`. `make` first writes `signoff/regions.toml` from them (`bin/terbik config`), with the library of cells, the ports of every region and block, the bench of each block and its detection, quiet and delay rows at every corner, so that `signoff extract` finds a new region before anything is extracted. `signoff/bbics.toml` includes that file beside the locked limits, and CI signs off exactly the regions in `regions/`.

A lab's region stays outside the repository. The weekly flow takes its file:

    make block REGION_FILE=/path/to/lab16.tcl

It reads the file through `TERBIK_REGION_FILE`, copies the design files into `build/block/lab16/design`, and writes there the region's loads, the sized front end and the boxes, under `build/block/lab16` the schematics, benches, layout scripts, the regions file and the configuration `bbics.toml`, named bbics-lab16 (a copy of `signoff/bbics.toml` that takes its regions from that file, so that the pending rows of bbics cover it), the region check, the headroom report and the block's datasheet `bbics_lab16.rst`. The GDS and netlists go to `build/gds` and `build/netlist` as for every cell. It ends with the verdict of `signoff run` on that configuration and exits with its status, and no committed file changes. The configuration keeps guard8 beside the lab's region, because the locked block rows and the laser map read bbics_guard8, so the sensor's and guard8's rows run again in that sign-off.

A region file is refused, with the file and the key named, when its name is not lower-case letters, digits and `_`, when it is the name of one of the project's cells (bbics, bbics_fe, bbics_latch, dff, gtap, rdsense) or of a region already read, when `region` is missing or is not a list of keys and values, when it has a key other than rows and bits, lacks one of them, gives one that is not a whole number above 0, or gives bits that do not fill the rows.

An outside region, a layout and netlist that the project did not draw, is written `set region {gds PATH netlist PATH cell NAME}`. This version of the tool refuses such a file with that reason, because it does not yet import an outside layout, read its boxes or draw its block. The contract that such a region must meet is already checked by `build/venv/bin/python checks/contract.py --gds FILE --netlist FILE --cell NAME`, which prints each breach as `contract: RULE: message (place)` and exits 1, and 2 on an input it cannot read:

| rule | what the region must do |
|---|---|
| ring | every P-well over nBuLay lies inside an unbroken ring of N-well over nBuLay at least 0.62 um wide (`checks/ring.py`) |
| taps | no tap inside a box is on VSS or VDD (`checks/taps.py`) |
| body | in the netlist, flattened from its subcircuit, every NMOS body is on PW and every PMOS body on NW |
| subckt | the netlist holds the region's subcircuit, with the ports VDD, VSS, PW and NW |
| pins | VDD, VSS, PW and NW are labelled on Metal4, each on a horizontal bar at least 2 um long that ends on the region's left edge |
| names | no cell, subcircuit or port of the region is named, in any case, as a cell of the sensor (bbics, bbics_fe, bbics_latch) or a port of its own (RST, OUT, OUTB) |

The project's guard8 meets every rule but the pins: its Metal4 bars start 0.125 um (NW) to 8.3 um (VSS) right of its left edge, which is set by its buried layer and N-well (checks/contract.py on guard8 as built at 678f07b, held by the test test_guard8_pins_stop_short_of_its_left_edge). guard32's top-level pins are on Metal5.

## Layout

Each cell is drawn by Magic from `layout/CELL.tcl`, which `terbik layout` writes from the sizes in `design/bbics.tcl`. Every transistor comes from the PDK's device generator (`sg13g2::sg13_lv_nmos_draw` and `sg13g2::sg13_lv_pmos_draw`) without its Metal2 vias, in a cell of its own. The NMOS row has its gates up and the PMOS row its gates down, into a channel between them. Every contact has a Metal1 stub to a horizontal Metal2 track of its net, and a Metal3 spine over the full height joins the tracks of a net and carries its port label. The top cell bbics places bbics_fe and bbics_latch side by side and joins their equal ports with Metal4 bars.

The layout writer that runs inside Magic lies in `tcl/terbik/magic`, split by what it draws, and `terbik layout` sources its files in the order of `terbik::layout::magic_files`. `primitives.tcl` holds the grid, the routing pitches and the primitives: rectangles, vias and via stacks, taps, port labels, one transistor or resistor from the kit's generator in a cell of its own, and the GDS writer. `router.tcl` places the Metal3 spines of a cell and gives each net its Metal2 track in every group, on a track of its own or, packed, on one it shares. `cell.tcl` draws a cell of two rows and the channel between them (draw::cell) and the well tap cell (draw::well_tap). `frontend.tcl` draws the front end (draw::frontend). `top.tcl` places the parts of a top cell in rows, joins their ports with Metal4 bars and Metal5 verticals, and has a box drawn around each group of parts (draw::top). `box.tcl` draws the isolated P-well box.

The top cell also draws the isolated P-well box (tcl/terbik/magic/box.tcl). Magic's `dnwell` (nBuLay in GDS) lies under both parts, 1.24 um past the outermost P-well active (rule nmosi.b). The N-well ring over its edge is 0.85 um wide, its inner edge 0.39 um from every P-well active (nmosi.c) or on the edge of an N-well inside the box that reaches further, with which it merges. The ring is painted as four rectangles, because N-well painted over a device would turn its diffusion. Its two N+ taps, 0.34 um wide in the middle of the ring (NW.e), sit on the left and right sides under the `NW` bar and join it through a via stack. The box enters no schematic, since the kit's `isolbox` is not a device that LVS matches. Instead the layout writer records it in `design/boxes.tcl`, and the pulse, static, region, hold and thr benches add one kit `isolbox` per box between `PW`, `NW` and the substrate. The kit's deck and LVS both pass a ring with a side missing, so the ring check guards it.

The read path's sense amplifier rdsense is drawn by draw::cell with packed tracks from the sizes in `design/rdsense.tcl`, and signed off by `signoff/readpath.toml`. Unlike the sensor's cells it sits in the substrate, with every NMOS body on VSS through a P+ tap and every PMOS body on VDD through an N+ tap in its N-well. Its flag inverters on OUT and OUTB sit at the two ends, mirrored about the cross-coupled pairs. The rhigh ROFF between BITN and the drain of MnRd1 comes from the kit's generator `sg13g2::rhigh_draw` as one segment without a guard ring and with single contacts (`bar 0`), in a cell of its own and a column of its own in the NMOS row beside MnRd1, sized by the key roff. Its top end goes to a channel track as a gate does, because a stub to a track below the row would cross its bottom contact. Magic writes an rhigh without nSD (7/0) and EXTBlock (111/0), which its own GDS reader, and so LVS, needs to find the device. `terbik layout` therefore has KLayout (`klayout -b` with `tcl/terbik/klayout/implants.py`) add both over the pSD of every rhigh cell before it copies the GDS; a run without an rhigh does not call KLayout. The packed tracks still couple PRE and RD more strongly into one side than the other, which moves the trip point of the extracted layout from that of the schematic. `terbik readpath` trims ROFF on the extracted layout for it, and `doc/rdsense.rst` gives the offset.

The front end bbics_fe is drawn by a procedure of its own (draw::frontend), because the rows and channel take about half the height in tracks, which a cell of four devices cannot afford. Mp0 and Mp2 share one N-well with its tap on `NW`, and Mn2 and Mn1 sit below it with the `PW` tap beside them. Its ports get Metal3 spines in the same way.

The latch units are drawn dummy, A, B, B, A, dummy in both wells, with the dummies tied to the body of their well. No cell of the sensor has a tap on VSS or VDD. The front end and the latch each have a `PW` tap and an N-well tap on `NW`. bbics_fe has no ring of its own, so that front ends can later sit inside the box of a guarded region.

The guarded regions are the files `regions/NAME.tcl`, each setting `region` to its rows of dff and its bits, for example `set region {rows 1 bits 8}`. The bench of the block bbics_NAME is pulse_NAME, except guard8's, which keeps the name pulse_block that the locked rows give it. For every region R both writers make the region cell R, the front end bbics_fe_R and the block bbics_R. bbics_fe_R is drawn and netlisted as bbics_fe is, from the sizes in `design/bbics_R.tcl`, which has the format of `design/bbics.tcl` and is written by `terbik size --region R`. `signoff/regions.toml` lists it among the cells, so that signoff checks it and the row frontend_area_R (frontend_area_block for guard8) holds it to the specification's 40 um2 for one well pair, as the locked row frontend_area holds bbics_fe. Only Mn2, Mp2, Mn1 and Mp0 may differ between the two files, because every block holds the one bbics_latch of `design/bbics.tcl`, and a block design that sizes any other device differently is refused. The block places bbics_fe_R and bbics_latch in the sensor's own isolated P-well box beside the box of the region, with nBuLay 6.5 um apart.

| region | rows | dff | box (um) | block | bench of the block |
|---|---|---|---|---|---|
| guard8 | 1 | 8 | 118.24 x 8.99 | bbics_guard8, 148.84 x 20.47 um | pulse_block |
| guard32 | 4 | 32 | 118.24 x 44.48 | bbics_guard32, 148.87 x 48.26 um | pulse_guard32 |

A row of a region is a row of dff with a well tap cell (gtap, one P+ tap on `PW` and one N+ tap on `NW`) before, between every two and after them, so that no device lies more than 20 um from a tap of its well (LU.a and LU.b). The cells sit 0.6 um apart, so that their N-wells merge into one. Magic reads N-well over nBuLay thinner than 2.28 um as the kit's pnpMPA, so the box writer grows every lower N-well inside a box to 2.4 um, and it joins to the ring an N-well that ends less than 0.62 um inside it (NW.b). Every row has its own Metal4 bars. The bars of `VDD`, `VSS`, `PW` and `NW` in the lowest row of a block run across both boxes, which joins the wells of the region and of the sensor in metal and to nothing else. Each dff has its own `D` and `Q` bit ports, numbered along the rows from the bottom, whose bars share one height, and the region's `CLK` bar shares its height with `RST`. The ring taps of each box sit under the `NW` bar of its lowest row.

guard32 holds its four rows of eight dff in one isolated P-well box. The rows are placed by the `rows` option of draw::top, each starting under the region's first gtap and 0.6 um above the parts below it, which gives a pitch of 11.83 um. They are not mirrored, because the Metal2 tracks above and below each row, and not its wells, set the pitch. The bars of a port on several rows are joined by Metal5 verticals, one on every spine of that port that all its rows share, with a via from Metal4 to Metal5 on each bar. In guard32 this gives 34 verticals (8 each for `VDD`, `VSS` and `CLK`, 5 each for `PW` and `NW`), and draw::top fails where the rows of a port share no spine. In bbics_guard32 the sensor sits in the lowest row, so `RST`, `OUT` and `OUTB` have one bar each.

The bench of each block (pulse_block for bbics_guard8, pulse_guard32 for bbics_guard32) runs the pulse runs but the 60 uA ones on the extracted block with one kit `isolbox` per box and no load capacitor on the wells, and prints the small-signal capacitance of `PW` and `NW` at the rest point. Its last run has the region at work: `CLK` runs at 100 MHz from the start and every `D`, from one source, toggles on the clock's falling edge, where the edges of both couple onto the wells at once, and 20 uA flow into `PW` for 60 ns from 200 ns (rows quiet_active_guard32 and quiet_active_block). Every other run of the block benches, the other benches and the threshold bisection hold `CLK` and every `D` at VSS. The schematic writer fails when `design/boxes.tcl` holds no box of the block, so that a new block is drawn before its bench is written.

The flip-flop dff is the cell of the guarded region. It is a static master-slave flip-flop with transmission gates, a local clock inverter pair (CLKB and CLKI) and a clocked inverter as the feedback of each latch, and Q is driven by an inverter. Its sizes are the fixed table `terbik::dff_sizes` in `tcl/terbik/common.tcl`, which the sizing never changes. It is drawn by draw::cell with three options. Its tracks are packed, so that nets whose spans do not meet share a track and each spine sits near its net. Its device cells overlap by 0.3 um, where the generators' N-well margins meet. It has no taps, so `PW` and `NW` are labels on its wells instead of spines. `NW` is a port on the N-well, while `PW` is plain text (GDS 40/25) on the P-well, because Magic writes a P-well label only as text. guard8 brings the taps, and signoff checks the dff only inside bbics_guard8. Alone it fails nothing but the latch-up rules LU.a and LU.b of the kit's deck.

| port | function |
|---|---|
| VDD, VSS | supply |
| PW | P-well, the body of every NMOS |
| NW | N-well, the body of every PMOS |
| CLK | clock, Q takes D on its rising edge |
| D | data |
| Q | output |

`bin/terbik dff-check` holds `PW` at VSS and `NW` at VDD, clocks the cell at 10 ns with 100 ps edges and loads Q with 5 fF. D changes at least 1 ns away from every clock edge, twice in each phase of a hold window. Q must capture 1, then 0, then 1 again, and must hold each value from 2 ns after its capture until the edge that captures the other, with high levels at or above 90% of VDD and low levels at or below 10%. The clock-to-Q delays of the rising and the falling capture must lie between 0 and 5 ns.

## Benches

The benches are written by `terbik schematic` as xschem testbenches and netlisted into `benches`. Each runs its transients one after another in one ngspice run, so that one mismatch sample serves every figure. RST is high at the operating point and falls at 5 ns, and every pulse starts at 25 ns and lasts 60 ns with 100 ps edges. The hold bench starts from a set flag instead and hits the latch's drains from 5 ns.

| run | step | read |
|---|---|---|
| 200 uA and 60 uA into PW or out of NW | 0.1 ns | OUT 100 ns after the pulse ends |
| 20 uA into PW or out of NW | 1 ns | highest OUT until 200 ns after the pulse ends |
| 20 uA into PW from 200 ns with the region at work (block benches) | 1 ns | highest OUT from the onset until 200 ns after the pulse ends |
| reset | 0.1 ns to 20 ns, then 1 ns to 505.2 ns | highest OUT after RST falls, the larger of the two runs |
| 1 mA into PW, out of NW, or from NW into PW across the junction of the boxes | 0.1 ns | time from the onset until OUT reaches 0.9 V |
| hold, each hit | 1 ns | OUT 100 ns after the hit ends |
| hold, reset of the set flag | 0.1 ns | OUT 40 ns after RST falls |
| static | 1 ns | mean VDD current from 400 ns to 500 ns |

Every bench and every deck of `terbik threshold` seeds its operating point with `.nodeset`, with PW at VSS, NW at VDD and the flag clear (set in the hold bench). Without it ngspice found operating points with PW between -4 V and -9 V and NW above VDD in many runs at the cold corners. A run in which the latch may regenerate steps at most 0.1 ns, because coarser steps void runs with "Timestep too small" in the diodes of the kit's `isolbox` while the latch flips. The study behind these choices, with its voided runs, CPU time and figure shifts, is `doc/bench_numerics.rst`, made with `bin/terbik numerics` before the pulse from NW into PW and the run with the region at work were added, which it does not cover.

## Documents

The sensor's datasheet is `doc/bbics.rst`, and the read path's `doc/rdsense.rst`. The datasheets of the blocks, `doc/bbics_guard8.rst` and `doc/bbics_guard32.rst`, are written by `terbik datasheet` at the end of `make block`, with the junction headroom and the well capacitance of each block in `doc/bbics_guard8_headroom.rst` and `doc/bbics_guard32_headroom.rst`. The design review table is in `doc/design_review.rst`, the study of bench numerics in `doc/bench_numerics.rst`, the laser map of bbics_guard8 in `doc/laser_map.rst`, and the corner crossings of every block with the threshold envelope in `doc/crossings.rst`.
