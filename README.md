# kiln-sync

kiln-sync is a library of synchroniser cells for IHP SG13G2. The cells are row cells that sit beside the kit's sg13g2_stdcell cells, and they cover the crossing from one clock domain into another, for which the kit has no cell. A Python package, `kiln_sync`, generates every cell from four parameters (function, stages, clear and drive) on the PDKMaster technology of c4m-pdk-ihpsg13g2, and every view that a digital flow needs is built from that one source. Layout is drawn with klayout.db on rule values from PDKMaster, as the generator notes explain. The families, pins and circuits are given in "kiln-sync architecture", sections 1 and 2.

## Usage

On a fresh machine these two commands do all the set-up:

    make         # builds the library
    make test    # runs the tests

The first call creates a virtual environment in .venv and installs the dependencies listed in pyproject.toml. The package `kiln_sync` itself is never installed, not even in editable mode. It is run as `python -m kiln_sync` from the root of the working tree, because sign-off builds in a copy of the tree and an installed package would import the original sources there.

| target | does |
|---|---|
| `make` | builds build/gds/NAME.gds and the views build/cells/NAME/NAME.cdl, .lef and .v of every cell in CELLS, extracts each cell with `signoff extract` and characterises it into build/lib/kiln_sync_CORNER.lib for every corner in CORNERS |
| `make views` | copies the Liberty files and the views just built into lib/ and cells/, to be committed after a change of the generator or characteriser |
| `make benchmark` | characterises every cell at every corner again from scratch and prints the ngspice processes, transients, transients a search point and CPU seconds of each and of the library |
| `make build/gds/NAME.gds` | builds the layout of one cell and nothing else |
| `make test` | builds the layout, views and extracted netlist of each cell as `make` does, without Liberty, then runs the unit tests with pytest, the pin-access check of every cell among them; the tests read what make built and build none of it again |
| `make signoff` | builds the library and runs `signoff run signoff/kiln_sync.toml` |
| `make clean` | removes build/ |

| variable | default |
|---|---|
| CELLS | ks_sync2r_1 ks_rstsync2_1 |
| CORNERS | typ_1p20V_25C slow_1p08V_125C |
| VENV | .venv |
| PYTHON | $(VENV)/bin/python |
| PDK_ROOT | /opt/pdk |
| TEST_WORKERS | the cores that `nproc` gives, one pytest worker each (pytest-xdist) |

The Makefile sets PDK to ihp-sg13g2 for every command that it runs. The committed views in cells/ and the Liberty files in lib/ are generated files. `make` writes them below build/, and sign-off's rebuilt check fails when a committed view differs from the one just built, or a Liberty figure by more than 1 %. The Verilog model takes its specify delays from the committed typical Liberty file.

The generator can also be called directly:

    python -m kiln_sync cdl|gds|verilog CELL OUT
    python -m kiln_sync lef CELL GDS OUT
    python -m kiln_sync.access LEF [LEF ...]    # OpenROAD pin access at every track offset and flip
    python -m kiln_sync.tracks LEF CELL         # Metal2 tracks of the block router that a cell blocks
    python -m kiln_sync.characterise run CELL CORNER --netlist SPICE --lef LEF --out JSON --folder DIR
    python -m kiln_sync.characterise liberty CORNER OUT JSON [JSON ...]
    python -m kiln_sync.characterise benchmark JSON [JSON ...]

The benches of the specification are in benches/, and `signoff run` runs each once a corner on the extracted netlists:

| bench | command | measures |
|---|---|---|
| clk_to_q | `.venv/bin/python benches/clk_to_q.py` | CLK to Q and hold of ks_sync2r_1 against sg13g2_dfrbpq_1, and the margin by which a rising s1 reaches the last master after its clock |
| resolution | `.venv/bin/python benches/resolution.py` | the resolution time constant of the first stage of ks_sync2r_1, ks_rstsync2_1 and sg13g2_dfrbpq_1, by the two fits of "kiln-sync architecture", section 3.4 |
| rstsync | `.venv/bin/python benches/rstsync.py` | RESET_B to Q of ks_rstsync2_1 with CLK stopped, the CLK edge after release on which Q rises and CLK to Q on that edge, against sg13g2_dfrbpq_1 |
| constraints | `.venv/bin/python benches/constraints.py` | each cell at each Liberty constraint and pulse width and 30 % short of it, reading the first stage and Q, and recovery after CLK has run under reset at the Liberty value plus the specification's tolerance |

CI runs `bash .ci/run`. It installs what is missing, rebuilds the library from a clean tree, runs the tests on the layout, views and extracted netlists of that build, runs `signoff run signoff/kiln_sync.toml` whole and prints signoff/pending. It fails when any of these fails, and prints the time of each stage.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off command |
| ngspice, KLayout, Magic and Netgen | simulation, DRC, extraction and LVS inside `signoff` |
| Icarus Verilog | the tests of the Verilog views, beside the kit's own models of sg13g2_stdcell |
| OpenROAD | the pin-access check, with the technology LEF and tracks of the ORFS ihp-sg13g2 platform under FLOW_HOME (default /opt/orfs/flow) |
| tclsh | the test of the pin-access check's Tcl configuration |
| OpenSTA and Yosys | the tests of the Liberty writer |
| liberty-parser | reading the kit's Liberty header and our Liberty files |
| Python 3.11 | the generator |
| GNU Make | the build |
| IHP SG13G2 kit | found under PDK_ROOT |

Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every check that failed is listed in signoff/pending, with its reason.

## Repository

| folder | holds |
|---|---|
| kiln_sync/ | the generator, and in kiln_sync/characterise the characteriser |
| cells/NAME/ | committed views of each cell: NAME.cdl, NAME.lef, NAME.v |
| lib/ | committed Liberty, one file a corner |
| benches/ | ngspice benches of the specification that `signoff run` runs |
| doc/ | generator and characterisation notes, the flexcell trial and design_review.rst |
| signoff/ | sign-off configuration and the pending list |
| tests/ | unit tests, with cases/ for inputs that the project writes and faults/ for fault patches (files from elsewhere go in fixtures/) |

The folder block/ (the read-out block's RTL, SDC and flow configuration) does not exist yet and comes with the block. GDS, extracted netlists, waveforms and routed results are built below build/ and are never committed.
