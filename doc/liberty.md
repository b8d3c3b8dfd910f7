# Liberty

The timing views lib/gesteer_tt.lib and lib/gesteer_ss.lib are written by the project's own
characteriser, `python -m gesteer.characterise`, from ngspice runs on the klayout-pex netlists
that signoff simulates (build/pex/CELL.spice, capacitance only). Each cell sits in the same
fixture as in signoff's checks: its own gs_bias on VB, VCC at the corner's supply and VEE at 0 V.
The tt library is at 2.5 V and 25 C with the kit's typical models. The ss library is at 2.375 V
and 125 C with mos_ss and the worst-case resistor, capacitor and HBT sections.

    make liberty      # build/lib/gesteer_tt.lib and gesteer_ss.lib
    make lib          # the same, copied to lib/, and the Verilog made again from them

The library holds every default cell with logic: gs_buf_1, gs_mux2_1, gs_dlat_1 and gs_ef_1.
gs_bias and the fillers have no output and no Liberty group.

## Pins and levels

Each pin of a differential pair is a pin of its own. The function is written on the _P pins
(gs_mux2_1: `Y_P = (A_P & !S_P) | (B_P & S_P)`), and every arc starts at a _P pin. The _N
pins carry their capacitance only. In a netlist you must drive X_N with the complement of X_P,
as the cells' Verilog assumes.

| group | pins | read as 0 below | read as 1 above | range (tt) |
|---|---|---|---|---|
| cml_l1 | L1 inputs | VCC - 0.32 V | VCC - 0.08 V | VCC - 0.35 V to VCC - 0.05 V |
| cml_l2 | S of gs_mux2_1, CK of gs_dlat_1 | VCC - 1.07 V | VCC - 0.83 V | VCC - 1.10 V to VCC - 0.80 V |
| cmos | EN | 0.36 V | 0.84 V | 0 to 1.2 V |
| cml_l1_out | outputs of the switching cells | VCC - 0.32 V | VCC - 0.08 V | VCC - 0.35 V to VCC - 0.05 V |
| cml_l2_out | outputs of gs_ef_1 | VCC - 1.00 V | VCC - 0.88 V | VCC - 1.015 V to VCC - 0.865 V |

The input levels are the drive levels of signoff's configuration, and an input reads within a
tenth of its swing of each. The output levels are the configuration's highest 0 and lowest 1.

## Measurement

Every input edge is a straight ramp between the pin's drive levels, and both pins of a pair
move together. The index of input transition is the 20-80 % time of that ramp. The load is a
capacitor on each output pin of the pair. A delay runs from the input's 50 % point to the
output's 50 % point, and a transition is the output's 20-80 % time, both taken on the
output's own levels before the edge and at the end of its window. This single-ended delay
lies close to the differential zero-crossing delay of the benches, because both pins of a pair
move at once.

| table | input transition | load on each output |
|---|---|---|
| delay and transition, data and clock pins | 10, 20, 40, 80, 160 ps | 2, 5, 10, 20, 40 fF |
| delay and transition, EN | 20, 50, 100, 200, 400 ps | 2, 5, 10, 20, 40 fF |
| setup and hold of gs_dlat_1 | 10, 40, 160 ps (D by CK) | 2 fF |

10 ps is a sharp edge from a lightly loaded cell. 160 ps is what a gs_buf_1 output gives with
about 40 fF on it. 40 fF is about five gs_buf_1 inputs and 100 um of Metal2, and past it the
load resistor's RC alone passes 120 ps at tt. The EN pins are driven from the kit's CMOS cells,
whose edges are slower. The ends of each index are the pins' max_transition and the outputs'
max_capacitance. Do not use the tables past them.

Each arc's table holds the slowest of its side states at each grid point. A select pin's arc
(S of gs_mux2_1) is non_unate and holds both output edges. EN arcs hold every state of the
data inputs.

gs_dlat_1 is transparent while CK_P is high. Its CK_P arc is a rising_edge arc, measured after
the latch has stayed closed for 2 ns with D changed in between. Closed, the data pair carries no
current and its emitter node drifts, so the opening delay grows with the time closed: at tt, CK
to Q_P falling took 48.3 ps after 0.4 ns closed and 54.0 ps after 2 ns in signoff's run (40 ps,
2 fF). Setup and
hold are taken against the closing (falling) edge of CK_P by bisection to 0.47 ps. Setup is
met when the new value is stored. Hold is met when the old value is kept and neither output
moves by half of the swing between its levels on the way.

Pin capacitance is the charge that each input source gives over an edge, less its settled
current, divided by the swing. Leakage is the power of the cell's own VCC current at an
operating point of each state (a zero-volt source in series with the cell's VCC, so the
fixture's gs_bias is not counted). For cells with EN it is given for EN high and EN low, and
cell_leakage_power is the EN-high value.

Internal energy is the supply's energy over an edge beyond the leakage, shared between the
outputs that switched, less 1/2 C x VCC^2 for each of them, where C is the load on the pin. A
power tool adds 1/2 C V^2 of switching energy for every output transition, rising or falling,
as if the supply charged the load. A CML output draws no such charge, because its tail
current is constant and only moves from one load resistor to the other. The data tables are
therefore close to -1/2 C x VCC^2 on both edges, and the negative internal power that a tool
reports cancels its switching power, which leaves the static power as the cell's real power.
EN is raised from the settled off state and dropped 2.5 ns later, and each edge is measured
over 2.5 ns. A cell that is off goes on drawing a small, falling current from VCC as its
nodes settle (433 nA 2.5 ns after EN falls, 3 nA after 200 ns), which that window leaves out.
An on and off cycle of EN in the tables therefore reads about 15 fJ under what a cell that
toggles EN draws. At tt, 100 ps and 10 fF the tables give -23.1 fJ with the tool's C V^2, and
the second of two cycles in ngspice gives -7.9 to -8.4 fJ with EN off for 2.5 to 200 ns
between them (`$PYTHON_EXE scripts/en_cycle.py` at commit 4f3c241).

## Verilog

The Verilog models carry a specify block taken from lib/gesteer_tt.lib at an input transition of
40 ps (EN 100 ps) and 10 fF, the edge that a gs_buf_1 output gives into one input and a short
wire. gs_dlat_1 adds `$setuphold` against the falling edge of CK_P at 40 ps on both pins. A
cell that the Liberty does not hold (any cell of a library other than the default) has no
specify block.

## Beside the kit's cells

The delays below come from `$PYTHON_EXE scripts/liberty_vs_kit.py` at commit 750db25, at an
input transition of 40 ps and 10 fF, the kit's cells from its typical 1.2 V, 25 C and slow
1.08 V, 125 C libraries. The gesteer delays are single-ended at a 0.3 V swing, and the kit's
are rail to rail.

| corner | arc | gesteer rise / fall (ps) | kit arc | kit rise / fall (ps) |
|---|---|---|---|---|
| tt | gs_buf_1 A_P to Y_P | 24.7 / 25.3 | sg13g2_buf_1 A to X | 85.3 / 84.0 |
| tt | gs_mux2_1 A_P to Y_P | 34.2 / 29.4 | sg13g2_mux2_1 A0 to X | 115.3 / 135.9 |
| tt | gs_mux2_1 S_P to Y_P | 46.5 / 64.2 | sg13g2_mux2_1 S to X | 152.5 / 174.3 |
| tt | gs_dlat_1 D_P to Q_P | 56.7 / 44.3 | sg13g2_dlhq_1 D to Q | 212.5 / 188.2 |
| tt | gs_dlat_1 CK_P to Q_P | 59.6 / 72.8 | sg13g2_dlhq_1 GATE to Q | 186.5 / 192.7 |
| ss | gs_buf_1 A_P to Y_P | 31.3 / 30.3 | sg13g2_buf_1 A to X | 126.8 / 125.2 |
| ss | gs_mux2_1 A_P to Y_P | 41.4 / 34.3 | sg13g2_mux2_1 A0 to X | 175.3 / 207.3 |
| ss | gs_mux2_1 S_P to Y_P | 59.2 / 80.6 | sg13g2_mux2_1 S to X | 234.4 / 268.0 |
| ss | gs_dlat_1 D_P to Q_P | 68.2 / 55.0 | sg13g2_dlhq_1 D to Q | 325.7 / 289.2 |
| ss | gs_dlat_1 CK_P to Q_P | 75.0 / 98.6 | sg13g2_dlhq_1 GATE to Q | 285.6 / 299.0 |

## Checks

signoff's liberty and arcs checks read both files and simulate again at one grid point and at
every sharp bend of each table, the latch's setup and hold, pin capacitance, leakage and
energy. signoff's leakage sums every source that it drives, so the configuration's fixture
gives gs_bias a supply of its own (`vbiassup vccb VEE {vdd}`): the cell's leakage then leaves
the bias cell out, as the Liberty does, and every leakage item passes at tt and ss. A block's
power adds each gs_bias once. tests/test_liberty_figures.py also holds the leakage against
Itail x VCC, one delay against 0.69 RL CL and against the bench's delay, and one pin
capacitance against the netlist. The characteriser's own energy check
compares the supply charge of every edge with C dV.

`python -m gesteer.powercheck` compares OpenSTA's report_power with ngspice on two gs_buf_1
in a chain at tt. The data pair toggles at 1 GHz (2 transitions a ns, 20 ps edges) and EN is
held high. The second stage drives a third gs_buf_1 in ngspice and the Liberty's capacitance of
that cell's inputs in OpenSTA, as the first stage drives the second on both sides. gs_bias
and the load have supplies of their own, so neither side counts them. The tool's total must
lie within 10 % of the two stages' mean VCC power over the last 6 of 12 periods, with EN
unconstrained and with `set_case_analysis 1` on EN. OpenSTA 3.1.0 gives EN its default
activity of 0.1 transitions a ns at duty 0.5 in both cases, because case analysis does not
reach the activities. With EN unconstrained it also weights the leakage of EN high and EN low
at that duty. The figures below come from the command at commit 4f3c241 (one ngspice run,
3 s).

| EN | internal (uW) | switching (uW) | leakage (uW) | total (uW) | ngspice (uW) | error |
|---|---|---|---|---|---|---|
| unconstrained | -77.37 | 74.97 | 250.29 | 247.88 | 500.16 | -50.4 % |
| `set_case_analysis 1` | -77.37 | 74.97 | 500.57 | 498.16 | 500.16 | -0.4 % |

OpenSTA's own breakdown of the same script (`sta::set_debug power 2`) shows the data arcs'
internal power (-70.4 uW) cancelling their share of the switching power within 0.1 uW. The
other -2.3 uW comes from the EN arcs at the tool's default activity. With EN
unconstrained the tool reports half the leakage, and tests/test_power.py lists that case as
an expected failure until the leakage groups give the on-state value.

The characterisation of the four cells at both corners is 76 ngspice runs, one thread each,
and took 303 s on 2 cores (`taskset -c 0,1 make lib` at commit 30829e9; the whole target with
its build and extraction took 355 s).
