Generator notes
===============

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

The generator works from the transistor netlist of kiln_sync.circuits, so the layout is compared with a schematic that was never read from it. Each cell is drawn in four steps.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - step
     - what it does
   * - placement
     - Each cell has an ordered list of gate columns, a pair of NMOS and PMOS devices that share an x position (kiln_sync.layout). Each row is oriented by a small dynamic programme that shares a source or drain with the next device wherever it can. A shared node that has two diffusion terminals and no other connection needs no contact. Any other node gets a contact column, and two devices that share nothing get a diffusion break.
   * - routing
     - Nets are routed on a grid of columns and six tracks at y = 0.84 to 2.94 um, 0.42 um apart. Metal1 runs vertically in a column and Metal2 horizontally on a track, and a net changes layer with a Via1. Gate contacts sit on a middle track that clears the diffusion by the contact to Activ spacing. The router is a negotiated one (kiln_sync.route). It rips up and reroutes one net at a time against the others' routes until no node is shared, and it stops with an error after 80 passes.
   * - compaction
     - Routing is done with every column 0.48 um apart. The columns are then pushed together from left to right. Each column keeps the rule spacing from every shape of the five columns before it that overlaps it in y within that spacing, and the cell's width is rounded up to whole sites.
   * - clean-up
     - A Metal1 island under the 0.09 um2 minimum area grows into free space. Every signal pin ends with a Via1 landing, 0.21 by 0.29 um of Metal1, centred on a multiple of 0.48 um from the cell's left side. A pin that has no such landing gets a short horizontal tab out to the nearest one.

The block router's Metal2 tracks at y = 0.42 and 3.36 um, next to the rails, are never used by a cell.

Metal2 is used inside the cells, and the LEF lists every Metal2 shape under OBS. Wiring a flip-flop pair of 46 devices in Metal1 alone, with one poly crossing for each net, would need a channel router that the generator does not have. ks_sync2r_1 has 19 Metal2 shapes, 75.7 um long in all, on the six tracks above, and 56 vias, counted with klayout.db in the GDS of ``make build/gds/ks_sync2r_1.gds`` on 2026-12-19. The router's vertical Metal2 above the cell is blocked along those lengths, so a routed block must reach a pin from Metal3 through stacked vias where its Metal2 track is taken. Whether the router does so is not known until the block of the architecture, section 4, is routed.

.. list-table::
   :header-rows: 1

   * - cell
     - width
     - sites
     - area
     - limit
   * - ks_sync2r_1
     - 20.16 um
     - 42
     - 76.21 um2
     - 78.4 um2

The figures come from ``make build/gds/ks_sync2r_1.gds`` and ``signoff run signoff/kiln_sync.toml --only lvs`` (figure ks_sync2r_1.area_um2) on 2026-12-19. The area is that of the cell boundary, 3.78 um high. Two sg13g2_dfrbpq_1 take 97.98 um2.
