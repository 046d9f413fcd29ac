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
     - s1, which must stay low, rises above 10 % of VDD
   * - CLK high and low
     - pulse width at 50 %
     - CLK to s1 or CLK to Q pushed out to 1.10 times, with both ends right, for either data
   * - RESET_B low
     - pulse width at 50 %
     - RESET_B to s1 or Q pushed out to 1.10 times, and both still cleared before and after the next CLK edges, with CLK held low and held high

s1 either stays low after a removal or is taken, with nothing between, so the search ends where the first master decides. The constraint bench, with its own steps, found the typical table's 81.4 ps at 0.0186 ns on the failing side of that point (its run on 2026-12-20), so the table gave removal 2 ps later than the search. Setup, hold and recovery end near the same point, because the 10 % push-out of CLK to s1 lies within a few ps of it. After the first slave was widened, the bench found the typical table's setup of a falling D at 1.263 ns on both pins, 297.8 ps, on the failing side, where the search's passing end had a margin of 1.9 mV, and took D from 298.5 ps on (runs of the bench at 297.8, 298.5, 299.5, 301.0 and 304.0 ps, 2026-12-20). Every setup, hold, recovery and removal entry is therefore 2 ps later than the search's passing end, which covers the 2 ps by which the searches' own integration moves a result. The search runs the passing end of its window first, which gives the reference delays, and then the failing end, which must fail. The steps then take the false position between the two ends where the margin (V at the push-out instant) lies within 0.25 VDD of zero at both, and halve the window otherwise. A failure in which an output ends wrong counts as a flat margin of -0.75 VDD. A search ends when its window is 1 ps wide, or when its passing end has a margin under 2 mV, which at tens of mV a ps lies within a small part of a ps of the limit. A search that has not ended so within 14 steps is an error. A pulse narrower than its ramps is a triangle whose peak is where the two ramps meet.

Setup, hold, recovery and removal of a cell of two stages are not simulated again by ``signoff``, since one CLK edge moves only the first stage (the architecture, section 3.3). The constraint bench does so at the Liberty value and 30 % short of it.

Leakage
-------

One operating point holds a copy of the cell in each of its 20 states (CLK, D and RESET_B, and s1 and Q where RESET_B is high), each on supplies of its own, with .nodeset on the latch nodes. A state whose s1 or Q is not where it was set is an error. Liberty names the states by CLK, D, RESET_B and Q, so each of its 12 values is the mean over s1, and cell_leakage_power is the mean of all 20.

Resolution time constant
------------------------

The resolution bench (kiln_sync/resolution.py) measures the first stage of ks_sync2r_1 and of sg13g2_dfrbpq_1, each on the netlist that ``signoff extract`` writes, and ``signoff run`` runs it once a corner as the bench resolution. A pair of kit flops stands in for the two stages, and the first flop's Q is its s1. Every run that a fit reads has reltol 1e-6, vntol 1e-9, abstol 1e-15 and chgtol 1e-18, a print step of 19.9937 ps and a largest step of 10 ps. D and CLK have the kit's 0.174 ns slew, a ramp of 0.29 ns.

Fit 1 sweeps D's offset from the CLK edge, D rising into a master that holds 0. A run ends when the master's inner clock is above 90 % of VDD and m1 and m1b (net4 and net6 in the kit flop) differ by 0.4 VDD, and its resolution time is the time from CLK at half VDD to that difference. The metastable point is found by bisection. Twelve steps with reltol 1e-3 narrow a bracket of 524.288 ps, and twelve more with the bench's settings close a bracket of 4.096 ps around that point, whose two ends are run first and must fall on either side, to 1 fs. The loose settings put the point 0.14 to 0.25 ps from the tight ones. Runs are then made at distances of 1 fs to 10 ps from the point, two a decade, on each side. Each side is fitted apart, over the longest run of neighbouring points between which the slope against the natural log of the distance is within 5 % of the median of those slopes, and four such points at least. tau is minus that slope, and T_w is the distance at which the straight line reaches zero resolution time, so that the resolution time is tau ln(T_w / offset). The D source is changed through a vector, because ngspice writes a number substituted into a command with six digits, which rounds an offset of 0.2 ns to 1 fs.

Fit 2 finds the balance of the held master (CLK high) by DC sweeps of a source that forces m1. Four sweeps of 26 points each narrow the step in which the source's current changes sign, from 0.1 to 0.9 VDD down to about 2 uV, and each sweep must change sign exactly once. The latch is then released in a transient with m1 10 uV above its balance and m1b at it, and tau is the slope of the times at which the growth of m1 - m1b passes levels from 0.1 mV to 0.4 VDD, four a decade, against their natural log, fitted over the straight part as in fit 1. The slave is measured the same way with CLK low, from s1 and t1 (net5 and net2 in the kit flop), and so sees the load of the second master, which is open then. CLK to s1 comes from one clean capture of each edge of D with the delay grid's settings.

.. list-table:: Resolution, ks_sync2r_1 against sg13g2_dfrbpq_1
   :header-rows: 1

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - master tau, fit 1, early and late (ps)
     - 49.6, 49.6 against 77.9, 77.0
     - 94.4, 90.0 against 145.5, 146.3
     - 29.1, 27.3 against 43.7, 43.1
   * - master tau, fit 2 (ps)
     - 49.7 against 77.5
     - 92.4 against 146.2
     - 28.2 against 43.5
   * - T_w, early and late (ps)
     - 1551, 1265 against 89.4, 87.6
     - 830, 1028 against 95.7, 82.2
     - 2266, 3619 against 106.0, 101.8
   * - slave tau (ps)
     - 61.5 against 66.2
     - 114.5 against 127.7
     - 34.8 against 35.2
   * - CLK to s1, rise and fall (ps)
     - 287.1, 264.1 against 195.5, 207.4
     - 542.3, 391.6 against 288.9, 304.8
     - 202.7, 183.8 against 137.4, 145.7
   * - sync2r_tau_ratio
     - 0.645
     - 0.649
     - 0.666
   * - sync2r_fit_agreement_pct
     - 0.20
     - 2.60
     - 3.55
   * - sync2r_slave_tau_ratio
     - 0.929
     - 0.897
     - 0.990

The typical and slow columns are ``signoff run signoff/kiln_sync.toml`` on 2026-12-20. The fast column is the same bench, run outside signoff with the kit's ff models at 1.32 V and -40 C on the same netlists, outside CI. Fit 1 of each side kept 5 to 8 of its 9 points. Fit 1 and fit 2 of the kit flop agree within 0.95 %. The slave's margin is thinnest at the fast corner, where it resolves 1 % faster than the kit slave. T_w counts from CLK at half VDD, so the delay until the master closes enters it as exp(delay / tau). In ks_sync2r_1 ck lags CLK by 161 ps against 119 ps for the kit flop's clkpos (the clk_to_q bench at typ), and its tau is shorter, so its T_w is 9 to 36 times the kit flop's. The failure rate below weighs both.

A hand calculation of tau at the typical corner (tests/test_resolution.py) takes the master at its balance from an operating point of the extracted netlist. m1 carries 5.01 fF (2.01 fF of wiring) and m1b, with t1 behind the slave's open transfer gate, 10.91 fF, with 0.72 fF between them. The transconductances into the two nodes are 183.2 and 184.1 uS. The positive root of the two nodes' equation gives 44.2 ps, 0.89 of fit 1 on either side, and the test holds the two within 35 %. A second run at 100 fs before the recorded metastable point resolves in 478.5 ps, where fit 1 gives tau ln(T_w / 100 fs) = 478.2 ps, and the test holds the two within 3 %.

Before the first slave was widened, it took 78.3 ps at typ and 150.7 ps at slow, 1.18 times the kit slave's at both, by fit 2 of this bench, run outside signoff on the earlier layout's extracted netlist. With the second master's input transfer gate removed from a copy of that netlist it took 64.4 and 126.6 ps, so the open second master's load on s1 was the cause. The slave's inverter and its clocked feedback are now 0.64 um on both sides (generator notes, Circuit).

The mean time between failures of a two-stage synchroniser is taken as 1 / (f_clk f_data sum over the two sides of T_w exp(-S)), where S = (T / 2) / tau_master + (T / 2 - t_s1) / tau_slave. The master holds the value through CLK high and the slave through CLK low, each resolving with its own tau, and s1 must settle a CLK to s1 (t_s1, the larger edge) before the next rising edge. The setup of the second stage is not counted, for either cell. ``kiln_sync.resolution.mtbf`` computes it from the bench's figures above.

.. list-table:: MTBF at 10 MHz data
   :header-rows: 1

   * - corner
     - clock
     - ks_sync2r_1
     - two sg13g2_dfrbpq_1
   * - typ_1p20V_25C
     - 100 MHz
     - 3.9e70 s
     - 1.5e54 s
   * - typ_1p20V_25C
     - 400 MHz
     - 4.9e10 s (1,550 years)
     - 9.9e7 s (3.1 years)
   * - slow_1p08V_125C
     - 100 MHz
     - 9.1e33 s
     - 4.0e25 s
   * - slow_1p08V_125C
     - 400 MHz
     - 50 s
     - 12 s

At 400 MHz at the slow corner neither cell is a usable synchroniser of two stages, and a third stage or a slower clock is needed. ks_sync2r_1 fails 4 times less often there, and 500 times less often at the typical corner. Its CLK to s1 is longer than the kit pair's, which the shorter taus more than make up.

The bench takes 65.2 CPU s at the typical corner and 68.1 CPU s at the slow one (the bench run outside signoff on the netlists of ``signoff run``, under ``taskset -c 0,1``, 2026-12-20), against the 60 CPU s a corner of its work item, so 1.09 and 1.13 times that. Each cell's fit 1 runs 44 transients in one ngspice process, 32 of them at the bench's settings within 10 ps of the metastable point, where a run has 700 to 900 time points at about 1.3 ms. With reltol 1e-3 a run has about 70 time points, but the metastable point moves by 0.14 to 0.25 ps against the bench's settings (typ, both cells), far more than the distances of 1 to 100 fs at which the straight part starts, so every run near the point keeps the bench's settings.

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
