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
     - Not written yet. It comes with the tau bench.
   * - 6
     - Fitting over offsets from 1 fs to 100 ps gave a tau of 50.9 ps against 58.5 ps (13 % low), and from 100 fs it was 28 % low. That alone breaks the 10 % agreement with fit 2.
     - medium
     - Offsets end at 10 ps. The straight part is the set of points whose local slope is within 5 % of its median, and the solver tolerances are stated (section 3.4).
     - A unit test with a curved synthetic sweep, and the fit agreement row.
     - Not written yet. It comes with the tau bench.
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
     - The row is written in the project's sign-off configuration. The bench is not built yet, so the row is listed in signoff/pending.
   * - 2
     - A pulse-width search that watches Q sees only the last stage. In ks_rstsync2_1 with CLK low and s1 and Q high, a RESET_B pulse that just clears the last slave keeps Q low, but s1 can return high. Q then rises on the first CLK edge after release instead of the second.
     - medium
     - A reset or set pulse width must be accepted only when every stage is cleared or set. The search checks s1, s2 and Q after release, with CLK held low and held high, and through the following clock edges.
     - The pulse-width search of the characteriser and its unit tests.
     - Not built yet, listed in signoff/pending.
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
     - In place. In ``signoff sim signoff/kiln_sync.toml clk_to_q`` on 2026-12-19 the ratio is 0.944 (typical) and 0.904 (slow), the hold excess -19.9 and -31.6 ps, and a cycle costs 76.9 fJ against 86.8 fJ for two kit flops (typical).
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
