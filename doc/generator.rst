Generator notes
===============

Circuit
-------

Each stage is a master-slave flip-flop with transmission-gate inputs and clocked feedback, as the architecture, section 1.4, gives it. The clear input sits in the master's forward nand and in the slave's feedback. One inverter makes ckb from CLK and a second makes ck from ckb. Every latch is clocked by ck and ckb except the last stage's slave. Its transfer gate's NMOS and its feedback's PMOS take CLK itself, so the slave opens as CLK rises and Q does not wait for ck. Its master's PMOS transfer device stays on until ck rises, and the first stage's slave has opened on the falling ckb, so s1 can reach the last master within one edge. A falling s1 passes that PMOS only and is held by the master's keeper. A rising s1 meets no keeper and must arrive after ck is high, so the clk_to_q bench prints the margin of a rising s1 at the Liberty's largest CLK slew, 2.5074 ns: the time at which s1 has moved 10 % of VDD less the time at which ck reaches VDD - 0.3 V. A row holds it positive at both corners. The same bench checks that Q follows D on the second edge.

ks_rstsync2_1 is the same two stages with the first master's data tied high. That master keeps only the PMOS of its input gate (1TM, 0.3 um), which pulls m1 up while CLK is low, and every device of both stages, the clock inverters and the output inverter have the sizes of ks_sync2r_1. RESET_B low clears both stages at once, as in ks_sync2r_1, with one difference in the last slave. Its clear PMOS (2SC) pulls t2 up directly, where in ks_sync2r_1 it sits in series with the feedback PMOS that CLK opens. With CLK low, RESET_B to Q then passes one 0.42 um PMOS rather than two, and with CLK high it adds to the master's clear through the open slave. As first drawn, with the clear inside the feedback nand, RESET_B to Q took 376.0 and 396.1 ps with CLK low and high against 339.6 and 365.9 ps for sg13g2_dfrbpq_1 (assert_ratio 1.107 at typ, 1.097 at slow). With t2 pulled up directly it takes 277.0 and 268.9 ps (0.816 at typ, 0.770 at slow), and CLK to Q on the release edge moved from 262.0 to 268.3 ps against the kit pair's 302.1 ps. The figures come from ``signoff sim signoff/kiln_sync.toml rstsync`` on the extracted netlists on 2026-12-20. Widening the clear PMOS of the last master and slave to 0.84 um instead gave 0.911 on the schematic, but no layout of it routed. After RESET_B rises, the first rising CLK edge sets s1 and the second sets Q. Released close to a CLK edge, m1b falls while the first master closes, so that master is the latch that resolves, with the same nodes and sizes as in ks_sync2r_1.

D reaches the first master through two narrow inverters. They delay D by about as much as the kit flop's input nand, so the cell takes D no later after CLK than sg13g2_dfrbpq_1 does.

.. list-table:: Device widths
   :header-rows: 1

   * - devices
     - NMOS (um)
     - PMOS (um)
     - sized for
   * - D inverter (DI), first master's transfer gate (1TM)
     - 0.3
     - 0.3
     - a late D at the master
   * - D buffer (DD)
     - 0.9
     - 0.3
     - its wide NMOS loads di, which delays a rising D most
   * - clock inverter (CKB)
     - 0.9
     - 1.12
     - ckb, its longest net
   * - clock buffer (CK)
     - 0.54
     - 0.84
     - ck
   * - first master's forward nand and feedback (1MA, 1MB, 1FA, 1FB)
     - 0.54
     - 0.84
     - the resolution time constant
   * - first slave's inverter and feedback (1SI, 1SA, 1SB, 1SC NMOS)
     - 0.64
     - 0.64
     - the slave's resolution time constant, with the open second master on s1
   * - last master's forward nand (2MA, 2MB)
     - 0.9
     - 1.0
     - driving t2 through the slave's transfer gate
   * - last slave's transfer gate (2TS)
     - 0.54
     - 1.0
     - CLK to Q
   * - output inverter (Q)
     - 0.9
     - 1.12
     - 39 fF at Q
   * - all others, and the clear pull-ups of the latches (1MB, 1SC PMOS)
     - 0.42
     - 0.42
     -

No NMOS is wider than 0.9 um. At 1.0 um its diffusion comes within 0.31 um of the row's NWell and its gate within 0.3 um of the pSD, which breaks NW.d and pSD.j. The last slave's transfer gate has a narrower NMOS than PMOS, so that its two half gates, on CLK and ckb, each find a contact position between the diffusions.

The clk_to_q bench measures the cell beside sg13g2_dfrbpq_1 on the netlists that ``signoff extract`` writes, at 0.174 ns input transition (20 % to 80 %) and 0.039 pF. CLK to Q is the delay from CLK rising to Q, both at half VDD. The hold time is the capture point of the first stage, the offset of a single D edge from the CLK edge at which the first stage stops taking the new value, found by bisection to 0.4 ps. The kit flop is measured the same way, and its pair stands in for the two stages.

.. list-table:: ks_sync2r_1 against sg13g2_dfrbpq_1
   :header-rows: 1

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - CLK to Q rise (ps)
     - 262.0 against 301.8
     - 383.9 against 449.7
   * - CLK to Q fall (ps)
     - 272.2 against 293.8
     - 395.9 against 448.3
   * - sync2r_ratio
     - 0.927
     - 0.883
   * - hold, D rising (ps)
     - -202.0 against -138.7
     - -345.3 against -209.0
   * - hold, D falling (ps)
     - -149.6 against -125.8
     - -227.7 against -188.7
   * - sync2r_hold_excess_ps
     - -23.8
     - -39.1
   * - ck after CLK (ps), against the kit's clkpos
     - 160.7 against 119.3
     - 219.1 against 161.1
   * - energy a cycle (fJ), against two kit flops
     - 76.3 against 86.8
     - 61.6 against 69.8
   * - sync2r_race_ps
     - 63.2
     - 114.3

The figures come from ``signoff run signoff/kiln_sync.toml`` on 2026-12-20, after the first slave was widened and the router was made to keep ck and ckb apart. Before that (``signoff sim signoff/kiln_sync.toml clk_to_q`` on 2026-12-19) sync2r_ratio was 0.944 and 0.904, the hold excess -19.9 and -31.6 ps and a cycle cost 76.9 and 62.2 fJ. The wider slave loads t1, so CLK to s1 rose from 286.4 to 287.1 ps at typ and from 443.8 to 542.3 ps at slow (the resolution bench, characterisation notes). ck and ckb now share 0.30 fF in the extracted netlist, against 0.97 fF before. At the fast corner, outside CI, the hold excess is -13.7 ps and the race margin +36.4 ps.

Layout
------

Every cell is drawn by kiln_sync's own generator with klayout.db. Layer numbers and rule values come from the PDKMaster technology of c4m-pdk-ihpsg13g2, and the row band is the one given in the architecture, section 1.1. c4m-flexcell draws no part of any cell.

c4m-flexcell was tried first. Its stock IHP SG13G2 canvas is 5.31 um high on a 0.80 um grid and does not fit the kit's rows (the architecture, section 2), so the trial gave it a canvas of its own for 3.78 um rows. The devices are sg13g2_lv_nmos and sg13g2_lv_pmos.

.. list-table::
   :header-rows: 1

   * - canvas parameter
     - value
   * - cell_height
     - 3.78 um
   * - cell_horplacement_grid
     - 0.48 um
   * - m1_vssrail_width, m1_vddrail_width
     - 0.44 um
   * - nmos_min_w, pmos_min_w
     - 0.42 um
   * - well_edge_height
     - 1.89 um

The trial used c4m-flexcell 0.4.7 with c4m-pdk-ihpsg13g2 0.1.3 and PDKMaster 0.12.1. Each cell was exported to GDS with ``export2db(cell, gds_layers=gds_layers, add_pin_label=True)`` and checked with the kit's KLayout DRC (``run_drc.py --no_density --mp=2``). The figures below come from one run of ``.venv/bin/python doc/flexcell_trial.py`` on 2026-12-19, which writes the GDS files and DRC results to build/flexcell_trial.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - cell
     - size (um)
     - rules failed
   * - inv_x1
     - 1.44 x 3.78
     - Cnt.f, CntB.a, CntB.a1, CntB.b2, CntB.d, CntB.h1, CntB.j, Gat.c, LU.a, M1.c1, pSD.i
   * - dff_x1
     - 7.68 x 3.78
     - Cnt.b, Cnt.d, Cnt.f, Cnt.g1, Cnt.g2, Cnt.j, CntB.a, CntB.a1, CntB.b2, CntB.d, CntB.f, CntB.h1, CntB.j, Gat.c, Gat.d, LU.a, M1.b, M1.c1, M1.e, pSD.i
   * - dffnr_x1
     - 9.12 x 3.78
     - Cnt.d, Cnt.f, Cnt.g1, Cnt.g2, Cnt.j, CntB.a, CntB.a1, CntB.b2, CntB.d, CntB.f, CntB.h1, CntB.j, Gat.c, Gat.d, LU.a, M1.b, M1.c1, M1.e, pSD.i

No cell passed. Even the inverter breaks the GatPoly end cap (Gat.c), the contact to gate spacing (Cnt.f), the pSD enclosure of the PMOS gate (pSD.i), the Metal1 end cap over contacts (M1.c1), the latch-up tie distance (LU.a) and six contact bar rules. The flip-flops add Metal1 spacing (M1.b, M1.e), GatPoly spacing to Activ (Gat.d) and further contact rules.

The rails and taps sit in the same place in all three cells and do not match the kit's row band.

.. list-table::
   :header-rows: 1

   * - shape
     - flexcell at 3.78 um
     - kit's rows
   * - VSS rail (Metal1)
     - y = 0 to 0.44 um
     - y = -0.22 to 0.22 um
   * - VDD rail (Metal1)
     - y = 3.34 to 3.78 um
     - y = 3.56 to 4.00 um
   * - substrate tap (Activ)
     - y = 0.105 to 0.405 um, 0.105 um in from each side
     - y = -0.15 to 0.15 um, full width
   * - well tap (Activ)
     - y = 3.375 to 3.675 um, 0.105 um in from each side
     - y = 3.63 to 3.93 um, full width

flexcell's cell frame draws both rails from the boundary inwards, and no canvas parameter moves them. Beside a kit cell each pair of rails therefore shares only 0.22 um of its 0.44 um width, and the tap Activ stops 0.105 um short of the common side, which leaves a gap under the rail. A flexcell cell cannot abut a kit cell as the architecture, section 1.1, requires, even once its DRC errors are fixed.

Generator
---------

Each function of the family table is one class in kiln_sync.functions, in the way that c4m-flexcell gives one class a cell family. A function's class supplies the views that differ from one function to the next, and the modules around it take them from there alone.

.. list-table::
   :header-rows: 1

   * - member
     - gives
     - read by
   * - ``circuit()``
     - the transistor netlist, device names and sizes, from the sizes and the inverter and transfer gate of kiln_sync.circuits
     - the CDL writer, the layout and the LEF's antenna figures
   * - ``columns()``
     - the ordered gate columns of the layout, each a pair of NMOS and PMOS device names
     - kiln_sync.layout
   * - ``model(timed)``
     - the body of the Verilog model, with or without the delayed copies of the inputs
     - kiln_sync.views
   * - ``specify(value)``
     - the specify block, from a reader of the typical Liberty's tables
     - kiln_sync.views

The sync function with a reset (``Sync``) and the reset synchroniser (``Rstsync``) have classes so far. ``Rstsync`` is a ``Sync`` whose first stage takes a data input tied high inside the cell, so it has no D pin, no D inverters and only the PMOS of the first master's input gate, and it writes its own specify block. Every other function, and sync with a set, is refused with the message that it is not built yet. A stage's device tags appear in its circuit and its columns, both inside the one class, so a new function is added in one place.

The generator works from the transistor netlist of the function's class, so the layout is compared with a schematic that was never read from it. Inner wiring is Metal1 and GatPoly, as in the kit's cells, and Metal2 is used only in vertical pieces. Each cell is drawn in the steps below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - step
     - what it does
   * - placement
     - Each cell has an ordered list of gate columns, a pair of NMOS and PMOS devices that share an x position (kiln_sync.layout). In ks_sync2r_1 the D buffer and D inverter come first, then the first stage, the clock buffer, the last master, the clock inverter and the last slave, so that CLK runs over five columns only. Each row is oriented by a small dynamic programme that shares a source or drain with the next device wherever it can. A shared node that has two diffusion terminals and no other connection needs no contact. Any other node gets a contact column, and two devices that share nothing get a diffusion break.
   * - routing
     - Nets are routed on a grid of columns and eight tracks (table below) by a negotiated router (kiln_sync.route). Metal1 runs along tracks and columns. GatPoly runs where it clears the diffusion, so a net can pass under another net's Metal1. Metal2 runs along a column only. A gate contact and a via are nodes of their own, because their pads do not fit between two neighbouring tracks. The router rips up and reroutes one net at a time against the others' routes, and the cost of a shared node grows by 1.3 a pass. A Metal1 step of ck beside ckb, or of ckb beside ck, costs two steps more, since the two clocks slow each other's edges where they run on neighbouring tracks. When four or fewer nodes are still shared, the nets on them are routed again one by one, each kept wholly off the others. It stops with an error after 80 passes.
   * - inner nets
     - An inner net that has diffusion in both rows of one column is joined across the middle by a Metal2 piece in that column before routing, which leaves the six middle tracks free for the nets that run along the cell (clocks, reset and the latches' feedback).
   * - pins
     - A pin net stays in Metal1 and never leaves a gate through its poly, so the pin is one piece of Metal1. Where a pin drives one half of a split gate column, its contact goes to the nearest position on that half where the diffusion leaves room for it. Each pin holds a bar four columns long and 0.29 um high, on a middle track and reaching up towards the next one, which is kept empty over the bar. A via fits anywhere along the bar with its pad inside it, and no Metal2 is drawn over the bar or in the column beside either end. The cell is routed once with no bars, and each pin's bar is put where that route leaves the window emptiest, nearest the pin's own wiring. The cell is then routed again with the bars, trying the next best windows, up to eight a pin, when a choice does not route (see the cell sizes below for the time this takes).
   * - compaction
     - Routing is done with every column 0.48 um apart. The columns are then pushed together from left to right. Each column keeps the rule spacing from every shape of the earlier columns within reach that overlaps it in y within that spacing. Metal1, GatPoly and Metal2 shapes of one net may come closer. The cell's width is rounded up to whole sites.
   * - clean-up
     - A notch that two shapes of one net leave is filled with the same layer, and the fill must keep its space from every other net, and poly its space from diffusion. A Metal1 island under the 0.09 um2 minimum area grows into free space.

``python -m kiln_sync gds CELL OUT`` writes the router's nodes of every net beside the GDS (build/gds/CELL.routes.json). The layout tests read the GDS and these nodes as the build left them, so the cell is routed once a run.

.. list-table:: Wiring tracks
   :header-rows: 1

   * - track
     - y (um)
     - use
   * - 0
     - 0.63
     - NMOS diffusion contacts, one at the bottom edge of each diffusion
   * - 1 to 6
     - 1.04 to 2.74, 0.34 um apart
     - Metal1 wiring; gate contacts and poly where the diffusion of the column leaves room
   * - 7
     - 3.15
     - PMOS diffusion contacts, one at the top edge of each diffusion

The NMOS diffusion starts 0.48 um above the cell's bottom edge, the lowest that keeps an NMOS gate 0.3 um from the substrate tap's pSD, so that a poly line on track 1 clears a 0.42 um NMOS diffusion by 0.07 um. Every diffusion has one contact, at its outer edge, so that the strap over it leaves tracks 1 and 6 free.

Metal2 and the block router
---------------------------

The block router's Metal2 runs vertically on tracks at x = n x 0.42 um (make_tracks.tcl of the ORFS ihp-sg13g2 platform), and a cell on the 0.48 um site grid meets them at seven offsets. The pieces that join an inner net across the middle run from track 0 to track 7, 0.2 um wide and 2.91 um long, and the router may add shorter vertical pieces where Metal1 and poly cannot close a net. The LEF writes every piece as OBS. ks_sync2r_1 has eleven pieces of the first kind and three of 2.09 to 2.5 um that the router added. A track is blocked where its 0.2 um wire would come within 0.21 um of a piece. ``python -m kiln_sync.tracks LEF CELL`` counts the blocked tracks at each offset in both flips.

.. list-table::
   :header-rows: 1

   * - cell
     - Metal2 pieces
     - tracks across the cell
     - tracks blocked, worst offset and flip
   * - ks_sync2r_1
     - 14
     - 58
     - 26
   * - ks_rstsync2_1
     - 12
     - 50
     - 23

The figures come from ``python -m kiln_sync.tracks build/cells/NAME/NAME.lef NAME`` after ``make`` on 2026-12-20. ks_rstsync2_1 blocks 21 tracks at its best offset and 23 at its worst (offset 5, R0). Before the first slave was widened the cell had 12 pieces and blocked 24 of 57 tracks, and before it was resized for speed 7 pieces and 14 of 49 tracks. The first layout, with 19 horizontal Metal2 wires, blocked 48 tracks at its worst offset by the same count.

Pin access
----------

Whether a pin can be reached is judged by OpenROAD's pin_access, with the platform's technology LEF and tracks, by ``python -m kiln_sync.access LEF``, which ``make test`` runs on every cell of the library. It writes the run's settings as Tcl and runs kiln_sync/pin_access.tcl in OpenROAD, which writes the report that kiln_sync.access reads. Each cell and sg13g2_dfrbpq_1 are placed at the seven offsets in both flips. Every signal pin of ours must have at least as many access points as the fewest that a pin of sg13g2_dfrbpq_1 gets at the same offset and flip, which is 3 at every offset and flip in ``python -m kiln_sync.access build/cells/ks_sync2r_1/ks_sync2r_1.lef`` after ``make`` on 2026-12-20. In that run the pins of ks_sync2r_1 got 3 to 10 access points (CLK 3 to 4, D 4 to 6, Q 3 to 10, RESET_B 3 to 6). CLK sits at the kit's minimum in 12 of the 14 placements, Q in 6 and RESET_B in 4. On the layout of 2026-12-19 CLK had 5 to 6. A probe design of 33 ks_sync2r_1 whose outputs feed 429 kit cells, at 70 % utilisation and 12.5 ns in the ORFS ihp-sg13g2 platform, placed the cells 17 times in R0 and 16 times in MX at all seven track offsets, and routed with no DRT-0073 message, every ks_sync2r_1 pin reached and no violation left after 27 iterations of the detailed router (a run outside the repository on 2026-12-20).

ks_rstsync2_1 passes the same check: every pin is reached at all seven offsets in both flips (``python -m kiln_sync.access build/cells/ks_rstsync2_1/ks_rstsync2_1.lef`` on 2026-12-20). Its pins got 3 to 6 access points, against the kit flop's fewest of 3 in every placement.

.. list-table:: Access points, ks_rstsync2_1 against the pin of the same name of sg13g2_dfrbpq_1
   :header-rows: 1

   * - pin
     - ks_rstsync2_1
     - at 3, of 14 placements
     - sg13g2_dfrbpq_1
   * - Q
     - 3 to 6
     - 4
     - 3 to 5
   * - CLK
     - 3 to 5
     - 6
     - 10 to 17
   * - RESET_B
     - 3 to 5
     - 8
     - 5 to 8

A probe design of 33 reset synchronisers, each on clk with a RESET_B input of its own and feeding an xor and and tree into registered outputs, at 70 % utilisation and 12.5 ns in the ORFS ihp-sg13g2 platform with one core, was built twice, once with ks_rstsync2_1 and once with two sg13g2_dfrbpq_1 and a sg13g2_tiehi in its place (runs outside the repository on 2026-12-20). Both reached 6_final with no DRT-0073 message.

.. list-table:: Probe of 33 reset synchronisers
   :header-rows: 1

   * - figure
     - ks_rstsync2_1
     - two sg13g2_dfrbpq_1 and a sg13g2_tiehi
   * - detailed-route violations by iteration
     - 148, 39, 22, 0
     - 99, 18, 28, 1, then 1 until iteration 27, then 0
   * - DRT-0073 messages
     - 0
     - 0
   * - area of the 33 synchronisers
     - 2634.5 um2
     - 3472.9 um2
   * - cell area after placement
     - 8453 um2
     - 9292 um2
   * - run time
     - 487 s
     - 787 s

The cells were placed 17 times in FS and 16 times in N, at six of the seven track offsets.

Cell sizes
----------

.. list-table::
   :header-rows: 1

   * - cell
     - width
     - sites
     - area
     - limit
   * - ks_sync2r_1
     - 24.48 um
     - 51
     - 92.53 um2
     - 78.4 um2
   * - ks_rstsync2_1
     - 21.12 um
     - 44
     - 79.83 um2
     - 84.19 um2

The figures come from ``make build/gds/ks_sync2r_1.gds`` and ``signoff run signoff/kiln_sync.toml`` (figure ks_sync2r_1.area_um2) on 2026-12-20. The area is that of the cell boundary, 3.78 um high. Two sg13g2_dfrbpq_1 take 97.98 um2. ks_sync2r_1 is past its limit. It was 20.64 um wide before it was resized for speed, and the input inverters, the wider clock, output and last-stage devices and the routing around them took 3.36 um more. The first slave's wider devices and the routing that keeps the clocks apart took 0.48 um more again. Where speed or resolution and area pull apart, they come first, so the area row stays open in signoff/pending.

ks_rstsync2_1 is within its limit of 0.80 of two sg13g2_dfrbpq_1 and a sg13g2_tiehi (105.24 um2), at 0.76 of them (``make build/gds/ks_rstsync2_1.gds`` and ``signoff run signoff/kiln_sync.toml``, figure ks_rstsync2_1.area_um2, on 2026-12-20). Its area row reads the bounding box (94.82 um2), which counts the NWell and pSD past the cell's sides and the outer halves of the rails, so it stands in signoff/pending as a 'tool:' row, and tests/test_area.py holds the LEF boundary to the limit. The cell came out 22.08 um wide with the column order of ks_sync2r_1 and the clear inside the last slave's feedback nand, and 22.56 um once that clear drove t2. With ck's inverter between the first master and slave it is 21.12 um. Of the other orders tried, three with the clock inverters elsewhere and four of the last slave's columns did not route (layout builds outside the repository on 2026-12-20).

Routing with bars fails for many choices of windows before one routes (21 of 22 in the last build of ks_sync2r_1), and each failure runs the 80 passes. The choices are therefore routed side by side, one process a core, and the first in order that routes is taken, so the layout is the same on any count of cores. A build of ks_sync2r_1 (``python -m kiln_sync gds``) took 145 s with the choices routed one after another and 77 s with them side by side on two cores (``taskset -c 2-3``). With the first slave widened and the clocks kept apart it takes 98.6 s on two cores (``taskset -c 0,1`` on 2026-12-20), against the 20 s of the architecture, section 7. ks_rstsync2_1 takes 41.9 s on one core and 20.7 s on two (``taskset -c 7`` and ``taskset -c 6,7`` on 2026-12-20).

Verilog model
-------------

The Verilog model holds one register a stage (s1, s2) and meets unknowns as the kit's models of sg13g2_stdcell do, so a gate-level simulation shows where a missing reset or a violated check leaves the cell. It uses the kit's timescale (1ns/10ps) and sits between ``celldefine`` and ``endcelldefine``. With the typical Liberty present, the always blocks read the timing checks' delayed copies of the inputs, and the specify block takes its delays and checks from that Liberty.

.. list-table::
   :header-rows: 1

   * - event
     - each stage
   * - CLK reaching 1, unless it was last known high
     - takes its input: D for s1, the stage before for the others; 0 with RESET_B low, and 0 or x with RESET_B unknown
   * - CLK from 0 or 1 to x or z, or back to 1 through x or z from 1
     - keeps its value where an edge would not change it, else x
   * - input change while CLK is x or z
     - as above
   * - RESET_B low
     - 0
   * - RESET_B x or z
     - keeps a 0, else x
   * - a notifier change (recovery, removal or a pulse width violated)
     - x
   * - setup or hold of D violated
     - nothing, because D is asynchronous by design: s1 takes delayed_D as it stands when delayed_CLK rises, the old value or the new one

The always blocks wait on posedge and negedge of CLK rather than on a change of its level, because SystemVerilog gives a declared initial value no change event, and a model that kept the last level itself took the first edge of such a testbench for an unknown one (Q = x after the first two edges under ``iverilog -g2012``, where the kit pair gives 1, in a run of tests/cases/tb_x_ks_sync2r_1.v on 2026-12-20).

The specify path from CLK to Q names the stage that Q copies (``(posedge CLK => (Q : s1))``), and D's two ``$setuphold`` checks leave the notifier out. Icarus runs no timing checks, so the notifier case is tested by changing each notifier at a CLK edge. tests/test_model.py runs ks_sync2r_1 beside two sg13g2_dfrbpq_1 from the kit's own model files in one testbench, with and without -gspecify, as Verilog-2005 and as SystemVerilog, through the cases below. Where the kit's Q is x, ours is x too.

.. list-table:: Q after each case, two sg13g2_dfrbpq_1 and ks_sync2r_1
   :header-rows: 1

   * - case
     - kit
     - ks_sync2r_1
   * - D high, two CLK edges after a reset, CLK unchanged since its declaration before them
     - 1
     - 1
   * - D high, one CLK edge after a reset
     - 0
     - 0
   * - D high, two CLK edges after a reset
     - 1
     - 1
   * - RESET_B low with CLK low, and with CLK high
     - 0
     - 0
   * - RESET_B to x or z, stages holding 1, no CLK edge
     - x
     - x
   * - RESET_B to x, stages holding 0 and D high, no CLK edge, then RESET_B high and one edge
     - 0
     - 0
   * - RESET_B x, D high, two CLK edges
     - x
     - x
   * - RESET_B x, D low, two CLK edges
     - 0
     - 0
   * - CLK from 0 to x and back with D high and stages at 0
     - x
     - x
   * - the same, then one CLK edge, and with z in place of x
     - x
     - x
   * - CLK from 0 to x and back, then an edge, with D equal to the stages
     - 1
     - 1
   * - CLK from 1 to x and back to 1 with D high and stages at 0
     - x
     - x
   * - every notifier changed at a CLK edge
     - x
     - x
   * - RESET_B low after that
     - 0
     - 0
   * - every notifier changed while RESET_B is low
     - 0
     - 0
   * - RESET_B low from its declaration, before any edge
     - 0
     - 0

The clear block also runs once at time 0, because a RESET_B held low from its declaration makes no change event under SystemVerilog, and a notifier change leaves a stage at 0 while the clear is low. Before that the model gave x in both of the last two cases (``iverilog -g2012``, and with the notifier in either generation), where the kit pair gives 0.

The two models differ by design in D's checks alone. The kit flop's ``$setuphold`` drives its notifier, so a simulator that runs timing checks makes its Q unknown when D moves inside the window, while ours keeps a known value. The earlier model differed from the kit's in 9 of the 18 cases of the testbench: it gave 1 where the kit gives x in seven, 1 where the kit gives 0 in one (RESET_B x, then one edge) and 0 where the kit gives x in one (CLK from 0 to x and back). The figures come from a run of tests/cases/tb_x_ks_sync2r_1.v with Icarus on the model committed before this change, on 2026-12-20.

ks_rstsync2_1 has the same model with its first stage taking 1, and its specify block names CLK to Q with cell_rise alone, since a CLK edge never makes Q fall. Its ``$recrem`` drives no notifier, because the release of RESET_B is asynchronous by design. A release inside the window leaves s1 at 1 when the delayed RESET_B rises before the delayed CLK, and at 0 when it rises after, so Q rises on the second or the third edge after the release and is never unknown. tests/cases/tb_x_ks_rstsync2_1.v runs it beside a sg13g2_tiehi and two sg13g2_dfrbpq_1 in one testbench, in the same eight ways, through reset and release with CLK low and high, RESET_B and CLK at x and z, and notifiers changed at a CLK edge, while RESET_B is low and at the end of a short clear. In 39 cases its Q equals the kit pair's. It differs by design in two kinds of case. With the kit's notifier changed as its ``$recrem`` would, a release one step before or after a CLK edge makes the kit pair's Q x, while ours is 0 and then rises on the second or third edge. CLK stepping from 1 to x and back to 1 makes the kit's UDP take D as on an edge, so the kit pair gives 1 where ours gives x until the next known edge, which never hides an unknown.
