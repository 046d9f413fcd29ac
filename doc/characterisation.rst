Characterisation
================

kiln_sync.characterise measures each cell with ngspice on the netlist that ``signoff extract`` writes for it, at each corner of the locked specification, and writes one Liberty file a corner into lib/. Every table entry comes from a simulation of its own, and nothing is interpolated. The Verilog model takes its specify delays from the typical Liberty file.

.. list-table:: Corners
   :header-rows: 1

   * - corner
     - models
     - VDD
     - temperature
   * - typ_1p20V_25C
     - mos_tt
     - 1.20 V
     - 25 C
   * - slow_1p08V_125C
     - mos_ss
     - 1.08 V
     - 125 C

Header, units, thresholds and operating conditions are copied from the kit's Liberty file of the same corner. Delays are taken from 50 % to 50 % and transitions from 20 % to 80 % of VDD. An input of slew s is a straight ramp that lasts s / 0.6 from rail to rail, as the kit's slew_derate_from_library of 1 implies.

Runs
----

Each deck runs in a folder of its own, one ngspice thread a run, and the decks of a cell and corner are spread over the machine's cores by a pool of fixed size. A corner has 18 decks: one for each slew of the delay grid, one for each search and one for leakage. The delay grid uses gear integration with reltol 1e-3, chgtol 1e-16 and trtol 0.3, and a largest step of 0.2 ns. With the kit's PSP models ngspice otherwise strides through an edge at its largest step. With its own integration, edge times moved by up to 2.8 ps at a 20 ps largest step and a 27 ps transition by 1.5 ps at a 10 ps step, against a run at a 0.5 ps step. The settings above keep edge times within 0.4 ps of that run at the lightest load and within 0.5 % elsewhere, at 0.0186, 0.6408 and 2.5074 ns. The searches only place s1 against a threshold, and use ngspice's own integration with a 20 ps largest step, which moves their results by up to 2 ps against the grid's settings at half the cost. These comparisons are runs of the project's decks with the settings changed, made outside the repository on 2026-12-20.

Delay grid
----------

The tables of CLK to Q and RESET_B to Q are 5 x 5, at 0.0186, 0.174, 0.6408, 1.263 and 2.5074 ns by 0.001, 0.039, 0.108, 0.18 and 0.3 pF. One transient serves one grid point. It starts from an operating point with s1 = 1 and Q = 0 (the two slaves are set by .ic) and applies its edges one to a window. A window that moves Q lasts the input ramp plus 0.4 ns plus 10 ns/pF of load, and any other lasts the ramp plus 0.4 ns, both 1.7 times longer at the slow corner. At the end of every window Q must be within 2 % of its rail and s1 within 10 %, or the run is an error.

At the lightest load the run holds every side state. Q rises and falls on CLK with D equal to s1 and with D moving s1, and RESET_B clears Q with CLK high and with CLK low. At the other loads the run keeps the CLK edges with D moving s1, a rise with D equal to s1, and the clear with CLK high, which is the slower side (213 ps against 202 ps at 0.0186 ns and 0.001 pF, 923 ps against 707 ps at 2.5074 ns, in ``make`` on 2026-12-20). Each table entry is the slowest side state measured at its point. At the lightest load of each slew, a side state left out at the heavier loads must be no slower than the slowest one kept, by 0.5 % or 0.5 ps, or the characterisation stops.

Energy and capacitance
----------------------

The internal energy of a window is what the VDD supply gives over it, less the leakage of the states before and after (from the leakage run), and less C x VDD x the rise of Q where Q rises, so the load's own share and a tail still to come are both left out. Q's rise_power and fall_power from CLK, and the fall_power from RESET_B, come from the same window as the delay. Input pins have energies from windows that move neither s1 nor Q, the largest at each slew: CLK rising and falling, D with CLK low and RESET_B high (when "!CLK&RESET_B"), and RESET_B rising and falling.

Input capacitance is the charge that the pin's source gives in such a window over VDD, at 0.0186 ns, the largest of each edge. D's gate and overlap capacitance from its inverter's widths, with the kit's oxide thickness and overlap length, is 1.65 fF. The characterisation gives 1.72 fF (``make`` on 2026-12-20), and a test holds the two within 25 %.

Constraints and pulse widths
----------------------------

Setup, hold, recovery and removal are 2 x 2 tables at 0.0186 and 1.263 ns on both pins (index_1 the constrained pin, index_2 CLK). Minimum pulse widths are given at the same two slews. Each entry is found by a search inside one ngspice process, from an operating point set by .ic, with 0.001 pF on Q. Setup and hold runs then clock s1's starting level in from D with a fast CLK cycle before the edge under test. The master's feedback stack holds a node that floats while the master is open, and its level after a clocked cycle makes a rising D's setup and hold 4 to 5 ps larger than from .ic alone (``make`` before and after the cycle was added, 2026-12-20).

.. list-table:: Criteria
   :header-rows: 1

   * - entry
     - offset
     - limit
   * - setup
     - CLK less D, at 50 %
     - CLK to s1 pushed out to 1.10 times its value with D far away
   * - hold
     - the leaving edge of D less CLK
     - CLK to s1, capturing the old D, pushed out to 1.10 times
   * - recovery
     - CLK less RESET_B rising
     - CLK to s1 pushed out to 1.10 times
   * - removal
     - RESET_B rising less CLK
     - s1, which must stay low, rises above 10 % of VDD; the table gives this 2 ps later
   * - CLK high and low
     - pulse width at 50 %
     - CLK to s1 or CLK to Q pushed out to 1.10 times, with both ends right, for either data
   * - RESET_B low
     - pulse width at 50 %
     - RESET_B to s1 or Q pushed out to 1.10 times, and both still cleared before and after the next CLK edges, with CLK held low and held high

s1 either stays low after a removal or is taken, with nothing between, so the search ends where the first master decides. The constraint bench, with its own steps, found the typical table's 81.4 ps at 0.0186 ns on the failing side of that point (its run on 2026-12-20), so the table gives removal 2 ps later than the search. The search runs the passing end of its window first, which gives the reference delays, and then the failing end, which must fail. The steps then take the false position between the two ends where the margin (V at the push-out instant) lies within 0.25 VDD of zero at both, and halve the window otherwise. A failure in which an output ends wrong counts as a flat margin of -0.75 VDD. A search ends when its window is 1 ps wide, or when its passing end has a margin under 2 mV, which at tens of mV a ps lies within a small part of a ps of the limit. A search that has not ended so within 14 steps is an error. A pulse narrower than its ramps is a triangle whose peak is where the two ramps meet.

Setup, hold, recovery and removal of a cell of two stages are not simulated again by ``signoff``, since one CLK edge moves only the first stage (the architecture, section 3.3). The constraint bench does so at the Liberty value and 30 % short of it.

Leakage
-------

One operating point holds a copy of the cell in each of its 20 states (CLK, D and RESET_B, and s1 and Q where RESET_B is high), each on supplies of its own, with .nodeset on the latch nodes. A state whose s1 or Q is not where it was set is an error. Liberty names the states by CLK, D, RESET_B and Q, so each of its 12 values is the mean over s1, and cell_leakage_power is the mean of all 20.

Budget
------

``make benchmark`` characterises every cell at every corner from scratch and prints the ngspice processes, transients and CPU seconds of each and of the library.

.. list-table:: make benchmark, ks_sync2r_1
   :header-rows: 1

   * - corner
     - processes
     - transients
     - CPU s
     - delay grid
     - searches
     - leakage
   * - typ_1p20V_25C
     - 18
     - 440
     - 124.6
     - 39.6
     - 81.4
     - 3.5
   * - slow_1p08V_125C
     - 18
     - 436
     - 177.0
     - 43.4
     - 128.9
     - 4.7

The figures come from ``taskset -c 4,5 make benchmark`` on 2026-12-20, two cores of eight. A transient of the searches has 150 (0.0186 ns) to 370 (1.263 ns) time points at about 1 ms each, of which the evaluation of the kit's PSP models takes nine tenths. The slow corner's runs are longer, since every settling time is 1.7 times the typical one. The architecture, section 7, allows 200 runs of 0.5 s, 100 CPU s, a cell and corner. The typical corner takes 1.25 times that and the slow corner 1.77 times. Both corners together come to 603 such runs.
