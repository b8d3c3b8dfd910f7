# gesteer

gesteer generates SiGe HBT current-mode logic (CML) cells for IHP SG13G2 from a few
parameters, with KLayout (klayout.db) and PCells of its own. Each cell is judged after
extraction by the `signoff` command: the kit's DRC and LVS, klayout-pex capacitance
extraction, and benches at the typical and slow corners.

## Use

    make            # builds the default library (library.toml): GDS, CDL, LEF, Verilog under build/
    make test       # the unit tests (pytest), the Liberty, then signoff run signoff/gesteer.toml

These two commands do all the set-up. `make test` installs what it needs on first use
(pytest, and the klayout-pex venv in build/kpex-venv through `make setup`). CI (`.ci/run`)
calls `make test`, prints signoff/pending and its own run time, and must end within 60 minutes
on 2 cores.

The project needs the `signoff` command on PATH: it is the project's sign-off tool. Only a
signoff run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in signoff/pending, the list of what the specification asks
and is not met yet.

Python is `$PYTHON_EXE` (3.11 with the klayout module) when set, else `python3`;
`make PYTHON=...` chooses another. The kit is `$PDK_ROOT/ihp-sg13g2`.

klayout-pex 0.6.12 needs Python 3.12 with its venv module. `make setup` takes `$KPEX_PYTHON`
when it is set, else the first `python3.12` on PATH that runs. A pyenv shim counts, run with a
pyenv version that holds python3.12. Without one, setup stops and says what to install.

## One cell from parameters

    python -m gesteer cell buf --nx 1 --itail 100u --swing 0.3 --load rppd --levels 1 --switch on
    python -m gesteer params buf --itail 200u     # checks and draws in memory, prints gs_buf_2
    python -m gesteer library mine.toml           # every cell of another library (make LIBRARY=mine.toml)

| parameter | values | default |
|---|---|---|
| type | bias, buf, mux2, dlat, ef, fill (built now); and2, xor2, mux4, dlatc, msff, div2 (planned) | — |
| nx | 1 .. 10 npn13G2 emitters of each switching pair | 1 |
| itail | 20 uA .. 1.2 mA x nx per tree in whole uA, the cell within 1.344 mA (the tile's rails) | 100u |
| swing | 200 .. 500 mV in whole mV, single-ended | 300m |
| load | rppd or rsil | rppd |
| levels | 1 or 2, as the type allows | by type |
| switch | on or off (the NMOS tree switch EN; off drops EN) | on |
| sites | fill only: width in sites of 0.48 um, 1 .. 64 | 1 |

gs_bias takes nx and load only, and a filler takes sites only. Their other parameters must be
left at the defaults.

Every tail current source mirrors the VB rail, which a gs_bias drives by abutment along the
row. One gs_bias may feed at most seven tails of 100 uA, 700 uA in all (gs_ef_1 has two),
because each tail's base current takes about 0.29 % off every tail current at ss, and seven
tails stay within 1.8 % of one (the design review, row CC-3). For a longer row, place another
gs_bias on the same VB for every seven tails more.

Keywords (type, load and switch) are lower case, as in the cell names, and any other case is
refused. Numbers are written in ASCII with an optional SI prefix (f, p, n, u, m or k,
case-sensitive) and unit, as 100u, 1.2m or 300mV. Micro is written u, and µ or digits of
other scripts are refused. Spaces may stand around a number and before its prefix (100 u).
In a library file nx, levels and sites are TOML integers (nx = 2), type, load and switch are
strings (switch = "on"), and itail and swing are numbers or strings with a prefix
(itail = "100u", swing = 0.3). A value of another TOML type is refused with a message that
names the file, the cell and the key.

Within these ranges every buf with rppd loads builds: every nx, both switch settings and every
swing from 200 to 500 mV, at every itail from 20 uA up to 1.2 mA x nx or the rails' 1.344 mA.
An rsil load is 7 ohm/sq, so it builds only where swing / itail is small enough, and in bands
where a wider resistor (every 300 uA, for its contacts' current) makes it longer:

| swing | rsil builds at itail |
|---|---|
| 200 mV | 181 uA .. 1.344 mA |
| 300 mV | 272 .. 300 uA, 347 uA .. 1.344 mA |
| 400 mV | 463 .. 600 uA, 709 .. 900 uA, 955 uA .. 1.344 mA |
| 500 mV | 579 .. 600 uA, 886 .. 900 uA, 1193 .. 1200 uA |

gs_bias builds with rppd at every nx, and not with rsil, whose reference resistor would need
81 segments. Above 163 uA the tree switch is drawn in fingers, and the CDL holds one device a
finger (MN1, MN2, ...), because the kit's KLayout LVS extracts each finger as a device. The
switch's keeper MK (Tree switch and keeper, below) grows longer as the current falls, and at
20 and 21 uA near 300 mV it makes gs_buf wider than its other devices need. doc/template.md
shows where it stands.

The cell is named `gs_<type>_<drive>`, where the drive is itail / 100 uA written with the
digits it needs and `p` for the point: gs_buf_1 (100 uA), gs_buf_0p5 (50 uA), gs_buf_1p01
(101 uA), gs_buf_10 (1 mA). Each parameter off its default adds a suffix, in this order:
`_x<nx>`, `_s<swing in mV>`, `_rsil`, `_l1` or `_l2` (a type with both heights), `_nosw`. A
1 mA buf on rsil is therefore gs_buf_10_rsil, and a 400 mV buf without its switch is
gs_buf_1_s400_nosw. gs_bias (gs_bias_rsil, gs_bias_x2) and `gs_fill_<sites>` keep their own
forms. Because itail is read in whole uA and swing in whole mV, and a finer value is refused,
two parameter sets never share a name. Cells of one library must still have distinct names.

`params`, `cell` and `library` run the same check before a file is written: the parameters,
then the circuit and the layout drawn in memory. A set that fails it is refused by all three
with the same message, exit 2 and no file. The message names the cell and the part that does
not fit, then what would fit: the itail next to yours that builds with your other values, and
each single change (nx 1, swing 300 mV, the other load, the switch off) that makes your set
build. For example, `params buf --itail 320u --load rsil` says that 347 uA builds and 346 uA
does not, and that 320 uA builds with rppd. The library command checks the parameters and
the name of every cell before it draws the first, and draws every cell in memory before it
writes a file. Cell types other than bias, buf, mux2, dlat, ef and fill are refused until
their circuits exist.

`cell` and `library` write the views to a temporary folder in OUT (`.build-` and a random
suffix) and move them into the kind folders of OUT/build/ once every view of every cell is
written. The move goes file by file, so the views of other cells from earlier runs stay. A
failure of any kind leaves OUT as it was, and the command ends with one line on stderr and
one of these exit codes:

| exit | meaning |
|---|---|
| 0 | done |
| 1 | a checked cell that the generator still could not build |
| 2 | bad input: a refused parameter, library file or cell |
| 3 | a file or folder that cannot be written or read, named in the message (`gesteer: cannot write OUT/build/gds/gs_buf_1.gds: Is a directory`) |

Every switching cell carries its own supply filter. Its loads hang from an inner node VCCI,
fed from VCC through Rf (an rppd that drops 50 mV at the cell's current) and held by Cf (a
cap_cmim over the cell, sized from the cell's estimated top rate). L1 levels are therefore
VCC - 50 mV high and VCC - 50 mV - swing low. Where the MIM needs more room than the devices,
the cell is drawn wider and the build prints a line that says so (gs_buf_1: 36.00 um, where
its devices need 30.24 um). A Cf larger than one MIM device may be (MIM.g) is drawn as
several cap_cmim side by side (CF1, CF2, ...). doc/template.md shows where Cf sits, how it is
split and where a block's power straps can still land.

## Signal levels

The outputs of gs_buf, gs_mux2 and gs_dlat hang from their load resistors, so they are at
level L1: VCC - 50 mV high and VCC - 50 mV - swing low. The lower pair of a two-level cell
sits one Vbe lower, at level L2, and its pins must be driven by the emitter-follower pair
gs_ef, which shifts an L1 pair down by about 0.8 V at tt and 0.7 V at ss. An L1 output on an
L2 pin would saturate the lower pair.

| pin | level | cells |
|---|---|---|
| A, B, D (inputs) | L1 | gs_buf, gs_mux2, gs_dlat, gs_ef |
| S, CK (inputs) | L2 | gs_mux2, gs_dlat |
| Y, Q (outputs) | L1 | gs_buf, gs_mux2, gs_dlat |
| Y (outputs) | L2 | gs_ef |
| EN | CMOS, 0 or 1.2 V | every switched cell |

`gesteer.levels.check` takes a netlist of cells with their pin tables and refuses an L1 output
on an L2 pin, an L2 output on an L1 pin, an input without a driver and a net with two drivers.
Every bench runs it on its own deck before the first simulation.

gs_dlat_1 is transparent while CK is high and holds while CK is low. With EN low its tree
carries only the keeper's trickle (below), both outputs go to VCC and the state is lost, so a
latch switched back on with CK low holds an unknown value. gs_ef_1 with EN low can still
source current but sinks only the trickle, so its outputs have no defined level. The logic
checks of both cells therefore hold EN high, and their benches judge EN low in the off run.

In KLayout's GUI the same cells are PCells of a library named gesteer. Start KLayout with

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -e -rm scripts/gesteer_pcells.py

and place gs_buf, gs_mux2, gs_dlat, gs_ef or gs_bias from the library browser. A PCell draws what
`python -m gesteer cell` draws for the same parameters.

## Tree switch and keeper

EN drives the tree switch MN, an sg13_lv_nmos at the foot of the tail. Beside it stands the
keeper MK, an sg13_lv_nmos whose gate and drain are on the switch's drain and whose source is
on VEE. With EN high the switch holds that node within a few tens of mV of VEE, and the keeper
carries nothing. With EN low the keeper holds the tree at a trickle of about 0.4 % of its tail
current (0.38 % at tt and 0.43 % at ss for gs_buf_1). The pair and the tail then stay near
their working levels, so the tail's Vce does not overshoot vce_max when EN rises again on a row
that has settled off. Without a keeper the tail's collector would float up towards the pair's
inputs while EN is low. MK is 0.15 um x 2 um at 100 uA. It is wider above 100 uA, in proportion
to the current, and longer below it, as (100 uA / itail)^1.25 (15 um at 20 uA), because its
current grows only as about (W/L)^0.6. A cell with the switch off has neither MN nor MK.

## Benches, reports and datasheets

Every cell with a bench is simulated by signoff on its klayout-pex netlist at tt (2.5 V,
25 C) and ss (2.375 V, 125 C, the kit's worst-case models), and at the supply points of the
project's own rows. The library's operating range is VCC from 2.375 V to 2.625 V (2.5 V
within 5 %) and 25 C to 125 C. The swing rows are not met at the low end of the supply
(2.375 V), as signoff/pending lists.

The benches are Python commands (benches/CELL.py) that print `name = value` lines. gs_buf_1
runs as stage 3 of a chain of five fed by one gs_bias, and the kit's sg13g2_buf_1 runs in the
same chain at 1.2 V for comparison. gs_mux2_1 and gs_dlat_1 are driven by two gs_buf_1 on each
L1 input and by two gs_buf_1 and a gs_ef_1 on their L2 pair, and each output is loaded by a
gs_buf_1. gs_ef_1 is driven by two gs_buf_1 and loaded by the S pair of a gs_mux2_1. The kit's
sg13g2_mux2_1 runs beside gs_mux2_1 at the same rate. Each of these benches also raises EN once
on its whole fixture after the fixture has settled off (from the DC point with EN low), from an
ideal 20 ps ramp and through the kit's sg13g2_buf_1, at VCC and at VCC + 5 %, and takes every
HBT and MOS of the cell into its soa and mos figures. benches/gs_mux2_1_settled.py checks
gs_mux2_1's Liberty select arc against runs from a select held since the DC point (row
gs_mux2_1_liberty_settled).

    signoff sim signoff/gesteer.toml gs_buf_1     # one bench at every corner, while you work
    make reports                                  # reports/CELL.csv from signoff's runs
    make datasheets                               # doc/datasheets/CELL.md and build/datasheets/CELL.pdf
    python -m gesteer.supply                      # the supply study, reports/supply.md
    python -m gesteer.crosscheck                  # second opinions on the figures, reports/checks.md

pytest runs each bench's own code on a stand-in for ngspice (tests/spice_stand_in.py), which
writes, counts and level-checks every deck and answers from a one-pole model of the cells.
Only signoff simulates the benches, in `make test`.

The datasheets hold the measured tables at both corners beside the kit's cell and, for the
cells with logic, a Timing section read from the Liberty. The PDF adds a
picture of the layout and the supply current of both cells at the same rate. The tables come
from the committed reports/CELL.csv and lib/, while the picture reads build/gds and the
supply current is a short local ngspice run on build/pex, so `make datasheets` builds and
extracts the library first (it needs `make setup` once, as `make pex` does).

## Liberty

lib/gesteer_tt.lib and lib/gesteer_ss.lib come from the project's own characteriser, which
simulates the same klayout-pex netlists and fixtures as signoff (doc/liberty.md gives the grids,
thresholds and conventions). The Verilog models take their specify delays from the tt file.
Both pins of every pair are timed, VCC, VEE and VB are pg_pin groups, and a tool reports the
EN-high leakage unless told otherwise. OpenROAD (with the LEF), OpenSTA and Yosys read the files
with no warning (tests/test_tool_reading.py).

    make liberty                                  # build/lib/gesteer_tt.lib and gesteer_ss.lib
    make lib                                      # the same, copied to lib/, then make again
    $PYTHON_EXE scripts/liberty_vs_kit.py         # delays beside the kit's cells at one load
    python -m gesteer.powercheck                  # report_power of a gs_buf_1 chain against ngspice

`make test` characterises again, and signoff's rebuilt check compares build/lib with lib/.

## Planted faults

signoff's faults check applies each patch of tests/faults/ to a copy of the project, rebuilds
the touched view with `make && make views` and expects lvs to fail. Each patch says in its
first lines that it is a deliberate test bug.

| fault | patch touches | caught by |
|---|---|---|
| buf_outputs_crossed | layout: Y_P and Y_N of gs_buf crossed | lvs of gs_buf_1 |
| buf_load_length | layout: every segment of gs_buf's RLN 1.5 % longer than its CDL | lvs of gs_buf_1 (5.31 against 5.23 um after the series merge) |
| mux2_cdl_data_select_swapped | CDL writer: A and S of gs_mux2 swapped | lvs of gs_mux2_1 |
| dlat_tail_cut | layout: gs_dlat's lower pair left off the tail's collector | lvs of gs_dlat_1 |

In `signoff run signoff/gesteer.toml` at commit f59d570 each fault failed lvs in its own cell
only.

## Budgets

CI must end within 60 minutes on 2 cores. Each row below is measured with the run named
under the table. A row whose work does not exist yet is marked so.

| work | bound | measured |
|---|---|---|
| `make setup` (klayout-pex venv, pytest) | 1 min | 44 s |
| pytest | 2 min | over: 162 s (1448 tests) |
| `make` (all views of the default library) | 2 min on 2 cores | 2.0 s (nine cells) |
| one cell's GDS, CDL, LEF and Verilog | 10 s | 1.2 s (gs_buf_1) |
| klayout-pex, every cell | 5 min on 2 cores | 67 s (five cells, `make pex` with its build) |
| klayout-pex, one cell | 30 s | 13.4 s (gs_buf_1) |
| block flows | 8 min on 2 cores | not built |
| one bench, one corner | 75 core-seconds | over: 206 core-seconds (gs_mux2_1, 17 ngspice runs), 160 (gs_dlat_1, 17 runs), 72 (gs_buf_1, 16 runs), 61 (gs_ef_1, 15 runs), 35 (gs_mux2_1_settled, 1 run) |
| characterisation of the library | 10 min on 2 cores (6 min for these four cells) | over: 689 s (four cells, tt and ss, 258 ngspice runs) |
| spec benches | 20 min on 2 cores | 917 s (five cells and the settled-select check at tt and ss, and gs_buf_1's and gs_bias's supply points) |
| the basic-cell tile's bench | 4 min on 2 cores | not built |
| signoff run, benches included | 30 min on 2 cores | 941 s |
| `.ci/run`, whole | 60 min on 2 cores | 1944 s |

The pytest, characterisation, spec bench, signoff and `.ci/run` rows come from `.ci/run` on a
clean clone of commit 9598371 on 2 cores (`taskset -c 0,1`, empty HOME, CI=true, nothing else
running), the characterisation and spec bench rows being the characteriser's and the spec
check's own times in that run, and the signoff row the time from the first file that signoff
wrote in build/signoff/gesteer to its report.json. The same run at commit 0862170, before the
characteriser took every edge from a settled state as well (76 ngspice runs), gave 124 s for
pytest, 485 s for the characterisation and 1752 s in all. The same work varies by 10 to 20 %
from run to run here. The set-up, `make`, one-cell and extraction rows come from a clean clone
of 59951fd on 2 cores (`taskset -c 2,3`, empty HOME), one command at a time: `make setup`,
`make`, `python -m gesteer cell buf`, `python -m gesteer.pex gs_buf_1` and `make pex`.

The bench row is the user time of `signoff sim signoff/gesteer.toml CELL` at 0862170
(`taskset -c 4,5`, a characterisation on four other cores) over the corners and points it
ran: two for each cell, and eight for gs_buf_1, whose own rows add six supply and temperature
points (576 core-seconds in all). Each switching bench's four EN-raise runs take 2 to 6 s each.
Earlier rows of this table had taken the benches on the schematics, before the layouts existed.

## Repository

    gesteer/            the Python package
      params.py         parameters, ranges, errors
      fit.py            the generator's check: each cell drawn in memory, and what would fit
      library.py        reads a library file (library.toml)
      design.py         sizing: load and reference resistors, degeneration, switch
      circuits/         one module per cell type: devices, sizes and nets from parameters
      cdl.py            CDL writer
      tech.py           SG13G2 layer names and numbers, the rules the generator uses
      template.py       the tile: site, height, rails, VB track, pin tracks
      wide_space.py     the space beside wide metal (M1.e, M1.f, Mn.e, Mn.f) as the rules read
      layout/           placement and routing of a circuit on the tile; kit device PCells
      pcells.py         the gesteer PCell library, usable in the KLayout GUI
      lef.py verilog.py LEF (from the GDS) and behavioural Verilog (from the cell type)
      build.py          the views under build/, moved into place once all are written
      __main__.py       the command line
      pex.py            klayout-pex extraction: build/pex/CELL.spice, the netlist signoff simulates
      spice.py          ngspice runs with the kit's models, one thread a run
      bench.py          parts shared by the benches: netlists, setups, limits
      measure.py        crossings, delays, ripple, device limits, fmax bisection
      levels.py         the level rule: which output may drive which input
      supply.py         the supply study
      crosscheck.py     second opinions on the bench figures
      powercheck.py     OpenSTA's report_power against ngspice
      datasheet.py      measured tables and datasheets
      characterise/     Liberty from ngspice runs on build/pex: arcs, latch constraints, power
      liberty.py        Liberty writer, reader and table lookup
    benches/            one bench a cell, run by signoff
    reports/            supply.md, checks.md and the measured tables (generated)
    library.toml        the default library: gs_bias, gs_buf_1, gs_mux2_1, gs_dlat_1, gs_ef_1,
                        gs_fill_1/2/4/8
    cells/ lef/ verilog/   committed views (generated; `make views` copies them from build/)
    lib/                the Liberty at tt and ss (generated; `make lib`)
    signoff/            gesteer.toml (the configuration), the locked limits and pending list
    scripts/            gesteer_pcells.py: the PCell library in KLayout's GUI;
                        second_review_dc.py: DC points of the review table's SR-1 and SR-3
                        bias_load.py: tail current against the tails on one gs_bias (CC-3)
                        liberty_vs_kit.py: Liberty delays beside the kit's cells
                        en_cycle.py: energy of an EN cycle, Liberty against ngspice
    doc/                template.md (the tile), liberty.md (the timing views),
                        design_review.rst (the review table),
                        datasheets/ (generated)
    tests/              pytest; tests/cases/ holds inputs written for the tests,
                        tests/fixtures/ files taken from tools, tests/faults/ the planted faults;
                        spice_stand_in.py answers the bench tests in place of ngspice
    Makefile, README.md, pyproject.toml, .ci/run
