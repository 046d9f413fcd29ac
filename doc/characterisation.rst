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

Cell functions
--------------

Each function of the family is characterised from a profile of its own, one class a function in kiln_sync/characterise/profiles.py, chosen by the cell's name. A profile gives the pins in the order of the schematic's ports, the logic, the runs of the delay grid, the input power states, the searches, the states of the leakage run, the output arcs and constraint tables, and the ``ff`` groups of the Liberty cell. The decks, the reading of the results and the Liberty writer are common to every profile, and ks_sync2r_1 gives exactly the decks and figures that it gave before the profiles.

.. list-table:: Profiles
   :header-rows: 1

   * - profile
     - cells
     - pins
     - output arcs
     - constraint tables
   * - Sync
     - ks_sync2r_1
     - CLK, D, RESET_B
     - CLK to Q rise and fall, RESET_B to Q fall
     - setup and hold of D, recovery and removal of RESET_B, CLK high and low, RESET_B low
   * - Rstsync
     - ks_rstsync2_1
     - CLK, RESET_B
     - CLK to Q rise, RESET_B to Q fall
     - recovery and removal of RESET_B, CLK high and low, RESET_B low

ks_rstsync2_1 takes a data input tied high in its first stage, so Q rises on the second CLK rise after a release and never falls from CLK. Its Liberty cell has two ``ff`` groups in stage order, the first with next_state "1" and the second with next_state "IQ1", both cleared by !RESET_B. The grid run at the lightest load has 24 windows and the run at the other loads has 8, the fewest that hold Q rising from CLK and the clear with CLK low and with CLK high. The clear with CLK low has the slower delay at every point. With CLK high its transition is faster at 0.001 pF and slower at 0.039 pF, by up to 18.3 ps at 2.5074 ns (typ: 110.9 against 103.4 ps and 30.3 against 26.9 ps at 0.0186 ns and 0.001 pF, 767.3 against 764.3 ps and 135.5 against 153.8 ps at 2.5074 ns and 0.039 pF, in ``make views`` on 2026-12-21). Its input power states are the kit flop's without D, each once (CLK: RESET_B&Q, RESET_B&!Q, !RESET_B&!Q; RESET_B: CLK&!Q, !CLK&!Q), and a default. The leakage run holds its 8 states. Q's internal power from CLK has a rise table and the kit's scalar 0 for its fall.

The recovery and removal searches are those of ks_sync2r_1 without D, with the same guard and centre raise. The CLK pulses are searched from s1 (s1 low, taking the tied-high data) and from Q (s1 high, Q low), and each entry is the larger of the pair. A RESET_B pulse is taken only where it leaves both stages cleared, with CLK held low and with CLK held high. s1, s2 and Q must be low just before CLK moves after the pulse, Q still low with s1 high after the first CLK rise, and s1, s2 and Q high after the second. A width after which s1 comes back high makes Q rise on the first edge and is refused. The levels of each point's passing run are echoed as shares of VDD and checked again when the results are read.

ngspice 45 sometimes aborts a transient with "Timestep too small" at its stop time, where its last step falls a rounding error short of it. It did so once in about 330 trials, in the removal search of an earlier layout of ks_rstsync2_1 at slow_1p08V_125C (0.0186 ns on RESET_B, 2.5074 ns on CLK), in a characterisation outside CI on 2026-12-20. A search that meets it runs once more with every transient's stop 1 fs later, and the result lists it under ``later``. Every measured time lies 50 ps or more before the stop, and the 17 removal limits of that run agreed with the first to 1 fs.

Runs
----

Each deck runs in a folder of its own, one ngspice thread a run, and the decks of a cell and corner are spread over the machine's cores by a pool of fixed size. A corner has 18 decks: one for each slew of the delay grid, one for each search and one for leakage, and one more for each grid point that is measured again (see Energy tables). The delay grid uses gear integration with reltol 1e-3, chgtol 1e-16 and trtol 0.3, and a largest step of 0.2 ns. With the kit's PSP models ngspice otherwise strides through an edge at its largest step. With its own integration, edge times moved by up to 2.8 ps at a 20 ps largest step and a 27 ps transition by 1.5 ps at a 10 ps step, against a run at a 0.5 ps step. The settings above keep edge times within 0.4 ps of that run at the lightest load and within 0.5 % elsewhere, at 0.0186, 0.6408 and 2.5074 ns. The searches only place s1 against a threshold, and use ngspice's own integration with a 20 ps largest step, which moves their results by up to 2 ps against the grid's settings at half the cost. These comparisons are runs of the project's decks with the settings changed, made outside the repository on 2026-12-20.

Delay grid
----------

The tables of CLK to Q and RESET_B to Q are 5 x 5, at 0.0186, 0.174, 0.6408, 1.263 and 2.5074 ns by 0.001, 0.039, 0.108, 0.18 and 0.3 pF. One transient serves one grid point. It starts from an operating point with s1 = 1 and Q = 0 (the two slaves are set by .ic) and applies its edges one to a window. A window that moves Q lasts the input ramp plus 0.4 ns plus 10 ns/pF of load, and any other lasts the ramp plus 0.4 ns, both 1.7 times longer at the slow corner. At the end of every window Q must be within 2 % of its rail and s1 within 10 %, or the run is an error.

At the lightest load the run holds every side state and every input power state (see Energy and capacitance). Q rises and falls on CLK with D equal to s1 and with D moving s1, and RESET_B clears Q with CLK high and with CLK low. The run at the other loads holds every side state too, in 21 windows, the fewest that hold them. Each delay entry is the delay of the slowest side state measured at its point, and each transition entry the slowest transition of any side state at that point, taken apart from the delay. At most points the clear with CLK high has the slower delay and the clear with CLK low the slower transition (typ: 210.9 against 195.3 ps and 43.7 against 47.8 ps at 0.0186 ns and 0.001 pF, 395.9 against 374.9 ps and 124.8 against 136.3 ps at 0.174 ns and 0.039 pF, in ``make views`` on 2026-12-21). Where a profile leaves a side state out of the runs at heavier loads, that state must be no slower at the lightest load of each slew than the slowest one kept, in delay and in transition, by 0.5 % or 0.5 ps, or the characterisation stops. Neither cell leaves one out, because a side state that is faster at the lightest load can be the slower one at 0.039 pF, as ks_rstsync2_1's clear with CLK high is.

tests/test_clear_arc.py holds RESET_B to Q of both Liberty files against a deck of its own on the extracted netlist, which sets Q by two CLK rises and clears it with CLK held high in one instance and low in another, at 0.0186 ns and 0.001 pF, 0.174 ns and 0.039 pF, and 2.5074 ns and 0.039 pF, at typ and slow. The Liberty's cell_fall and fall_transition must each be within 5 % or 2 ps of the slower of the two. At the 12 points the two agree within 0.4 ps in transition and 0.9 ps in delay (the test's run on 2026-12-21).

Energy and capacitance
----------------------

The internal energy of a window is what the VDD supply gives over it, less the leakage of the states before and after (from the leakage run), and less C x VDD x the rise of Q where Q rises, so the load's own share and a tail still to come are both left out.

Q's rise_power and fall_power from CLK, and the fall_power from RESET_B, come from the windows of the delay, but an entry does not follow the delay's side state. It is the largest energy of the side states that the run at every load holds, which for both cells is every side state. The clear with CLK high costs the more in both (typ: 54.3 against 48.0 fJ for ks_sync2r_1 and 51.0 against 47.6 fJ for ks_rstsync2_1 at 0.0186 ns and 0.001 pF, in ``make views`` on 2026-12-21). Before this rule each entry took the energy of the slowest side state. Q rising from CLK with D equal to s1 and with D moving s1 lie within 1 ps of each other, but the second also switches the first stage and costs 12.8 fJ more at typ_1p20V_25C (35.3 against 22.5 fJ at 0.0186 ns and 0.001 pF), so the pick changed from point to point. It left lone entries about 0.0125 pJ off their neighbours, such as 0.0344 pJ at 0.174 ns and 0.001 pF in a row of 0.0218 to 0.0220 pJ, and the fall at 2.5074 ns and 0.001 pF 0.0097 pJ under its row (the grid logs in build/char of ``python -m kiln_sync.characterise run ks_sync2r_1 typ_1p20V_25C`` before this change, 2026-12-20).

Each input has an energy in every state that the kit's sg13g2_dfrbpq_1 lists, written in the kit's order, and then a default without ``when``.

.. list-table:: Input power states
   :header-rows: 1

   * - pin
     - states
   * - D
     - CLK, !CLK&RESET_B, !CLK&!RESET_B
   * - CLK
     - D&RESET_B&Q, D&RESET_B&!Q, D&!RESET_B&!Q, !D&RESET_B&Q, !D&RESET_B&!Q, !D&!RESET_B&!Q
   * - RESET_B
     - CLK&D&!Q, CLK&!D&!Q, !CLK&D&!Q, !CLK&!D&!Q

The energy of a state at each slew comes from the run at the lightest load. It is the largest over the windows in which the pin takes that edge from the state's levels while Q stays where it is. s1 is not a pin, so where the state leaves Q still with s1 at either level the run holds a window of each, and the larger counts. An edge that moves s1 but not Q counts as well, such as a CLK rise with D and RESET_B high and Q and s1 low, which raises s1, or a RESET_B fall that clears s1. A missing window stops the characterisation. The lightest load's run has 68 windows for this (full_run in profiles.py), the fewest that hold every such window and the side states of the delays. At typ_1p20V_25C the five grid decks of ks_sync2r_1 take 118.8 CPU s, and those of ks_rstsync2_1 40.8 CPU s, against 79.4 and 28.5 CPU s when the runs at the heavier loads held fewer side states (each deck alone under ``taskset -c 5``, outside the repository, 2026-12-21).

The default of each pin is the mean of its states, entry by entry. OpenSTA (power/Power.cc, findInputInternalPower) weighs a group with ``when`` by the duty of its state, and adds a group without one at a duty of 1 on top of them, as it does for the kit's own flop, so its report_power counts an input's energy about twice over.

A test holds D's energy with CLK high at 0.174 ns against a deck of its own, which raises and lowers D once with CLK and RESET_B held high and integrates the supply over 2.5 ns from each edge less its current before them. The two agree within 3 % (4.62 against 4.58 fJ rising, 7.05 against 6.86 fJ falling, at typ_1p20V_25C), and the test allows 15 %.

Input capacitance is the charge that the pin's source gives over VDD in a window that moves neither s1 nor Q, at 0.0186 ns, the largest of each edge. D's gate and overlap capacitance from its inverter's widths, with the kit's oxide thickness and overlap length, is 1.65 fF. The characterisation gives 1.72 fF (``make`` on 2026-12-20), and a test holds the two within 25 %.

Energy tables
-------------

Energy tables are smooth in load and slew, so a point that stands apart from its neighbours is measured again, never smoothed. A point stands apart where it lies off the straight line through its two neighbours, at an end the line through the two points inside it, by more than 10 % of its value and more than 0.002 pJ, along the load axis and the slew axis alike and to the same side. Q's three tables are checked on both axes, and each state of an input along slew alone. The default is a mean and is not checked.

Every point that stands apart is measured again in an ngspice process of its own, in the corner's folder as again<i>_<j> by the indices of its slew and load, with the events of its grid run at its slew and load (the lightest for an input's state). The second value takes the point's place, and points of one slew and load share the run. The result lists each such point under remeasured with both values, and marks one whose second value still stands apart, which is kept. These runs count in the effort figures. An end's line runs on past the two points inside it, so a lone point inside an input's row also puts an end of the row off its line, and both are measured again.

In the runs of ``python -m kiln_sync.characterise run ks_sync2r_1`` at typ_1p20V_25C and slow_1p08V_125C (outside the repository, 2026-12-20), no point stands apart. The largest offset is 1.3 fJ, 4 % of its value. The same rule finds three points in each corner's old rise table from CLK and one in each old fall table.

Constraints and pulse widths
----------------------------

Setup, hold, recovery and removal are 4 x 4 tables on the kit's constraint axes, 0.0186, 0.51636, 1.263 and 2.5074 ns on both pins (index_1 the constrained pin, index_2 CLK), so that STA interpolates between the same points for this cell as for the kit's flop. Minimum pulse widths are rows at the same four slews. Each entry is found by a search inside one ngspice process, from an operating point set by .ic, with 0.001 pF on Q. Setup and hold runs instead start from a reset and clock s1's starting level in from D with a fast CLK cycle before the edge under test, with no .ic. The master's feedback stack holds a node that floats while the master is open. Its level after a clocked cycle made a rising D's setup and hold 4 to 5 ps larger than from .ic alone (``make`` before and after the cycle was added, 2026-12-20). A cycle after .ic still left a level that a start from a reset does not, which made a falling D's setup at 2.5074 ns on both pins 10 ps shorter at typ and 12 ps at slow (0.395 against 0.405 ns and 0.586 against 0.598 ns, searches of this characteriser with and without .ic, 2026-12-20), and the constraint bench, which starts from a reset, missed that entry.

Recovery and removal hold from two starts, and each entry is the later of their limits. Both starts keep RESET_B low from the operating point. In the idle start CLK stays low until the edge under test. In the clocked start CLK is high for 6.25 ns under the clear, one high phase of the read-out block's 80 MHz clock, and falls 0.4 ns (0.68 ns at slow) before the window, both edges fast. While CLK is high the first master's feedback holds m1 low, and z1, the node between the two PMOS devices of that feedback, which floats while the clear holds m1b high, is pulled down with it. At the next CLK rise z1 shares its charge with m1 as the master decides, which delays CLK to s1. Recovery is searched from the clocked start and removal from the idle one. At every point the other start is then run at the passing end, and where it fails there, the point searches on from that end with the other start. Both starts take the reference delays of the first start's run, where the release lies so far ahead of CLK that m1b has fallen and charged z1 again. At typ_1p20V_25C the reference delays of the clocked and the idle start agree within 0.07 ps (the recovery searches of ``make`` before and after the clocked start was added, 2026-12-21). The result lists the start that set each point under starts.

In ``make views`` on 2026-12-21 the clocked start set every recovery entry of both cells at both corners. The idle start set every removal entry of ks_sync2r_1, and of ks_rstsync2_1 all but three at typ and one at slow, each with RESET_B at 0.0186 or 0.51636 ns and CLK at 1.263 ns or more. A longer high phase makes recovery later still. On the extracted ks_sync2r_1, 400 ns instead of 6.25 ns moved the limit by 0.7 to 1.4 ps at 0.0186 ns and at 2.5074 ns on both pins, at typ and at slow, and 1 ns instead of 6.25 ns by 0.4 to 1.3 ps the other way (a sweep of the release outside the repository, 2026-12-21). At ks_rstsync2_1's typical entry for RESET_B at 2.5074 ns and CLK at 0.0186 ns the push-out hovers at its limit, and the idle start's margin was +0.26 mV at 803.8 ps, -1.19 mV at 816.6 ps and +1.68 mV at 816.8 ps. The entry is 805.8 ps, 13.0 ps earlier than the idle start's own search had put it, and both starts work there.

A pulse reaches both rails, so no width is narrower than one full ramp of its slew (slew / 0.6). The search of a pulse width first applies one full ramp with a top of 0.1 ps, which keeps the source's corners in time order where ngspice would warn of a repeated one. If the cell works there, that is the width, 0.8607, 2.1051 and 4.1791 ns at 0.51636, 1.263 and 2.5074 ns. At the typical and slow corners this holds at those three slews for every pulse, so only the 0.0186 ns entry is searched (``make views`` on 2026-12-20). A width narrower than its ramp is refused when the results are read.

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

s1 either stays low after a removal or is taken, with nothing between, so the search ends where the first master decides. The constraint bench, with its own steps, found the typical table's 81.4 ps at 0.0186 ns on the failing side of that point (its run on 2026-12-20), so the table gives removal 2 ps later than the search. Setup, hold and recovery end near the same point, because the 10 % push-out of CLK to s1 lies within a few ps of it. After the first slave was widened, the bench found the typical table's setup of a falling D at 1.263 ns on both pins, 297.8 ps, on the failing side, where the search's passing end had a margin of 1.9 mV, and took D from 298.5 ps on (runs of the bench at 297.8, 298.5, 299.5, 301.0 and 304.0 ps, 2026-12-20). Every setup, hold, recovery and removal entry is therefore 2 ps later than the search's passing end, which covers the 2 ps by which the searches' own integration moves a result.

A search point starts where its neighbours put it. The first point of a table, at 0.0186 ns on both pins, searches its whole window: its passing end runs first and gives the reference delays, and its failing end must fail. A point inside the table starts from the plane through its three neighbours already found, (i - 1, j) + (i, j - 1) - (i - 1, j - 1). A point on the first row or column starts from its neighbour moved by a share of the extra ramp, 0.18 of it along the pin's slew and 0.16 along CLK's (later for setup and recovery as the pin slows, earlier as CLK slows, and the other way for hold and removal), and the later ones extrapolate the last step at half its slope. CLK's slew alone sets the reference delays, so the runs of the first row serve the rows below. From its first trial a point steps towards its limit by the margin over the slope on which the point before it closed, aiming 0.5 ps past the limit. Where the margin is too far from zero to tell the distance (a passing margin over half that of the reference run, a failing one beyond 0.25 VDD, and always for removal, whose margin only tells the side), the first step is 2, 6 or 16 ps for a start from three, two or one neighbours, and four times that for removal, whose starts lie a few ps further out. A step that stays on its side is at least doubled. Once a point holds a passing and a failing trial, it takes the false position between them (Illinois) where the margin lies within 0.25 VDD of zero at both, and halves the bracket otherwise. A failure in which an output ends wrong counts as a flat margin of -0.75 VDD. A point ends when its bracket is 2 ps wide, or when its passing end has a margin under 2 mV, which at tens of mV a ps lies within a small part of a ps of the limit. The passing end is the result, so a wider bracket can only make an entry later, never earlier, and 2 ps rather than 1 ps saves about a trial a point. A point that has not ended so within 14 trials, or whose steps reach the end of its window on the wrong side, is an error.

Each table also searches one point between its grid points, the centre of its first cell (0.26748 ns on both pins), which holds the slews of a routed block. STA reads the table there as the mean of the cell's four corners. Where that reading falls short of the limit found at the centre, every entry of the table is raised by the shortfall, on top of GUARD. A uniform raise keeps the cell's reading at or above a limit that bends like a parabola anywhere in the cell, where raising only the far corners would have to raise them by up to four times the shortfall. The result lists each table's centre, reading and shortfall under margins. Removal bends most, because its limit climbs steeply with CLK's slew at first. Its shortfall is 6.0 ps at typ and 4.0 ps at slow, that of setup of a falling D 2.4 ps at typ, and that of hold of a falling D 4.4 ps at slow. The others are zero (``make views`` on 2026-12-20). Before this raise the constraint bench found removal at 0.174 ns on both pins 3.9 ps short at typ. The other cells of a table are not searched between their points.

The tables below come from ``make views`` on 2026-12-20, and the recovery rows from ``make views`` on 2026-12-21, with the kit flop's value from its Liberty file of the same corner in brackets. The cell needs more setup than the kit flop with fast edges, where its ck also lags CLK by more (161 against 119 ps, the clk_to_q bench at typ), and for a rising D less with slow ones. Its recovery is negative or a few ps except where RESET_B itself is slow (796 ps at 2.5074 ns on RESET_B and 0.0186 ns on CLK, typ).

.. list-table:: ks_sync2r_1 beside sg13g2_dfrbpq_1, both pins at one slew (ps)
   :header-rows: 1

   * - entry
     - corner
     - 0.0186 ns
     - 0.51636 ns
     - 1.263 ns
     - 2.5074 ns
   * - setup, D rising
     - typ
     - 229.2 (112.5)
     - 218.2 (185.9)
     - 211.8 (248.2)
     - 209.0 (307.0)
   * - setup, D rising
     - slow
     - 392.3 (190.7)
     - 382.7 (285.2)
     - 387.5 (388.6)
     - 400.8 (501.8)
   * - setup, D falling
     - typ
     - 140.9 (112.5)
     - 226.4 (168.1)
     - 308.7 (242.9)
     - 409.7 (333.5)
   * - setup, D falling
     - slow
     - 231.0 (178.5)
     - 332.9 (234.3)
     - 459.3 (329.2)
     - 600.7 (451.6)
   * - hold, D rising
     - typ
     - -96.0 (-58.7)
     - -119.9 (-140.1)
     - -134.7 (-199.7)
     - -151.6 (-259.7)
   * - hold, D rising
     - slow
     - -155.1 (-97.8)
     - -197.8 (-198.6)
     - -235.8 (-283.3)
     - -284.9 (-374.8)
   * - hold, D falling
     - typ
     - -104.4 (-34.2)
     - -196.8 (-94.2)
     - -281.4 (-161.9)
     - -383.6 (-236.1)
   * - hold, D falling
     - slow
     - -167.4 (-48.9)
     - -282.2 (-107.0)
     - -409.2 (-175.4)
     - -555.0 (-256.8)
   * - recovery
     - typ
     - -7.2 (119.8)
     - -49.2 (191.0)
     - -30.7 (269.8)
     - 17.2 (374.8)
   * - recovery
     - slow
     - -7.8 (203.0)
     - -65.0 (292.8)
     - -57.1 (410.2)
     - 1.1 (560.8)
   * - removal
     - typ
     - 73.9 (-100.3)
     - 125.3 (-178.3)
     - 156.1 (-256.3)
     - 186.7 (-363.0)
   * - removal
     - slow
     - 113.0 (-166.3)
     - 172.4 (-264.8)
     - 212.2 (-375.1)
     - 248.7 (-510.6)
   * - CLK high
     - typ
     - 151.0 (92.6)
     - 860.7 (852.1)
     - 2105.1 (2085.0)
     - 4179.1 (4138.2)
   * - CLK high
     - slow
     - 250.7 (143.9)
     - 860.7 (852.1)
     - 2105.1 (2085.0)
     - 4179.1 (4138.2)
   * - CLK low
     - typ
     - 283.2 (131.1)
     - 860.7 (852.1)
     - 2105.1 (2085.0)
     - 4179.1 (4138.2)
   * - CLK low
     - slow
     - 452.7 (214.4)
     - 860.7 (852.1)
     - 2105.1 (2085.0)
     - 4179.1 (4138.2)
   * - RESET_B low
     - typ
     - 203.3 (111.8)
     - 860.7 (852.1)
     - 2105.1 (2085.0)
     - 4179.1 (4138.2)
   * - RESET_B low
     - slow
     - 329.9 (166.3)
     - 860.7 (852.1)
     - 2105.1 (2085.0)
     - 4179.1 (4138.2)

A table of 2 x 2 at 0.0186 and 1.263 ns, as this cell had before, would give STA the bilinear reading below at 0.51636 ns on both pins. The error is the reading less the measurement. It was short, and so unsafe, in setup of a falling D (16.7 ps at typ, 9.1 ps at slow) and in removal (13.0 and 15.2 ps), and on the safe side elsewhere, by up to 44.6 ps in recovery.

.. list-table:: At 0.51636 ns on both pins, measured and read from a 2 x 2 table at 0.0186 and 1.263 ns (ps)
   :header-rows: 1

   * - entry
     - corner
     - measured
     - 2 x 2 table
     - error
   * - setup, D rising
     - typ
     - 218.2
     - 222.1
     - +3.9
   * - setup, D rising
     - slow
     - 382.7
     - 390.0
     - +7.4
   * - setup, D falling
     - typ
     - 226.4
     - 209.7
     - -16.7
   * - setup, D falling
     - slow
     - 332.9
     - 323.8
     - -9.1
   * - hold, D rising
     - typ
     - -119.9
     - -111.0
     - +8.9
   * - hold, D rising
     - slow
     - -197.8
     - -186.8
     - +11.0
   * - hold, D falling
     - typ
     - -196.8
     - -176.0
     - +20.9
   * - hold, D falling
     - slow
     - -282.2
     - -266.1
     - +16.0
   * - recovery
     - typ
     - -49.2
     - -4.6
     - +44.6
   * - recovery
     - slow
     - -65.0
     - -24.5
     - +40.5
   * - removal
     - typ
     - 125.3
     - 112.3
     - -13.0
   * - removal
     - slow
     - 172.4
     - 157.2
     - -15.2

Constraint bench
----------------

Setup, hold, recovery and removal of a cell of two stages are not simulated again by ``signoff``, since one CLK edge moves only the first stage (the architecture, section 3.3). The constraint bench (benches/constraints.py) does so. ``signoff run`` runs it at each corner on the extracted netlist, and it reads the tables from lib/. Nine of its cases are applied at three points of their table, two grid points and one between them. The tenth, recovery after CLK has run under reset, is applied at the four corners of the recovery table (see below).

.. list-table:: Points
   :header-rows: 1

   * - point
     - pin slew
     - CLK slew
     - value
   * - fast
     - 0.0186 ns
     - 0.0186 ns
     - the entry
   * - between
     - 0.174 ns
     - 0.174 ns
     - bilinear between the four entries around it, as OpenSTA reads the table
   * - slow
     - 2.5074 ns
     - 2.5074 ns
     - the entry

A test asks ``sta`` for its own setup, hold, recovery, removal and pulse width checks at 0.174 ns on a Liberty file of the same tables, and they agree with the bench's value within 2e-6 ns. A pulse width check agrees only with a propagated clock. With an ideal clock OpenSTA reads the width at a slew of 0.

The cases are setup and hold of a rising and of a falling D, recovery and removal of RESET_B, CLK's high and low pulses and RESET_B's low pulse. Each point runs at the value, 30 % short of it and, except for removal, 1 ns further from CLK. At the value s1 must be right after the first edge and Q after the last. Thirty percent short, s1 must be wrong, or CLK to s1 (RESET_B to s1 for the clear pulse) must be more than 1 % later than 1 ns further. Removal is disturbed where s1 rises above 10 % of VDD. Setup and hold runs start from a reset and a CLK cycle that loads s1, and the clear pulse starts from two cycles that load s1 and Q with 1. Edges that only set the cell up or pass s1 on to Q are fast at every point, so that a slow point does not wait through ramps that test nothing.

A pulse narrower than one full ramp of its slew is refused. The run 30 % short is made only where its pulse still reaches both rails and where the width does not lean on an entry of one full ramp, which the characteriser gives where the cell takes a narrower pulse. Elsewhere only the run at the value is made, and the point still counts. This leaves the short run at the fast point of each pulse, and it is left out at every slow point and at every point between, where the width is read between an entry of the cell's own and one of a full ramp.

The bench's runs have a largest step of 19.9937 ps. Against a 2 ps step it moved six limits on the extracted cell by at most 2 ps, at a sixth of the cost. In ``signoff sim signoff/kiln_sync.toml constraints`` on 2026-12-21 it makes 31 points of ks_sync2r_1 with no miss at typ and at slow, in 39.7 and 41.3 CPU s.

ks_rstsync2_1 has six cases at the same three points, and recovery after CLK has run under reset at the four corners. The six are recovery and removal of RESET_B, CLK's high and low pulses, and RESET_B's low pulse with CLK held low and with CLK held high. It has no D, so its CLK low pulse starts from a reset released while CLK is high. Both clear cases start with s1 and Q at 1, and at the value they need s1 and Q low after the pulse, Q still low after the next CLK rise and Q high after the second. A clear that leaves s1 set shows as Q high after the first rise and is a miss. In the same run the bench makes 22 points of ks_rstsync2_1 with no miss at typ and at slow. At 0.0186 ns its CLK high pulse of 141.3 ps (typ) leaves s1 and Q at 1.2 V, and 30 % short of it s1 stays at 0 V, so the entry is where s1 needs it although Q alone would take less (signoff/pending, the arcs row of this pulse). The cell's part took 22.9 CPU s at typ and 22.3 CPU s at slow.

tests/cases/constraints/rstsync.py writes three Liberty cases of ks_rstsync2_1 that must miss (removal without its raise, a clear of 160 ps that clears s1 but leaves Q high, and recovery at 1.5 ns) and records the bench's output on the schematic, which the tests read back.

tests/cases/constraints/schematic.py writes the schematic's Liberty file from the characteriser's searches on the schematic netlist and records the bench's ngspice output on it, which the tests read back. On the schematic, removal at 0.0186 ns is 5.9 ps, and the table's raise of 6.0 ps leaves the run 30 % short working, so that point is a miss there. The extracted cell's entry is 73.9 ps at typ and 113.0 ps at slow, and its run 30 % short fails as it should.

Recovery after CLK has run under reset (the case recovery_clocked of both cells) reads the recovery table and starts as the characteriser's clocked start does (see Constraints and pulse widths). RESET_B is low and CLK low from the operating point, with D high in ks_sync2r_1. CLK then rises, stays high for 6.25 ns between its 50 % points and falls, with fast edges and RESET_B low throughout. RESET_B is released at the point's pin slew once CLK has fallen and settled, E1 is CLK's rise at the point's CLK slew, and the runs go on as in the recovery case.

.. list-table:: Points of recovery_clocked
   :header-rows: 1

   * - point
     - pin slew
     - CLK slew
   * - fast
     - 0.0186 ns
     - 0.0186 ns
   * - slowclk
     - 0.0186 ns
     - 2.5074 ns
   * - slowpin
     - 2.5074 ns
     - 0.0186 ns
   * - slow
     - 2.5074 ns
     - 2.5074 ns

The value of each point is the table's entry. A point has two runs, with E1 at the same time after the same CLK history. The first releases RESET_B before E1 by the value plus the specification's tolerance, the larger of 2 ps and 5 % of the value's magnitude. The reference run releases it 6 ns before E1. The point is met where, in the first run, s1 is right after E1, Q is right after the last edge, and CLK to s1 (CLK at half VDD to s1 at half VDD) is at most 1.10 times that of the reference run, the characteriser's push-out criterion. A reference run that does not capture stops the bench. No run 30 % short is made, because the recovery case has one. The points and misses count with the cell's other points. In the run named above every point of the case is met, at ratios of 1.063 to 1.097, and alone outside signoff the case takes 6.9 to 8.6 CPU s a cell and corner (on the same netlists, 2026-12-21).

schematic_typ.lib, and rstsync_typ.lib after it, hold a recovery table searched from the idle start alone. The recorded runs of this case on them (recovery_clocked.out below tests/cases/constraints/schematic and rstsync) miss at fast and slow for ks_sync2r_1, with ratios of 1.1005 and 1.1039, and at slow for ks_rstsync2_1, with 1.1090, and the tests keep those misses.

Leakage
-------

One operating point holds a copy of the cell in each of its 20 states (CLK, D and RESET_B, and s1 and Q where RESET_B is high), each on supplies of its own, with .nodeset on the latch nodes. A state whose s1 or Q is not where it was set is an error. Liberty names the states by CLK, D, RESET_B and Q, so each of its 12 values is the mean over s1, and cell_leakage_power is the mean of all 20.

Resolution time constant
------------------------

The resolution bench (benches/resolution.py) measures the first stage of ks_sync2r_1 and of sg13g2_dfrbpq_1, each on the netlist that ``signoff extract`` writes, and ``signoff run`` runs it once a corner as the bench resolution. A pair of kit flops stands in for the two stages, and the first flop's Q is its s1. Every run that a fit reads has reltol 1e-6, vntol 1e-9, abstol 1e-15 and chgtol 1e-18, a print step of 19.9937 ps and a largest step of 10 ps. D and CLK have the kit's 0.174 ns slew, a ramp of 0.29 ns.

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

The first stage of ks_rstsync2_1 has the same master and slave, with its data tied high. Its master goes undecided when RESET_B's release meets CLK's rise: with RESET_B low and CLK low, m1 is high and the clear holds m1b high, RESET_B rising lets m1b fall, and CLK rising closes the master. Fit 1 of this cell therefore sweeps the offset of RESET_B's rise from CLK's, with the settings, offsets, threshold and fitting rule of the D sweep. Its search is shorter, 13 steps at reltol 1e-3 from a bracket of 262.144 ps and 9 at the bench's settings from one of 512 fs, because the loose settings put the point 9 to 52 fs from the tight one at typ and slow. The metastable point lies where RESET_B crosses half VDD about 99 ps after CLK at typ and 144 ps at slow. Fit 2 and the slave are measured as for ks_sync2r_1, and the ratios take the kit flop's figures from the same run.

.. list-table:: Resolution, ks_rstsync2_1 against sg13g2_dfrbpq_1
   :header-rows: 1

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - master tau, fit 1, early and late (ps)
     - 51.5, 50.8 against 77.9, 77.0
     - 95.8, 95.1 against 145.5, 146.3
   * - master tau, fit 2 (ps)
     - 51.2
     - 95.5
   * - T_w, early and late (ps)
     - 2416, 2370
     - 1099, 1007
   * - slave tau (ps)
     - 52.9 against 66.2
     - 99.1 against 127.7
   * - rstsync2_tau_ratio
     - 0.661
     - 0.659
   * - rstsync2_fit_agreement_pct
     - 0.89
     - 0.41
   * - rstsync2_slave_tau_ratio (no row)
     - 0.799
     - 0.776

The figures come from ``signoff run signoff/kiln_sync.toml`` on 2026-12-20. Each side of fit 1 kept 6 of its points. The slave resolves faster than ks_sync2r_1's because ck's inverter sits between the first master and slave in this cell's layout, which changes the wiring on s1 and t1 (generator notes). T_w counts from CLK at half VDD, as for ks_sync2r_1. The bench does not measure CLK to s1 of this cell, so no MTBF is given for it yet.

The mean time between failures of a two-stage synchroniser is taken as 1 / (f_clk f_data sum over the two sides of T_w exp(-S)), where S = (T / 2) / tau_master + (T / 2 - t_s1) / tau_slave. The master holds the value through CLK high and the slave through CLK low, each resolving with its own tau, and s1 must settle a CLK to s1 (t_s1, the larger edge) before the next rising edge. The setup of the second stage is not counted, for either cell. ``mtbf`` of benches/resolution.py computes it from the bench's figures above.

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

``make benchmark`` characterises every cell at every corner from scratch and prints the ngspice processes, transients, transients a search point and CPU seconds of each and of the library.

.. list-table:: make benchmark, ks_sync2r_1, before and after the 4 x 4 grids
   :header-rows: 1

   * - corner
     - transients
     - a search point
     - CPU s
     - delay grid
     - searches
     - leakage
   * - typ_1p20V_25C, before
     - 444
     - 11.6
     - 192.8
     - 63.2
     - 124.6
     - 5.0
   * - slow_1p08V_125C, before
     - 436
     - 11.4
     - 205.2
     - 59.4
     - 141.0
     - 4.8
   * - typ_1p20V_25C
     - 625
     - 4.76
     - 277.3
     - 91.6
     - 181.4
     - 4.3
   * - slow_1p08V_125C
     - 660
     - 5.04
     - 339.5
     - 83.3
     - 251.3
     - 4.9

The figures come from ``taskset -c 0,1 make benchmark`` on 2026-12-20, run on this tree and then on the tree before the 4 x 4 grids (commit 59d6fb2) one after the other, while little else ran on the machine's other six cores. Both corners take 616.8 CPU s against 398.0 CPU s before, 1.55 times as much, over the 500 CPU s of the architecture, section 7. The tree before took 311.8 CPU s in an earlier run that day and 276.0 CPU s in CI on the day it was written, so a CPU second on this machine varies by a third from run to run, while the counts of transients do not. The architecture's 500 CPU s were written against 302 CPU s measured for the tree before, and at the ratio measured here the cell would take 468 CPU s against that base. In CI on a clean clone (``.ci/run`` at commit c00e1bd, 2026-12-20) the two corners took 269.2 and 235.2 CPU s, 504.4 in all.

There are 126 search points a corner, the 120 entries of the tables and pulse rows and the centres of the six tables' first cells, at 4.76 (typ) and 5.04 (slow) transients a point, against 11.5 before. A transient costs more than before, because a point at 2.5074 ns lasts longer. Eleven runs of setup of a falling D cost 2.4, 3.7, 4.8 and 7.2 CPU s at 0.0186, 0.51636, 1.263 and 2.5074 ns on both pins, on one core at typ (a deck of the search's runs at fixed offsets, run outside the repository on the extracted netlist, 2026-12-20). Seven of a table's 16 entries have a pin or CLK at 2.5074 ns. The delay grid costs half as much again as before, because the run at the lightest load now holds a window for every input power state (68 windows against 25).

.. list-table:: make benchmark, both cells
   :header-rows: 1

   * - cell
     - corner
     - processes
     - transients
     - a search point
     - CPU s
   * - ks_sync2r_1
     - typ_1p20V_25C
     - 18
     - 658
     - 5.02
     - 415.2
   * - ks_sync2r_1
     - slow_1p08V_125C
     - 18
     - 698
     - 5.34
     - 408.7
   * - ks_rstsync2_1
     - typ_1p20V_25C
     - 14
     - 354
     - 5.67
     - 184.6
   * - ks_rstsync2_1
     - slow_1p08V_125C
     - 14
     - 353
     - 5.66
     - 188.7

The figures come from ``taskset -c 0,1,2,3 make benchmark`` on 2026-12-21, while other runs shared the machine's other cores. ks_rstsync2_1 has 58 search points a corner (two constraint tables of 16 entries and the centre of each first cell, and six pulse rows of 4) and takes 707 transients at both corners, and ks_sync2r_1 takes 1,356, both within the 1,600 of the architecture, section 7. Each recovery and removal point runs one trial from its other start at its passing end, and the clocked start's 6.25 ns under the clear lengthens every recovery trial, so the recovery search of ks_sync2r_1 takes 104 and 111 transients in 60.3 and 56.0 CPU s at typ and slow, against 88 and 90 transients in 21.9 and 28.6 CPU s with the idle start alone (``taskset -c 0,1 make benchmark`` on 2026-12-20). The five grid decks of ks_sync2r_1 take 155.5 and 145.9 CPU s, the most of any kind of deck, because the runs at every load hold every side state (see Delay grid).
