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
gs_bias and the fillers have no output and no Liberty group. OpenROAD reads their LEF macros
without a Liberty cell and does not warn.

## Pins and levels

Each pin of a differential pair is a pin of its own. The function is written on the _P pins
(gs_mux2_1: `Y_P = (A_P & !S_P) | (B_P & S_P)`). In a netlist you must drive X_N with the
complement of X_P, as the cells' Verilog assumes.

| group | pins | read as 0 below | read as 1 above | range (tt) |
|---|---|---|---|---|
| cml_l1 | L1 inputs | VCC - 0.32 V | VCC - 0.08 V | VCC - 0.35 V to VCC - 0.05 V |
| cml_l2 | S of gs_mux2_1, CK of gs_dlat_1 | VCC - 1.07 V | VCC - 0.83 V | VCC - 1.10 V to VCC - 0.80 V |
| cmos | EN | 0.36 V | 0.84 V | 0 to 1.2 V |
| cml_l1_out | outputs of the switching cells | VCC - 0.32 V | VCC - 0.08 V | VCC - 0.35 V to VCC - 0.05 V |
| cml_l2_out | outputs of gs_ef_1 | VCC - 1.00 V | VCC - 0.88 V | VCC - 1.015 V to VCC - 0.865 V |

The input levels are the drive levels of signoff's configuration, and an input reads within a
tenth of its swing of each. The output levels are the configuration's highest 0 and lowest 1.

Because the pair always moves together, an edge of X_N is the opposite edge of X_P. Each _N
input therefore has the arcs of its _P partner with the opposite sense (positive_unate and
negative_unate swap, non_unate stays), and the same delay and transition tables. For example,
the negative_unate arc from A_N to Y_P of gs_buf_1 holds the cell_rise table of the arc from A_P,
since Y_P rises when A_P rises and A_N falls. The internal_power groups of the _N pins are
copies of their partners' groups. A path through either pin of a pair is timed, so a tool that
follows the _N net of a pair (a chain wired Y_N to A_N) sees the same delays as on the _P net.

## Supply and bias pins

Every cell has three pg_pin groups, and each signal pin names VCC as its related_power_pin and
VEE as its related_ground_pin. The voltages are given once, by voltage_map at the top of each
file.

| pin | pg_type | tt | ss | what it is |
|---|---|---|---|---|
| VCC | primary_power | 2.5 V | 2.375 V | the CML supply |
| VEE | primary_ground | 0 V | 0 V | ground and substrate |
| VB | pwell | 1.023 V | 0.921 V | the tail bias that the row's gs_bias sets |

VB is no supply and no signal. It carries only the base current of the tail transistors, and
its voltage is the mean that the characteriser's operating points read on the fixture's VB.
VB must be declared in the Liberty, because OpenROAD warns about a LEF pin that is neither a
Liberty pin nor a pg_pin (ORD-2001 when the Liberty is read first, ORD-2002 the other way).
As a signal pin it would need a direction and would differ from the Verilog modules, which
have no VB port. The pg_type pwell is the Liberty's kind of bias pin, a rail that sets the
devices' operating point and draws no supply current. OpenSTA reads it as a bias port, and
pwell also says that the rail is referred to the ground side, as VB is to VEE. OpenROAD,
OpenSTA and Yosys read the files with these groups and give no warning.

## Measurement

Every input edge is a straight ramp between the pin's drive levels, and both pins of a pair
move together. The index of input transition is the 20-80 % time of that ramp. The load is a
capacitor on each output pin of the pair. A delay runs from the input's 50 % point to the
output's 50 % point, and a transition is the output's 20-80 % time, both taken on the
output's own levels before the edge and at the end of its window. Each output pin is timed on
its own. On a data, select or clock edge the two pins of a pair move in opposite directions
between nearly the same levels, so the differential zero crossing that the benches time lies
between their two 50 % points. A tool times both pins of a pair into the next cell and takes
the later arrival, which therefore does not come before the crossing. The two pins can part
by tens of picoseconds. When S of gs_mux2_1 falls after a long hold at 1, for example, Y_N
rises on time and Y_P falls late, because the lower pair must first discharge the common
emitter of the data pair that was idle. An EN edge has no crossing, because only one pin
moves when EN rises and both rise to VCC when it falls.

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

Each arc's table holds the slowest of its side states and histories at each grid point. Apart
from the clock of gs_dlat_1 (below), every point starts from the DC operating point and
switches its pin twice, 1.5 ns apart (EN 2.5 ns). Each grid point and side state is run twice,
once with the pin raised first and once with it dropped first, so every edge is taken both from
a state held since the DC point and one spacing after the opposite edge. The history matters
where a pair carries no current. Its common emitter drifts up while it is idle, so an edge that
must turn it on again is slowest from the settled state. A select pin's arc (S of gs_mux2_1) is
non_unate and holds both output edges. EN arcs hold every state of the data inputs.

In the sweeps of the time held that were run (the opening of gs_dlat_1 and EN of gs_buf_1),
delay and transition changed monotonically between the two histories, so the tables hold for
an edge that follows the opposite edge of its pin by at least the spacing. EN edges closer
together give slower output transitions. At tt, 400 ps and 2 fF, Y_P of gs_buf_1 fell in
129 ps when EN rose 2.5 ns after it fell, and in 136 ps when it rose 1 ns after (ngspice at a
0.25 ps step on the extracted netlists of commit 963fc98, before the keeper).

The transient runs with gear integration, reltol 1e-4 and trtol 1, and steps of at most 10 ps,
ten points a run. The truncation error, not the step limit, sets the step on an edge. Against
runs of one point at a fixed 0.25 ps step, delays agreed within 0.25 ps and transitions within
0.6 ps on the points compared, and the latch's output move at a hold trial within 0.2 mV.

gs_dlat_1 is transparent while CK_P is high. Its CK_P arc is a rising_edge arc. The opening
edge is taken after the latch has stayed closed for 2 ns with D changed in between, and from a
latch closed since the DC point. A closed latch has two operating points, so Q_P and Q_N are
held (`.ic`) at the bit that D does not give while the operating point is found, and the
opening edge follows 1 ns after they are released. Closed, the data pair carries no current
and its emitter node drifts, so the opening delay changes with the time closed. At tt, 40 ps
and 2 fF, Q_P fell 54.0 ps after an opening that followed 2 ns closed and 66.9 ps after one
from the DC point, and it rose 46.1 and 43.0 ps. After only 0.4 ns closed, Q_P rose at most
1.0 ps later than after 2 ns (tt and ss, 40 ps, 2 fF). These figures come from ngspice at a
0.25 ps step on the extracted netlists of commit 963fc98, before the keeper. Setup and hold are taken against the
closing (falling) edge of CK_P by bisection to 0.47 ps, with the latch open since the DC
point. Setup is met when the new value is stored. Hold is met when the old value is kept and
neither output moves by half of the swing between its levels on the way.

CK_N has falling_edge arcs, the partners of the rising_edge arcs of CK_P. D_N has the setup and
hold of D_P against the same falling edge of CK_P, with the rise and fall tables swapped,
because a rise of D_N is a fall of D_P. No constraint is stated against CK_N, since it would
repeat each check at the same instant. A clock that reaches CK_P therefore times both data
pins. Every gesteer cell that drives a pair passes a clock from either of its inputs to both of
its outputs, so a clock created ahead of the cell that drives CK_P and CK_N reaches both. If
you create the clock on a port, use the port of CK_P. A clock created only on a port that drives
CK_N directly leaves D_P and D_N unchecked, and OpenSTA then times D through the latch as a
plain combinational path. OpenSTA names a path that starts at CK_N a "falling edge-triggered
flip-flop" startpoint, because the latch group names CK_P as its enable. The delay of that path
is the opening delay of the latch, the same as from CK_P.

Pin capacitance is the charge that each input source gives over an edge, less its settled
current, divided by the swing. It and the internal energy below are taken only on the points
that raise their pin first. Leakage is the power of the cell's own VCC current at an
operating point of each state (a zero-volt source in series with the cell's VCC, so the
fixture's gs_bias is not counted). With EN, the states are those of EN high and EN low,
and the section below says which of them the Liberty gives.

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

## Leakage and EN

A cell works with EN high, so the leakage that a tool takes by default is the EN-high value.
gs_buf_1 and gs_mux2_1 have a leakage_power group `when : "EN"` and a cell_leakage_power of the
same value. gs_dlat_1 and gs_ef_1 hold EN high in their logic and have one value, the mean over
their input states.

The Liberty has no leakage_power group for EN low. OpenSTA weighs each `when` group by the
probability that its condition holds, takes 0.5 for an input that nothing sets, and gives
cell_leakage_power the probability that is left after the groups with a positive value. With a
positive group for `!EN`, a cell whose EN is not set is reported at the mean of its on and off
values, which is half of its power. Without that group, OpenSTA reports the EN-high value
whatever EN is. These are the leakage figures of one gs_buf_1 from OpenSTA's report_power.

| EN in the design | report_power leakage, tt | report_power leakage, ss |
|---|---|---|
| not set | 250.3 uW | 204.6 uW |
| `set_case_analysis 1` | 250.3 uW | 204.6 uW |
| `set_case_analysis 0` | 250.3 uW (the EN-high value) | 204.6 uW (the EN-high value) |

The EN-low leakage is written in each cell with EN as the attribute en_low_leakage_power, in
the file's leakage unit (uW). The file declares it with `define`, and the tools do not use it.

| cell | EN low, tt (nW) | EN low, ss (nW) |
|---|---|---|
| gs_buf_1 | 940 | 879 |
| gs_mux2_1 | 938 | 876 |

Nearly all of it is the keeper's trickle, about 0.4 % of the tail current (README, Tree switch
and keeper).

In operation you must tie EN high. For timing and power, set EN to 1 (`set_case_analysis 1` on
the EN pins or on the net that drives them), so that the EN arcs do not enter the data paths. A
cell that you hold off with EN low is still reported at its EN-high leakage. To count it as
off, take the EN-low figure above in its place.

## Verilog

The Verilog models carry a specify block taken from lib/gesteer_tt.lib at an input transition of
40 ps (EN 100 ps) and 10 fF, the edge that a gs_buf_1 output gives into one input and a short
wire. The _N pins have their paths too (`(A_N => Y_P)`, and `(negedge CK_N => (Q_P : D_P))`
for gs_dlat_1), with the delays of their partners. gs_dlat_1 adds `$setuphold` against the
falling edge of CK_P at 40 ps for D_P and D_N. A cell that the Liberty does not hold (any cell
of a library other than the default) has no specify block.

## Beside the kit's cells

The delays below come from `$PYTHON_EXE scripts/liberty_vs_kit.py` at commit e892559, at an
input transition of 40 ps and 10 fF, the kit's cells from its typical 1.2 V, 25 C and slow
1.08 V, 125 C libraries. The gesteer delays are single-ended at a 0.3 V swing, and the kit's
are rail to rail.

| corner | arc | gesteer rise / fall (ps) | kit arc | kit rise / fall (ps) |
|---|---|---|---|---|
| tt | gs_buf_1 A_P to Y_P | 24.4 / 25.1 | sg13g2_buf_1 A to X | 85.3 / 84.0 |
| tt | gs_mux2_1 A_P to Y_P | 33.9 / 29.1 | sg13g2_mux2_1 A0 to X | 115.3 / 135.9 |
| tt | gs_mux2_1 S_P to Y_P | 46.2 / 71.4 | sg13g2_mux2_1 S to X | 152.5 / 174.3 |
| tt | gs_dlat_1 D_P to Q_P | 56.3 / 44.4 | sg13g2_dlhq_1 D to Q | 212.5 / 188.2 |
| tt | gs_dlat_1 CK_P to Q_P | 59.5 / 85.1 | sg13g2_dlhq_1 GATE to Q | 186.5 / 192.7 |
| ss | gs_buf_1 A_P to Y_P | 31.1 / 30.1 | sg13g2_buf_1 A to X | 126.8 / 125.2 |
| ss | gs_mux2_1 A_P to Y_P | 41.1 / 34.2 | sg13g2_mux2_1 A0 to X | 175.3 / 207.3 |
| ss | gs_mux2_1 S_P to Y_P | 58.9 / 89.0 | sg13g2_mux2_1 S to X | 234.4 / 268.0 |
| ss | gs_dlat_1 D_P to Q_P | 67.9 / 55.2 | sg13g2_dlhq_1 D to Q | 325.7 / 289.2 |
| ss | gs_dlat_1 CK_P to Q_P | 74.6 / 107.2 | sg13g2_dlhq_1 GATE to Q | 285.6 / 299.0 |

## Checks

signoff's liberty and arcs checks read both files and simulate again at one grid point and at
every sharp bend of each table, the latch's setup and hold, pin capacitance, leakage and
energy. signoff opens the latch after it has been closed for 4 ns, so it reads the falls of
CK to Q, which the tables take from a latch closed since the DC point, as too slow. signoff's
leakage sums every source that it drives, so the configuration's fixture gives gs_bias a
supply of its own (`vbiassup vccb VEE {vdd}`): the cell's leakage then leaves the bias cell
out, as the Liberty does, and every leakage item passes at tt and ss. A block's power adds
each gs_bias once. tests/test_liberty_figures.py also holds the leakage against Itail x VCC,
one delay against 0.69 RL CL and against the bench's delay, and one pin capacitance against
the netlist. The characteriser's own energy check compares the supply charge of every edge
with C dV.

Two checks run table points again from the characteriser's own fixtures. The spec row
gs_mux2_1_liberty_settled (benches/gs_mux2_1_settled.py) runs the S arc of gs_mux2_1 from a
select held since the DC point. tests/test_table_points.py runs every point that the
characteriser uses for each entry below, each alone at a fixed 0.25 ps step with reltol 1e-4,
and takes the slowest. Both hold the tables within 5 % or 2 ps.

| cell | arc and table | corner | input transition | load |
|---|---|---|---|---|
| gs_dlat_1 | CK_P to Q_P cell_rise | ss | 160 ps | 2 fF |
| gs_buf_1 | A_P to Y_P fall_transition | tt and ss | 40 ps | 10 fF |
| gs_buf_1 | EN to Y_P cell_rise, A at 0 | tt | 20 ps | 2 fF |
| gs_mux2_1 | S_P to Y_P fall_transition | tt and ss | 160 ps | 2 fF |
| gs_dlat_1 | CK_P to Q_P cell_fall | tt | 80 ps | 10 fF |
| gs_dlat_1 | hold of a falling D_P against CK_P | tt | 40 ps (D and CK) | 2 fF |

The hold passes when a trial 2 ps (or 5 % of the value, the greater) short of the table's value
fails the criterion above and one as far past it meets it.

`python -m gesteer.powercheck` compares OpenSTA's report_power with ngspice on two gs_buf_1
in a chain at tt. The data pair toggles at 1 GHz (2 transitions a ns, 20 ps edges) and EN is
held high. The second stage drives a third gs_buf_1 in ngspice and the Liberty's capacitance of
that cell's inputs in OpenSTA, as the first stage drives the second on both sides. gs_bias
and the load have supplies of their own, so neither side counts them. The tool's total must
lie within 10 % of the two stages' mean VCC power over the last 6 of 12 periods, with EN
unconstrained and with `set_case_analysis 1` on EN. OpenSTA 3.1.0 gives EN its default
activity of 0.1 transitions a ns at duty 0.5 in both cases, because case analysis does not
reach the activities. The figures below come from the command at commit aeda9ba (one ngspice
run, 3 s). The two stages' static power by hand is 2 x 100 uA x 2.5 V = 500 uW.

| EN | internal (uW) | switching (uW) | leakage (uW) | total (uW) | ngspice (uW) | error |
|---|---|---|---|---|---|---|
| unconstrained | -76.27 | 74.97 | 500.57 | 499.27 | 500.16 | -0.18 % |
| `set_case_analysis 1` | -76.27 | 74.97 | 500.57 | 499.27 | 500.16 | -0.18 % |

OpenSTA's own breakdown of the script (`sta::set_debug power 2`, at commit 4f3c241) showed the
data arcs' internal power cancelling their share of the switching power within 0.1 uW. The
other -2.3 uW came from the EN arcs at the tool's default activity. Before the leakage groups
were changed (see Leakage and EN), the case with EN unconstrained gave 247.88 uW, half of the
ngspice figure.

signoff's leakage items of gs_buf_1 and gs_mux2_1 compare the `when : "EN"` group with the
EN-high states and cell_leakage_power with that group. The EN-low figure is not simulated by
signoff, and tests/test_liberty_figures.py only holds it under 1 uW. tests/test_tool_reading.py
reads both files with OpenROAD (with the kit's tech LEF, the site LEF and every cell LEF, in
both orders), OpenSTA and Yosys, and fails on any warning or error line. It also times paths
through A_N and from CK_N in OpenSTA, checks that D_N has a setup check against CK_P, and holds
report_power's leakage of one gs_buf_1 within 1 % of the EN-high value with EN not set, at 1
and at 0.

The characterisation of the four cells at both corners is 258 ngspice runs, one thread each,
and took 689 s on 2 cores in `.ci/run` at commit 9598371 (README, Budgets).
