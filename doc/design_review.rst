Design review
=============

This table records the review of the plan in the architecture. Each row gives a failing case that the review found, its severity, the change made to the plan, and the test or run that covers it. Section numbers refer to the architecture. The status column says whether that test or run exists in the project yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 18 14

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Status
   * - 1
     - A latch pair built from two plain latches leaves PASS of bit 0 or bit 16 transparent at every instant when the taps have 50 % duty, so the 33-bit word is never stable. BIT also changed at the falling edge instead of half a cycle later.
     - high
     - PASS comes from a falling-edge flip-flop and BIT from a latch open while CLK is high. The clk rises a quarter period after tap 0 falls (sections 1.3, 1.4 and 4).
     - A block RTL bench that sweeps the hit time over a whole period and checks every code of Table 2 in *A Time Digitizer CMOS Gate-Array with a 250 ps Time Resolution*, and STA of the routed block.
     - Not written yet. It comes with the block.
   * - 2
     - A Liberty file that declares a ``latch`` group before the ``ff`` group naming it, or names a later stage before it is declared, makes OpenSTA print Warning 1130. The liberty check fails on any warning.
     - high
     - Groups are written in stage order. The latch pair is an ``ff`` group followed by a ``latch`` group with data_in "IQ" (section 3.2).
     - ``signoff run --only liberty`` on each cell.
     - In place for ks_sync2r_1, whose two ``ff`` groups OpenSTA and Yosys read with no warning at both corners in ``signoff run --only logic,liberty,arcs,rebuilt`` on 2026-12-20. The latch pair comes with its cell.
   * - 3
     - With 7 x 7 and 4 x 4 tables and one process a run, a cell and corner needed about 1,200 runs, or 2.5 to 4 hours on 2 cores against 20 minutes. The tau sweep had no budget and ran twice.
     - high
     - The delay grid is 5 x 5 and the constraint grid 2 x 2, and each search runs inside one ngspice process. The fast corner stays out of CI until the measured budget has room. The tau bench runs once in ``signoff run`` and the datasheets read its figures. Every budget is a count of runs (sections 3.1, 3.2, 3.4 and 7).
     - A characterisation benchmark that prints runs and core-seconds a cell and corner, and the total time of CI.
     - In place. ``make benchmark`` prints processes, transients and CPU seconds of each cell and corner and of the library. ks_sync2r_1 takes 124.6 CPU s at the typical corner and 177.0 CPU s at the slow one, 1.25 and 1.77 times the architecture's 200 runs of 0.5 s (``taskset -c 4,5 make benchmark`` on 2026-12-20, characterisation notes, Budget).
   * - 4
     - CI added up to 59 to 97 minutes on 2 cores, with ``signoff run`` taken as the remainder and two block flows.
     - high
     - CI routes only the block with the new cells, and the other build runs with ``make study``. The budget has a measured row for ``signoff run`` (sections 4 and 7).
     - The time of each stage, printed by CI.
     - Partly in place. ``signoff run`` runs in CI with the time of each stage printed, and the build stage characterises every cell. ``.ci/run`` on a clean clone with ``taskset -c 0,1`` on 2026-12-20 took 32.5 s to set up, 511.9 s for the tests, 267.1 s to build and 414.2 s for ``signoff run``. The block stage comes with the block.
   * - 5
     - On the late side of fit 1, s1 hovers near 0.56 V (tt) and falls back without crossing VDD/2, so half the sweep gives no value. At the fast corner the hover is within a few mV of VDD/2.
     - high
     - The resolution time ends when m1 and m1b differ by 0.4 VDD, which happens on both sides. Each side is fitted separately (section 3.4).
     - Unit tests of the tau bench on a recorded sweep of each side, and the bench at every CI corner.
     - In place. tests/test_resolution.py fits a recorded sweep of each side of both cells. The bench resolution runs in ``signoff run`` at both CI corners, and every run of both sides reached the 0.4 VDD difference (``signoff run signoff/kiln_sync.toml`` on 2026-12-20).
   * - 6
     - Fitting over offsets from 1 fs to 100 ps gave a tau of 50.9 ps against 58.5 ps (13 % low), and from 100 fs it was 28 % low. That alone breaks the 10 % agreement with fit 2.
     - medium
     - Offsets end at 10 ps. The straight part is the set of points whose local slope is within 5 % of its median, and the solver tolerances are stated (section 3.4).
     - A unit test with a curved synthetic sweep, and the fit agreement row.
     - In place. tests/test_resolution.py finds the straight part of a sweep bent at both ends, with a slope 5.1 % off just outside it and 4.9 % off just inside. sync2r_fit_agreement_pct is 0.20 % at typ and 2.60 % at slow (``signoff run`` on 2026-12-20). The slope is taken between neighbouring points, because a slope over both neighbours, with the bent ends in its median, left two points at the fast corner.
   * - 7
     - ``signoff`` does not simulate again the setup, hold, recovery or removal of a multi-stage cell, because one CLK edge moves only the first stage.
     - medium
     - The project's constraint bench applies each event at the Liberty value and 30 % short of it, and reads s1 and Q (section 3.3).
     - The spec rows of the constraint bench.
     - In place for ks_sync2r_1. The bench constraints (benches/constraints.py) runs in ``signoff run`` at both corners and prints sync2r_points and sync2r_misses. It also applies CLK's high pulse width, which the arcs check judges by Q alone.
   * - 8
     - Without a narrow build, the s1 fault either lets lvs judge the unpatched GDS or makes a full ``make`` characterise every cell again. A crash in extraction does not count as a catch.
     - medium
     - The fault builds only ``make build/gds/ks_sync2r_1.gds`` and names fails = "lvs" (sections 2 and 5).
     - The [[fault]] entry that cuts s1 in a copy of the layout of ks_sync2r_1, run by ``signoff run``.
     - In place.
   * - 9
     - Each parameter was checked alone, so three stages with a latch pair, or a set with a reset synchroniser, were accepted. No parameter could select rstsync or latchpair.
     - medium
     - A function parameter selects the family, and a table gives the combinations each function allows (section 1.2).
     - Unit tests of the generator's parameters, with both cases and a value just past each range.
     - In place.
   * - 10
     - The SDC had tap k rising at kT/32, which left T/32 for bits 15 and 31. That crossing set the worst slack of both builds, so the study could show no gain. No clock period was stated.
     - medium
     - The clock is 80 MHz, and the phases of finding 1 give about a quarter period of margin each way (section 4).
     - The slack table of the study.
     - Not written yet. It comes with the study.

Second review of the plan
-------------------------

A second review of the plan found the four cases below by reading the plan and its specification. None of them has been simulated. Each concerns a part that is not built yet, so the fix column gives the rule that the part must follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 18 14

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Status
   * - 1
     - Both fits watch the master latch with CLK high, but after CLK falls the first stage's slave holds any undecided value and resolves with its own tau. At 500 MHz with a master tau of 100 ps and a slave tau of 200 ps, the datasheet's exponent is 20 where the true one is 15, so the MTBF is overstated about 150 times while every tau row passes.
     - high
     - The tau bench must also measure the tau of the first stage's slave and hold it to that of the kit cell's slave. The MTBF must divide each half period by the tau of the latch that holds the value during it.
     - The spec row sync2r_slave_tau_ratio of the tau bench at every corner, and the MTBF figures of the datasheets.
     - In place for ks_sync2r_1. The resolution bench measures both latches of the first stage, and the row passes at 0.929 (typ) and 0.897 (slow) in ``signoff run`` on 2026-12-20. The characterisation notes give the MTBF with each half period divided by the tau of the latch that holds it, and mtbf of benches/resolution.py, tested on this case's 500 MHz example, computes it for the datasheets that come later.
   * - 2
     - A pulse-width search that watches Q sees only the last stage. In ks_rstsync2_1 with CLK low and s1 and Q high, a RESET_B pulse that just clears the last slave keeps Q low, but s1 can return high. Q then rises on the first CLK edge after release instead of the second.
     - medium
     - A reset or set pulse width must be accepted only when every stage is cleared or set. The search checks s1, s2 and Q after release, with CLK held low and held high, and through the following clock edges.
     - The pulse-width search of the characteriser and its unit tests; the constraint bench's clear cases.
     - In place for ks_rstsync2_1. The RESET_B pulse search checks s1, s2 and Q before CLK moves after the pulse, after the first CLK rise (Q still low, s1 high) and after the second (Q high), with CLK held low and held high, and the levels of each passing run are read again. tests/test_searches.py refuses a live run of a drawn cell whose s1 comes back high and whose Q rises on the first edge, and a crafted, a garbled and a missing result. The constraint bench applies the clear with CLK held low and held high at the Liberty value and 30 % short and reads Q after the two edges that follow (18 points, no miss, at both corners in ``signoff run`` on 2026-12-20).
   * - 3
     - Among the multi-stage cells, only ks_sync2r_1 has constraint rows, and only it and the latch pair have tau rows. A ks_sync2s_1 written with half its true setup time, or a three-stage cell with 1.3 times the kit's tau, would pass sign-off once drawn.
     - medium
     - Every multi-stage cell must have rows for tau ratio, fit agreement, constraint points and constraint misses. Each row stays in signoff/pending until its cell is built.
     - The spec rows of every multi-stage cell in ``signoff run``.
     - The 28 rows of the seven other multi-stage cells are written in the project's sign-off configuration. The cells and benches are not built yet, so the rows are listed in signoff/pending.
   * - 4
     - The SDC puts no constraint on the hit line, so the flow can buffer its 32 loads unevenly. Adjacent taps are 390 ps apart at 12.5 ns. If hit reaches bit 7 450 ps after bits 6 and 8, the samplers read 1, 0, 1 and give a false falling edge, while slack, area, DRC and LVS still pass.
     - high
     - The block's SDC must constrain the hit-to-D and tap-to-CLK delays. A row must limit the spread of their difference over the 32 samplers, from routed parasitics, to half a tap step at every corner.
     - The spread row on the routed block at every corner.
     - Not built yet, listed in signoff/pending.

Findings on the first drawn cell
--------------------------------

The first layout of ks_sync2r_1 passed every drawn check and was then placed and routed in ORFS and simulated on its extracted netlist beside sg13g2_dfrbpq_1. The cases below come from those runs and from a review of the change that followed (architecture, sections 1.1 and 1.4).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 18 14

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Status
   * - 11
     - In ORFS's ihp-sg13g2 platform, 33 ks_sync2r_1 beside a kit-cell encoder stop before global routing with DRT-0073 (no access point) on CLK in 23 to 25 of 33 instances. CLK's only via-sized tab lay under ckb's Metal2, and RESET_B's Metal1 pieces were joined only by its own Metal2, written as OBS.
     - high
     - A pin net stays in one piece of Metal1, never in poly or Metal2, and holds a bar that takes a via anywhere along it with no Metal2 over it or beside its ends. No part of a pin's net is written as OBS.
     - The pin-access test of ``make test`` (tests/test_pin_access.py) at all seven offsets in both flips, with the first layout's LEF as a failing case; the ORFS probe of 33 cells.
     - In place.
   * - 12
     - 19 horizontal Metal2 wires (75.7 um) left at most one of the 48 vertical Metal2 tracks that cross the cell free, and none at six of the seven offsets.
     - high
     - Inner wiring is Metal1 and GatPoly. Metal2 is used only for vertical pieces that join an inner net's two diffusions across the middle, and the generator notes give the tracks that they block.
     - tests/test_layout.py holds every Metal2 shape vertical and none on a pin; ``python -m kiln_sync.tracks`` counts the blocked tracks (24 of 57 at the worst offset since the cell was resized for speed); the ORFS probe.
     - In place.
   * - 13
     - Extracted ks_sync2r_1 was 2.3 times slower than sg13g2_dfrbpq_1 from CLK to Q, took D 113 ps after CLK and spent 57 fJ a cycle against 43 fJ for two kit flops.
     - high
     - Clock inverters sized for their load, ck and ckb not side by side, sizes on the path to Q (architecture, section 1.4). The last slave opens on CLK itself, and D passes two narrow inverters before the first master (generator notes, Circuit).
     - The clk_to_q bench, its locked row sync2r_clk_to_q_ratio and the row sync2r_hold_excess in ``signoff run``, at both corners. tests/test_layout.py limits the columns where ck and ckb run on neighbouring tracks. The Liberty files give the hold and internal energy, and the arcs check of ``signoff run`` simulates the energies again.
     - In place. In ``signoff run signoff/kiln_sync.toml`` on 2026-12-20 the ratio is 0.927 (typical) and 0.883 (slow), the hold excess -23.8 and -39.1 ps, and a cycle costs 76.3 fJ against 86.8 fJ for two kit flops (typical). The router now keeps ck and ckb off neighbouring tracks, so they run side by side in no column and share 0.30 fF.
   * - 14
     - The LEF had no antenna figures. RESET_B drives 0.45 um2 of gate, and a long reset net into it is never repaired by the block flow.
     - medium
     - The LEF gives ANTENNAGATEAREA of every input from the gate area that it drives in the circuit, and ANTENNADIFFAREA of every pin on a source or drain (Q, and D while it landed on the transfer gate's diffusion).
     - tests/test_lef.py compares RESET_B's figure with a hand sum of W x L over its eight gates in the CDL, D's with its two input gates, and the diffusion figure with a drawn case of known area.
     - In place.
   * - 15
     - A pin rule of three Via1 positions, two on a track at every offset, needs 14 on-track hits from three positions, which is impossible, and sg13g2_dfrbpq_1 itself fails it, while OpenROAD reaches all 56 of its pins.
     - high
     - The router judges: pin_access at seven offsets in both flips, every pin reached, with as many access points as the fewest of the kit flop's pins at the same placement.
     - tests/test_pin_access.py, with failing cases of the first layout's LEF, a LEF reached in R0 only and a LEF reached at six offsets only.
     - In place.
   * - 16
     - "Slower of rise and fall, ours over the kit's" read as the larger delay over the larger delay passes a cell at 300/328 ps against the kit's 329/307 ps, whose fall is 7 % slower.
     - medium
     - The ratio is taken edge by edge, the larger of rise over rise and fall over fall, at each corner.
     - tests/test_clk_to_q.py with unequal edges in both orders, including that case.
     - In place.
   * - 17
     - A CLK ramp given from 0 to 100 % instead of 20 to 80 % moves both cells by about 8 % and leaves the ratio unchanged, so a wrong bench passes unseen.
     - medium
     - The bench's kit figures are compared with the kit's Liberty at the same point (328.6/306.8 ps typical, 490.1/466.9 ps slow, at 0.174 ns and 0.039 pF) within a stated tolerance.
     - tests/test_clk_to_q.py runs the bench's timing deck on the extracted sg13g2_dfrbpq_1 at both corners and holds it within 10 % of the Liberty. The extracted cell is 8.2 % faster than the Liberty on rise, and a ramp of 0.174 ns from 0 to 100 % makes it 12 to 15 % faster.
     - In place.
   * - 18
     - The hold limit of section 1.4 had no test. The first cell took a rising D 113 ps after CLK against a kit hold of -59 to -5 ps, and met every other criterion.
     - medium
     - The clk_to_q bench measures the capture point of D rising and falling for both cells, and a row holds ours at most to the kit's.
     - The row sync2r_hold_excess in ``signoff run``; tests/test_clk_to_q.py with a search that does not bracket and with unequal directions in both orders.
     - In place.
   * - 19
     - The work item asked for CLK to Q at most the kit's, while its done-when accepted the row as pending at any value, and the schematic alone was 1.28 to 1.38 times the kit.
     - medium
     - The done-when requires the ratio at most 1.0 at both corners.
     - The row sync2r_clk_to_q_ratio in ``signoff run``, not listed in signoff/pending.
     - In place.

Findings on the characterised cell
----------------------------------

ks_sync2r_1, resized for speed and characterised at typ_1p20V_25C and slow_1p08V_125C, was read as a user's flow reads it and simulated again outside the project. The cases below, and the review of the change to the plan that followed, come from those runs (architecture, sections 1.4, 2, 3.2, 3.3, 4 and 7).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 18 14

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Status
   * - 20
     - The first stage's slave resolved 1.20 (typ) and 1.19 (slow) times as slowly as the kit flop's slave, measured with CLK low. With the second stage's input transfer gate removed from a copy of the netlist it was as fast as the kit's slave, so the open second master's load on s1 was the cause.
     - high
     - The first slave's inverter and clocked feedback are 0.64 um wide on both sides, against 0.42 um, which leaves the second master's load on s1 and does not add a device. Taking the second master's load off s1 altogether gave only 0.97 of the kit slave on the earlier netlist, so a buffer between them would not have been enough alone.
     - The resolution bench's row sync2r_slave_tau_ratio at both CI corners.
     - In place. The bench found 1.18 at both corners on the earlier layout, as the case says, and after the change 0.929 (typ), 0.897 (slow) and 0.990 at the fast corner outside CI (characterisation notes, Resolution time constant). CLK to Q and hold still pass their rows. The cell is 0.48 um wider.
   * - 21
     - The Verilog model gave Q = 1 after two CLK edges with RESET_B unknown, took D when RESET_B or CLK went to x, and read no notifier.
     - high
     - The model meets unknowns as the kit's does. Only D's setup and hold, asynchronous by design, make no unknown (section 2).
     - tests/test_model.py: ks_sync2r_1 beside two sg13g2_dfrbpq_1 from the kit's model files in one Icarus testbench, with and without -gspecify, with X and Z on RESET_B and CLK, every notifier changed at a CLK edge, Q after exactly two edges and reset with CLK low and high.
     - In place for ks_sync2r_1 and ks_rstsync2_1. In all 20 cases of ks_sync2r_1, as Verilog-2005 and as SystemVerilog, its Q equals the kit pair's (generator notes, Verilog model). The earlier model differed in 9, and before this release in 2 more: a reset held low from its declaration gave x under SystemVerilog, and a notifier change while RESET_B was low gave x where the kit pair gives 0. ks_rstsync2_1 beside a sg13g2_tiehi and two sg13g2_dfrbpq_1 agrees in 39 cases and differs by design in two kinds, listed in the generator notes.
   * - 22
     - Constraint tables were 2 x 2 at 0.0186 and 1.263 ns. A straight line between those slews on the kit flop's own tables is 48 ps short in setup and 39 ps in recovery at 0.516 ns, and nothing measured the cell between its points.
     - medium
     - The kit's 4 x 4 axes, and a bench point between grid points (sections 3.2 and 3.3). Each table also searches the centre of its first cell and is raised by the shortfall of its reading there.
     - The constraint bench's point between grid points, and a second simulation at 0.51636 ns.
     - In place. Before the raise the bench found removal at 0.174 ns 3.9 ps short at typ. It now makes 27 points with no miss at typ and slow (the bench run outside signoff on the extracted netlist, 2026-12-20). test_setup_against_clk_to_q_hold_between_grid_points holds setup of a falling D at 0.51636 ns against clk_to_q's capture search. From the new measurement, a 2 x 2 table would have been 16.7 ps short in setup of a falling D and 13.0 ps in removal at 0.51636 ns (typ).
   * - 23
     - The CLK high and RESET_B low widths at 1.263 ns were pulses that reach 62 % and 28 % of the swing, and no bench applied CLK's low pulse.
     - medium
     - A pulse reaches both rails, and the bench applies every pulse width (sections 3.2 and 3.3).
     - The constraint bench's pulse points.
     - In place. No width is narrower than one full ramp (0.8607, 2.1051 and 4.1791 ns at 0.51636, 1.263 and 2.5074 ns, where the cell takes a narrower pulse). The bench applies CLK's high and low pulses and RESET_B's low pulse at three points each, with no miss at typ and slow.
   * - 24
     - At 1.32 V with slow CLK slews, a falling s1 starts to move before ck is high while the last master's PMOS is still on. The keeper held it in every run, but the code comment gave a reason that does not hold.
     - medium
     - The race of the last stage is written down, and its rising case is a bench figure (section 1.4).
     - The clk_to_q bench's figure sync2r_race_ps and the row sync2r_race (at least 0 ps).
     - In place. The margin is +63.2 ps (typ) and +114.3 ps (slow) in ``signoff run`` on 2026-12-20, and +36.4 ps at the fast corner outside CI, which signoff/pending keeps. A falling s1 reaches 90 % of its swing 13.5 ps (typ) and 44.4 ps (slow) after ck is high, with the last master's node moving at most 37 mV (the same deck run outside signoff on the layout before the slave was widened). The comments beside the last slave in kiln_sync/functions.py and in the generator notes now say what holds the master.
   * - 25
     - With one cell CI took 20 minutes on 2 cores, and a quarter of the unit tests' time was a second layout build.
     - medium
     - Budgets a cell, measured, and a decision with figures before the second release (section 7).
     - CI's printed stage times and ``make benchmark``.
     - Partly in place. CI prints its stage times and ``make benchmark`` the characterisation's cost. The tests read the layout, views and extracted netlist that the build stage wrote, so the cell is routed once a CI run, and the constraint bench's runs on the schematic are read from recorded ngspice output, the bench itself running live in ``signoff run``.

Review of the change
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 18 14

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Status
   * - 26
     - On the new axes a full-ramp pulse width at 0.51636 ns is 0.861 ns, although the cell takes 0.30 ns. The run 30 % short still peaks at 85 % of VDD and works, so every such point would count as a miss. The bench's longest waveform was also shorter than the 4.18 ns ramp at 2.5074 ns.
     - high
     - Where a width is one full ramp, only the run at the value is made, and the bench covers the 4.18 ns ramp (section 3.3).
     - The constraint bench's pulse points and their unit tests.
     - In place. The run 30 % short is made only where it reaches both rails and the width does not lean on a full-ramp entry, which also covers the point between grid points. The bench builds waveforms for values up to 8 ns. tests/test_constraints.py tests both rules on either side of their limits.
   * - 27
     - 4 x 4 constraint and pulse grids make 120 search points a corner, and at 6 transients a point the cell takes about 570 CPU s. With the resolution bench, three cells and the block flow came to 59.9 minutes on 2 cores before the block's own sign-off.
     - high
     - 500 CPU s at about 5 transients a point, and a three-cell sum in section 7 (section 7).
     - ``make benchmark`` and CI's printed stage times.
     - Measured, not met. The searches take 4.76 (typ) and 5.04 (slow) transients a point over 126 points a corner, against 11.5 over 36 before. ``taskset -c 0,1 make benchmark`` gave 616.8 CPU s for both corners against 398.0 CPU s for the tree before, run one after the other on 2026-12-20, 1.55 times as much, where a CPU second varied by a third between runs of the same tree that day. The points at 2.5074 ns cost three times a point at 0.0186 ns, and the delay grid's lightest run now holds every input power state (characterisation notes, Budget). The resolution bench takes 65.2 and 68.1 CPU s at typ and slow on 2 cores, over the 60 CPU s a corner of its work item.
   * - 28
     - The race figure was first defined as ck's time less s1's and called negative when s1 is early, the opposite sign, so a safe cell gave -42.5 ps and failed a row of at least 0.
     - medium
     - s1's time less ck's, positive when safe, and the fast corner's value kept in its pending row (section 1.4).
     - The clk_to_q bench's race figure and its unit test with unequal times in both orders.
     - In place. tests/test_clk_to_q.py gives +63.19 ps for s1 later than ck and -63.19 ps with the two times swapped.
   * - 29
     - The model policy made the latch pair's D set x, although that D is the asynchronous hit line, so 14 to 20 % of hit edges would make a bit and its code x for a cycle. The reset synchroniser's release is the same case.
     - medium
     - Every input that is asynchronous by design makes no unknown, and notifier cases are forced in the tests (section 2).
     - The Icarus tests of the model beside the kit's (tests/test_model.py).
     - In place for ks_sync2r_1, whose D checks drive no notifier and whose notifier case is forced, and for ks_rstsync2_1, whose ``$recrem`` drives no notifier. A release one step before or after a CLK edge leaves Q known there, and x in the kit pair with its notifier forced (tests/test_model.py). The latch pair comes with its cell.

Liberty between grid points and the block plan
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 18 14

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Status
   * - 30
     - At typ, D 0.3 ns and CLK 0.9 ns, a falling D at the bilinear setup (125.9 ps) is not captured; capture needs 128.2 ps. A rising D there pushes CLK to s1 out 1.18 times, and a falling D's hold at D 0.9 ns and CLK 0.3 ns 1.23 times. Only the centre of each table's first cell was checked.
     - high
     - Every centre and edge midpoint of a table is checked and its cell raised, and the constraint bench has points between grid points (sections 3.2 and 3.3).
     - The characteriser's checks between grid points, the constraint bench and recorded cases between grid points.
     - Not built yet. The characteriser still checks the centre of each table's first cell only, for both cells.
   * - 31
     - The tables are concave along one slew and convex along the other, so errors cancel at a cell's centre. Setup of a rising D is 16.4 ps short at D 0.267 ns and CLK 0.0186 ns while the centre of that cell is 2.9 ps safe.
     - high
     - The 24 edge midpoints are checked too, and the bench has an edge point (sections 3.2 and 3.3).
     - The characteriser's checks and the bench's edge point.
     - Not built yet.
   * - 32
     - A raise of least total amount puts all of it on one shared entry, leaves the outer edges short and lets a solver pick among equal answers, so a rebuild could move entries by tens of ps.
     - high
     - Each short cell's four corners are raised by its largest shortfall, and each entry takes the largest raise asked of it (section 3.2).
     - Unit tests of the raise rule, and a rebuild giving the same table.
     - Not built yet.
   * - 33
     - Holding CI to 60 minutes on 8 cores was argued from a run on a shared machine, which projects 95 to 115 minutes for ten cells.
     - high
     - CI is measured alone on 8 cores, and the second release is drawn only when ten cells fit on measured figures (section 7).
     - CI's stage times with one cell and with three, on 2 and 8 cores, in the closing notes.
     - Partly in place. The stage times with two cells on 2 and 8 cores are in the closing note of the ks_rstsync2_1 issue.
   * - 34
     - The characterisation budget of 500 CPU s was already exceeded before the checks between grid points, and a CPU second on 8 cores buys about half the work that it buys on 2.
     - medium
     - The budget is counted in transients a cell, with the time of a transient printed (section 7).
     - ``make benchmark``.
     - In place. ``make benchmark`` prints the transients, transients a search point and CPU seconds of each cell and corner and of each cell over both corners.
   * - 35
     - Read literally, the hit skew includes each tap's phase, so the 32 skews spread over 12.1 ns. A hand Elmore figure misses the buffer delays and cannot see a swapped edge.
     - medium
     - The skew is taken against each sampler's own tap edge, less the middle of its capture window, for each direction, and checked against an ngspice run of one path (section 4).
     - The skew bench, its tests and its ngspice comparison.
     - Not built yet. It comes with the block.
   * - 36
     - Quarter tap steps from a tap edge put 64 of 256 hit positions exactly on a tap edge, where zero-delay Icarus decides by event order. A trigger or reset released on a clk edge is the same case.
     - medium
     - The sweep is offset by an eighth of a tap step, and exact or near coincidences accept either neighbouring code or latency (section 4).
     - The block's RTL bench on both netlists.
     - Not built yet. It comes with the block.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 18 14

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Status
   * - 37
     - Recovery after a CLK high phase under reset was up to 4.9 ps later than the tables, searched with CLK never high.
     - medium
     - Recovery and removal entries hold from both starts.
     - Constraint bench case recovery_clocked.
     - In place.
   * - 38
     - RESET_B to Q fall_transition followed the slower-delay clear; the other clock level's clear was up to 13.5 % slower (``make views``, 2026-12-21).
     - medium
     - Transitions taken apart from delays; every load's run holds every side state.
     - tests/test_clear_arc.py.
     - In place.
