Design review
=============

This table holds every finding of the reviews of the plan: the first review (DR rows), the
review of the next release, the naming rule and the budgets (NR rows), the second review's
four cases (SR rows), the supply-current case that the first benches found (RP-1) and the
review of the supply filter (SF rows), what the benches of the first two-level cells and the
follower found (CC rows), what the Liberty characterisation found (LB rows) and what a random
draw of 20 accepted parameter sets (seed 20261220) and the repairs after it found (RD rows).
The IN, PW and LT rows hold what a trial of the generator with about 35 bad inputs found, and
what OpenSTA, Yosys and OpenROAD made of the views: the command line and its inputs (IN), the
power that report_power gives (PW) and the Liberty as the tools read it (LT). EN-1 holds what
raising EN on a switched-off row found. Each row gives
the failing case, its severity, the fix or the reason for none, and the test or run that
covers the fix as far as it is built. Where the part is not built, the row says "open" and
names the row of ``signoff/pending`` that holds it.

A test named here runs in ``make check``. "signoff" means ``signoff run signoff/gesteer.toml``
as run by ``make test``. The DC points of SR-1 and SR-3 come from
``$PYTHON_EXE scripts/second_review_dc.py`` (ngspice, one ``op`` a point, schematics
``cells/gs_buf_1.cdl`` and ``cells/gs_bias.cdl`` at commit 3f50869, the kit's typical and
worst model sections), not from extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 28 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR-1
     - One VB serves every tail of a row, so one rule of V(Re) = 0.9 V saturates a two-level
       tail, and V(Re) = 0.15 V puts a single-level tail at 1.74 V (2.625 V, 125 C), over
       vce_max.
     - high
     - One V(Re) of 0.2 V for every tail (``V_RE`` in ``gesteer/design.py``); a single-level
       tree drops its spare Vbe in a diode-connected npn13G2 (QD); soa also at VCC + 5 %.
     - ``tests/test_cdl.py::test_buf_terminals_as_drawn``; signoff lvs of gs_buf_1; signoff
       spec rows ``gs_buf_1_soa`` and ``gs_buf_1_soa_hi`` (worst 0.74 and 0.80 at ss),
       ``gs_bias_soa`` and ``gs_bias_soa_hi``. The two-level tails (gs_mux2_1, gs_dlat_1) and
       the follower's sources (gs_ef_1, each with its diode QDP/QDN): signoff spec rows
       ``gs_mux2_1_soa_hi`` (0.76), ``gs_dlat_1_soa_hi`` (0.76) and ``gs_ef_1_soa_hi``
       (0.70), worst at tt, at commit f59d570.
   * - DR-2
     - A beta-helper reference makes Rref see VCC - 2 Vbe - V(Re): the swing moves +9 % from
       tt to ss.
     - high
     - Rref sees VCC - Vbe - V(Re); budget under 5 % from tt to ss; one gs_bias per at most
       seven tails of 100 uA (CC-3).
     - ``tests/test_cdl.py::test_bias``; signoff lvs of gs_bias. With the supply filter the
       swing moves 5.5 points from tt to ss on the extracted netlist (signoff spec
       ``gs_buf_1_swing``, -2.3 % to -7.8 %) and 5.2 % on the schematic
       (``reports/supply.md``), just over the 5 % budget, while Iref moves 12 %. Open: the
       budget, with SR-1's reference; the bias count per rail, ``gesteer:routed:run``.
   * - DR-3
     - rsil moves +50 % from tt to ss against rppd's +12 %; 3 kohm of rsil is 215 um long.
     - high
     - Rref of the load type; rsil only near 1 mA, in series segments; a resistor that does
       not fit is refused with its length.
     - ``tests/test_layout.py::test_load_past_its_segments_is_refused``,
       ``test_rsil_load_near_one_milliamp``; ``tests/test_params.py::test_bias_reference_resistor_must_fit``;
       rsil bufs from 181 uA (200 mV) build and
       pass the kit DRC and signoff's lvs (``reports/range.md``). Open: gs_bias with an rsil
       reference (81 segments) and the rsil swing's drift, ``gesteer:drc:gs_buf_10``.
   * - DR-4
     - A 0.84 um Metal1 rail carries 0.84 mA; gs_buf_10 alone draws 1 mA.
     - high
     - Rails 1.68 um at 0.8 mA/um; the cell current is bounded by the rails; Metal2 supply
       pins on high-current cells.
     - ``tests/test_params.py::test_cell_current_two_trees``,
       ``test_cell_current_one_tree_within_rail``;
       ``tests/test_layout.py::test_rails_and_vb_span_the_cell``; resistor widths from their
       current (``gesteer.design``). Open: Metal2 supply pins, ``gesteer:lef:gs_buf_10``;
       density per rail segment, ``gesteer:routed:run``; the cells' inner Metal1 wires and
       single vias, which carry more than the kit's limits above about 0.36 mA and are not
       checked.
   * - DR-5
     - 40 ngspice runs a bench and corner overrun the 60-minute CI limit eightfold.
     - high
     - About 13 runs a bench and corner; fmax by 6 bisection steps; a test counts the runs.
     - ``tests/test_bench.py::test_buf_bench_at_tt_counts_its_runs`` (12 runs, about 32 s a
       corner on one core).
   * - DR-6
     - Benches drove the L2 select of gs_mux2_1 from a gs_buf, saturating the lower pair.
     - high
     - L2 pins are driven through gs_ef; the bench writer uses the block's level check.
     - ``gesteer/levels.py``; ``tests/test_levels.py::test_l1_output_on_an_l2_pin_is_refused``,
       ``tests/test_tree2_bench.py`` and ``tests/test_ef_bench.py`` (a miswired deck is
       refused before any ngspice run); the benches of gs_mux2_1, gs_dlat_1 and gs_ef_1 in
       signoff.
   * - DR-7
     - A sequential cell with EN low forgets its state while its Verilog keeps it.
     - medium
     - The Verilog and datasheet say EN low loses the state; logic runs hold EN high.
     - ``verilog/gs_dlat_1.v`` (the state becomes x with EN low); the configuration's
       ``legal`` of gs_dlat_1; signoff logic of gs_dlat_1 at tt and ss; the bench's off run
       (``gs_dlat_1_off``, 0.084 % at ss).
   * - DR-8
     - An NMOS select between pair emitters and a shared tail never turns on from 1.2 V and
       sees Vgd over 1.65 V.
     - high
     - One switched tail source per input pair, the NMOS at the foot; the mos row.
     - ``tests/test_cdl.py::test_buf_terminals_as_drawn`` (MN at gs_buf_1's foot); signoff
       spec row ``gs_buf_1_mos`` (0.73). Open: ``gesteer:lvs:gs_mux4_1``.
   * - DR-9
     - A 0.15 V swing leaves 1.34 % in the off side at 125 C.
     - medium
     - Swing 0.2 to 0.5 V.
     - ``tests/test_params.py::test_swing_accepted``, ``test_swing_refused``; signoff spec row
       ``gs_buf_1_off`` (0.0008 % at ss); ``gs_mux2_1_off`` (0.056 % at ss, the unselected
       pair's current over the tail's).
   * - DR-10
     - At 3.5 mA per emitter the collector resistance saturates the upper pair.
     - medium
     - At most 1.2 mA per emitter, to be confirmed by a DC run of the upper pair's Vbc.
     - ``tests/test_params.py::test_itail_per_emitter_limit``. Open: the DC run,
       ``gesteer:spec:gs_mux2_1_*``.
   * - DR-11
     - A CML latch's switching energy is lost against its static current in signoff's
       energy comparison.
     - medium
     - signoff's energy items pass for every cell at tt and ss, but on the load's term
       alone: it subtracts C x VCC^2 for each rising output (25.0 fJ for gs_buf_1 at 2 fF,
       where it read -25.04 fJ), and the cell's own net supply energy of an edge (under
       0.7 fJ at tt) is below what its comparison resolves. No 'tool:' row, because no item
       fails. The characteriser's own energy check (``gesteer/characterise/energy.py``)
       compares the supply charge of every edge with C dV and stands in for the cell's part.
     - signoff arcs (energy items); ``tests/test_liberty_figures.py``; the energy check in
       every ``make liberty``.
   * - NR-1
     - A kit CMOS row beside a CML row shorts VCC to VDD or covers the kit's pins with VEE.
     - high
     - The latch row and decoder form one CMOS macro, placed with a 2 um halo.
     - Open: ``gesteer:drc:gs_basic_1``.
   * - NR-2
     - A transistor-level bench of the basic-cell tile costs 39 minutes on 2 cores.
     - high
     - Ideal EN and On sources for a fixed word list; the decoder at gate level; one serial
       load a corner.
     - Open: ``gesteer:spec:gs_basic_1_*``.
   * - NR-3
     - The budget rows summed to 59 minutes before setup, pytest, extraction and the flows.
     - high
     - Rows for every part of CI, each measured and kept in the README with its run.
     - The README's budget table (measured rows for setup, pytest, ``make``, extraction,
       signoff and CI). Open: the bench, characterisation and flow rows, which nothing
       runs yet.
   * - NR-4
     - The tree switch's drop moves with its gate: 33.9 mV (tt) to 53.1 mV (ss, 1.08 V) at
       100 uA, moving a tail -3.3 % and the low-VCC swing past -10 %.
     - high
     - Every tree switch sized for at most 10 mV at ss with its gate at 1.08 V; the tile's
       VDD named in its signoff entry (1.2 V).
     - gs_basic_1's entry in ``signoff/gesteer.toml`` sets VDD to 1.2 V. Open: gs_buf_1's
       switch is still 2 um per 100 uA (``SWITCH_W`` in ``gesteer/design.py``), which drops
       34 mV at tt and 53 mV at ss with 1.08 V on its gate (``reports/supply.md``), held by
       ``gesteer:spec:gs_basic_1_*``.
   * - NR-5
     - 20 and 50 uA are both named gs_buf_0; 100.4 uA takes the default cell's name.
     - medium
     - itail in whole uA and swing in whole mV; the drive written with the digits it needs.
     - ``tests/test_params.py`` (the naming examples, the suffix order, whole uA and mV at
       and just past each step, and a grid of 24,300 sets in which no two accepted sets share
       a name); ``tests/test_library.py::test_duplicate_names``.
   * - SR-1
     - The swing follows VCC: -9.3 % at 2.375 V, 25 C to +7.6 % at 2.625 V, 125 C, 0.7 %
       inside the row before extraction.
     - medium
     - None yet: a reference across Rref that does not follow VCC is not designed. The two
       supply ends are rows of the configuration.
     - signoff spec rows ``gs_buf_1_swing_vcc_hi`` (+6.7 %) and ``gs_buf_1_swing_vcc_lo``
       on the extracted netlist. Open: the low end is -10.02 % at ss, 2.375 V, 25 C since the
       supply filter, ``gesteer:spec:gs_buf_1_swing_vcc_lo``.
   * - SR-2
     - gs_dlatc_1 may lose its cleared state when clear is released.
     - medium
     - The latch tree turns on before the clear tree turns off; its logic releases clear
       during hold with the worst skew.
     - Open: ``gesteer:logic:gs_dlatc_1/*``.
   * - SR-3
     - A switched-off single-level tail with an rppd series element sees over 1.6 V.
     - low
     - The series element is a diode-connected npn13G2. The worst switched-off case is EN
       rising on a settled-off row (EN-1).
     - signoff spec rows ``gs_buf_1_soa_vcc_hi`` (0.86) and ``gs_bias_soa_vcc_hi`` (0.50),
       EN high, low and rising.
   * - SR-4
     - VB breaks at every placement gap.
     - high
     - Fillers gs_fill_1, 2, 4 and 8 carry VCC, VEE, VB and the ties.
     - signoff drc, abutment, lvs and lef of the fillers. Open: filling every gap and the
       bias count per VB segment, ``gesteer:routed:run``.
   * - RP-1
     - gs_buf_1's VCC current swings 51 % (tt) and 44 % (ss) of its mean at its top rate,
       against 5 %. The charge of the pair's common-emitter and tail nodes returns through
       the loads at every crossing.
     - high
     - The supply filter: the loads on VCCI, Rf of 500 ohm from VCC, Cf of 0.64 pF of
       cap_cmim over the cell. gs_buf_1 is drawn 36.00 um wide (544 um2) for its MIM,
       where its devices need 30.24 um.
     - signoff spec row ``gs_buf_1_ripple`` (1.92 % at tt and ss); the ripple against a
       schematic run with ideal Rf and Cf, 1.917 % against 1.949 % (``reports/checks.md``).
   * - SF-1
     - The configuration's levels put a filtered cell's high output below "lowest 1".
     - high
     - Every L1 level is written from VCC - Vf (Vf = 50 mV): inputs at VCC - 0.05 V and
       VCC - 0.35 V, outputs read 1 above VCC - 0.08 V and 0 below VCC - 0.32 V.
     - signoff logic of gs_buf_1 at tt and ss. The low output at ss keeps 2.6 mV of margin
       (2.0524 V against 2.055 V in the bench's DC run).
   * - SF-2
     - klayout-pex's schematic reader drops ``XCF ... cap_cmim``, and without black-boxing
       the MIM becomes plate capacitance with no corner.
     - medium
     - cap_cmim is written with the letter C for klayout-pex, which runs with the MIM
       black-boxed; a device count against the schematic catches a MIM lost to plates.
     - ``tests/test_pex.py`` (a cmim cell extracted with and without black-boxing); signoff
       pex and lvs of gs_buf_1.
   * - SF-3
     - A MOS capacitor from VCCI to VEE would see 2.45 V, over the 1.65 V of the mos row.
     - medium
     - No MOS capacitor: Cf is a cap_cmim.
     - ``tests/test_cdl.py::test_buf_terminals_as_drawn``; signoff spec row ``gs_buf_1_mos``
       (0.73).
   * - SF-4
     - A fixed Rf Cf of 0.25 ns makes a 1 mA cell's Cf 5 to 10 pF.
     - high
     - Cf is sized from each cell's own top rate (``gesteer.design.filter_sizes``); a cell
       whose MIM does not fit its devices' footprint is drawn wider and the build says so.
     - ``tests/test_layout.py`` (the width set by the devices at one current and by the MIM
       just past it). Open: no 1 mA cell builds yet, ``gesteer:drc:gs_buf_10``.
   * - SF-5
     - At a fixed Rf Cf the ripple falls as 1/f, so a slow cell needs more.
     - medium
     - Rf Cf = 2 GHz ns over the top rate by the hand model, and at least 0.8; the bench's
       ripple decides.
     - ``tests/test_cdl.py::test_buf_sizes`` (Cf of gs_buf_1 from its estimated 6.24 GHz);
       signoff spec row ``gs_buf_1_ripple``.
   * - CC-1
     - A follower's supply ripple does not fall below its top rate: gs_ef_1 shows 3.07 %
       at 1 GHz and 1.15 % at its fmax of 9.4 GHz (tt, extracted), and on the schematic
       2.0 to 2.1 % from 0.25 to 3 GHz. The ripple row is judged at fmax only, so it
       understates a follower's worst by about 2.5 times.
     - medium
     - Cf of gs_ef_1 keeps the rule of SF-5 (Rf Cf 0.32 ns, 1.29 pF, the cell 68.16 um wide);
       its flat ripple of about 0.67 % ns / (Rf Cf) stays under 5 % at every rate. The bench
       also prints ``ripple_1g_pct``.
     - signoff spec row ``gs_ef_1_ripple`` (1.15 % at tt); the bench's ``ripple_1g_pct``
       (3.07 % at tt, 2.76 % at ss) at commit f59d570. Not judged by a row.
   * - CC-2
     - gs_ef_1 with EN low: the sources carry no current, but a follower still sources. The
       logic check's pulls took an output to 2.499 V (up) and 1.658 V (down) at tt, neither
       a level nor a float, against a model that said z.
     - low
     - The configuration's ``legal`` holds EN high for gs_ef_1, as for a latch; the Verilog
       models EN low as not driven; the off bench judges EN low.
     - signoff logic of gs_ef_1 at tt and ss; spec row ``gs_ef_1_off`` (0.42 % at ss, the
       keeper's trickle).
   * - CC-3
     - The benches of the two-level cells hang every driver's tail on one gs_bias (ten tails
       for gs_mux2_1, sixteen in gs_dlat_1's DC deck). Each gs_buf_1 tail takes about 0.29 %
       of the tail current at ss (86.77 uA with one tail, 84.50 uA with ten, from
       ``scripts/bias_load.py --corner ss`` on build/pex of commit 092df86), so the swing rows
       at ss read about 2.6 % (mux2) and 4.4 % (dlat) lower than with one tail a gs_bias.
     - medium
     - None in the benches, which stay on the pessimistic side. One gs_bias feeds at most
       seven tails of 100 uA (the gs_bias datasheet); seven stay within 1.8 % of one at ss.
     - Open: ``gesteer:spec:gs_mux2_1_swing`` (-10.43 % at ss) and
       ``gesteer:spec:gs_dlat_1_swing`` (-12.81 % at ss), whose main cause is SR-1;
       ``gesteer:routed:run`` for the bias count.
   * - LB-1
     - signoff's leakage sums every source of its deck, the fixture's gs_bias included: at tt
       it reads 506.4 uW for gs_buf_1 with EN high and 255.7 uW with EN low, where the cell's
       own VCC source gives 250.3 uW and 109 pW.
     - low
     - The Liberty keeps the cell's own supply (a zero-volt source in series with its VCC),
       because a block has one gs_bias per many tails. The reading of signoff was wrong: it
       counts the sources that it drives, and the fixture hung gs_bias on the cell's VCC.
       The fixture now gives gs_bias a supply of its own (RD-3).
     - signoff arcs (leakage items of the four cells) at tt and ss;
       ``tests/test_liberty_figures.py`` compares each with Itail x VCC.
   * - LB-2
     - gs_dlat_1's opening delay (CK_P rising to Q) grows with the time the latch stayed
       closed, because the data pair carries no current and its emitter node drifts. With
       0.4 ns closed the table read 48.3 ps where signoff's run, 2 ns closed, gave 54.0 ps
       (tt, 40 ps, 2 fF), over its 5 %.
     - medium
     - The characteriser opens the latch after 2 ns closed and from a latch closed since the
       DC point, and the table keeps the slower (LB-5).
     - signoff arcs of gs_dlat_1 (CK_P to Q_P and Q_N) at tt and ss, but for the falls that
       signoff opens after 4 ns closed (``tool:`` rows of ``signoff/pending``).
   * - LB-3
     - A hold search that judges only the stored bit puts gs_dlat_1's hold 15 to 35 ps too
       early: signoff found an output that should stand moving by 62 to 65 % of its swing.
     - medium
     - Hold is met only when the old value is kept and neither output moves by half of the
       swing between the configured output levels.
     - signoff arcs (hold items) of gs_dlat_1 at tt and ss;
       ``tests/test_characterise.py`` (glitch just under and over the bound).
   * - LB-4
     - After EN falls the tail turns off slowly and the outputs creep towards VCC, so a
       1.5 ns window read gs_buf_1's EN to Y_P rise at ss as 321.7 ps against signoff's
       339.6 ps (-5.3 %).
     - low
     - EN edges are 2.5 ns apart in the characterisation.
     - signoff arcs of gs_buf_1 and gs_mux2_1 (EN items) at tt and ss.
   * - RD-1
     - A tree switch above 163 uA is drawn in fingers, and the CDL held one ``ng=8`` device.
       The kit's KLayout LVS in klayout-pex extracts each finger as a device and does not
       combine them, so gs_buf_1p64, gs_buf_10 and 4 more of the 20 drawn sets could not be
       extracted, benched or characterised.
     - high
     - The CDL writes one device a finger (MN1, MN2, ...) of the finger's width. signoff's
       lvs of gs_buf_1p64 and gs_buf_10 passed on a scratch configuration (11 and 17
       devices); it is not in CI, because neither cell is in the default library.
     - ``tests/test_cdl.py::test_switch_in_fingers`` and
       ``::test_switch_of_a_1ma_buf_is_eight_cards_of_the_whole_width``;
       ``tests/test_pex.py::test_kpex_extracts_a_switch_in_fingers`` (gs_buf_1p64 and
       gs_buf_10 built and extracted).
   * - RD-2
     - gs_ef_0p26_x6_s443 fails MIM.g: its Cf is one cap_cmim of 546.92 x 13.32 um, over the
       5625 um2 that one MIM device may have, and ``params`` accepted it.
     - high
     - A Cf over MIM.g is drawn as the fewest cap_cmim side by side (CF1, CF2, ...), each
       within MIM.g, 1.76 um apart for TM1.b, their top plates joined on TopMetal1 and each
       bottom plate with its own stacks to VEE. The largest Cf of the ranges
       (gs_ef_6p72_x10_s500, 21.09 pF) takes three devices in a cell 1062.72 um wide. A cell
       with one device is drawn byte for byte as before.
     - ``tests/test_mim.py``: ``test_just_past_the_limit_is_two_devices``,
       ``test_largest_cf_of_the_ranges`` and ``test_split_cf_is_drawn_and_clean_in_the_kit_drc``
       (the kit's DRC on the cell just past the limit, the largest and gs_ef_0p26_x6_s443).
   * - RD-3
     - The four leakage rows of signoff/pending blamed signoff, wrongly (LB-1).
     - medium
     - The configuration's fixture feeds gs_bias from a source of its own at the corner's
       supply. The Liberty made with it differs from the earlier one by at most 0.005 % of a
       timing or capacitance value and 0.11 % of the largest entry of an internal-power
       table, and not at all in leakage.
     - signoff arcs (every leakage item of gs_buf_1, gs_mux2_1, gs_dlat_1 and gs_ef_1 at tt
       and ss); the four rows are gone from signoff/pending.
   * - RD-4
     - gesteer/pex.py named the Python 3.12 of one machine for the klayout-pex venv.
     - medium
     - ``make setup`` takes ``KPEX_PYTHON``, else the first ``python3.12`` on PATH that runs
       as Python 3.12, a pyenv shim with the version that holds it included. Without one it
       stops and says what to install.
     - ``tests/test_pex.py`` (``test_kpex_python_*``, ``test_first_python312_on_path_that_runs``,
       ``test_pyenv_shim_runs_with_the_version_that_holds_python312``,
       ``test_no_python312_on_path_says_what_to_install`` and the tests beside them).
   * - RD-5
     - pytest took 296 s on 2 cores against its 2-minute budget, because four whole benches
       ran inside it only to hold their run counts.
     - medium
     - The bench tests run each bench's own code on a stand-in for ngspice that writes,
       counts and level-checks every deck and answers from a one-pole model. The simulated
       figures are judged by signoff's spec rows in ``make test``. The klayout-pex runs and
       the kit DRC of the split cells start with the session and run beside the other tests.
     - ``tests/test_spice_stand_in.py``; the bench tests in ``tests/test_bench.py``,
       ``tests/test_tree2_bench.py`` and ``tests/test_ef_bench.py``; the README's pytest row.
   * - RD-6
     - klayout-pex writes the devices and coupling capacitors of a cell in an order that
       changes from run to run. In one order gs_ef_1's DC deck at ss found no operating point
       with the follower's sources off, so its bench failed at ss.
     - high
     - The extracted netlist is written with its devices sorted and its capacitors numbered
       in order of their nets, so an extraction gives the same file every run. The follower's
       DC deck adds a 1e16 ohm shunt on every node, which moves no printed figure by more
       than 2e-6.
     - ``tests/test_pex.py::test_rewrite_is_the_same_whatever_the_order_klayout_pex_writes``;
       ``tests/test_ef_bench.py::test_bench_at_tt_on_the_schematic_counts_its_runs`` (the
       shunt in the DC deck); signoff spec rows of gs_ef_1 at ss.
   * - IN-1
     - A new user's trial of the command line: an existing file given as ``--out``, a folder
       under a file, a name over NAME_MAX or a folder that cannot be written ended in a
       Python traceback and exit 1.
     - medium
     - Every OSError of ``cell`` and ``library`` ends in one line on stderr,
       ``gesteer: cannot write PATH: reason``, and exit 3. Exit 2 stays bad input, and exit 1
       a checked cell that the generator still could not build. A file that the check cannot
       read gives ``cannot read`` and exit 3 too.
     - ``tests/test_cli.py::test_existing_file_as_out``,
       ``::test_out_under_an_existing_file``, ``::test_folder_name_at_and_past_name_max``,
       ``::test_existing_file_as_out_as_a_command`` and
       ``::test_file_that_the_check_cannot_read``.
   * - IN-2
     - A library whose one view could not be written left the views of the cells before it
       (12 files in that trial), and a cell left the views written before the error.
     - medium
     - The views go to a temporary folder in OUT and are moved into the kind folders of
       OUT/build/ once every view of every cell is written, file by file, so the views of
       other cells stay. A move that fails puts back every file it moved. The default
       library is built byte for byte as before (``diff -r`` of two builds).
     - ``tests/test_cli.py::test_view_that_cannot_be_written_in_a_library``,
       ``::test_view_that_cannot_be_written_keeps_earlier_views``,
       ``::test_view_that_cannot_be_moved_into_place``,
       ``::test_cell_that_does_not_build_leaves_nothing``,
       ``::test_interrupt_leaves_nothing`` and ``::test_library_merges_with_earlier_views``.
   * - IN-3
     - A library file took values of any TOML type: ``nx = "1"`` was read as 1, and
       ``switch = true`` was taken although the README gives on and off.
     - low
     - nx, levels and sites must be TOML integers, type, load and switch strings, and itail
       and swing numbers or strings with an SI prefix. The message names the file, the cell
       and the key, and says what to write (``nx "1" is a string; write nx = 1``).
     - ``tests/test_library.py::test_value_of_the_wrong_toml_type``,
       ``::test_type_of_the_wrong_toml_type``, ``::test_sites_of_the_wrong_toml_type`` and
       ``::test_every_documented_form_is_taken``.
   * - IN-4
     - Numbers took characters other than ASCII: ``--nx ٣`` built gs_buf_1_x3, and µ was read
       as micro. ``--nx ³``, ``--nx +-3``, ``--itail 1e9999999999u`` and an nx of 5000
       digits ended in a traceback.
     - medium
     - A number is ASCII digits with an optional sign, point and exponent, then an optional
       SI prefix and unit. Spaces may stand around it and before the prefix, and any other
       white space is refused. µ (and Greek mu) is refused with the same value written with
       u. A value too large for a float is refused as not finite.
     - ``tests/test_params.py::test_itail_not_in_ascii``,
       ``::test_last_ascii_character_is_no_number``, ``::test_micro_is_written_u``,
       ``::test_nx_not_in_ascii``, ``::test_nx_garbled``, ``::test_nx_with_too_many_digits``,
       ``::test_itail_too_large_for_a_float``,
       ``::test_itail_spaces_around_and_before_the_prefix`` and ``::test_itail_refused_forms``.
   * - IN-5
     - Keywords followed no one rule on case: ``--switch ON`` was taken, while ``--type BUF``
       and ``--load RPPD`` were refused.
     - low
     - type, load and switch are lower case, as in the cell names, on the command line and in
       a library file alike. A word that differs from a keyword in case only is refused with
       ``(keywords are lower case)`` at the end of the message.
     - ``tests/test_params.py::test_keywords_in_another_case_are_refused``,
       ``::test_case_rule_message_in_full``, ``::test_other_words_get_no_case_note``,
       ``::test_switch_refused`` and ``::test_cli_type_in_upper_case_exits_2``;
       ``tests/test_library.py::test_toml_strings_follow_the_command_line_rules`` and
       ``::test_type_in_upper_case_in_a_library``.
   * - IN-6
     - A library of 200 cells whose last cell was out of range was refused only after every
       cell before it had been drawn in memory (11 s in that trial, 7.2 s here).
     - low
     - The library checks the parameters, TOML types and names of every cell first, and
       draws each cell in memory only then. The same file is now refused in 0.12 s. The fit
       of gs_bias's reference resistor is part of the second pass (IN-7).
     - ``tests/test_library.py::test_bad_last_cell_is_refused_before_any_drawing`` (no
       circuit made and no layout drawn), ``::test_refusal_before_drawing_comes_first`` and
       ``::test_drawing_check_runs_after_every_cell_passed``.
   * - IN-7
     - 12 modules imported one another: gesteer/params.py imported the layout, the circuits,
       the Verilog writer and the sizing for its check in memory, gesteer/design.py imported
       params, and the modules of gesteer/circuits/ imported the package that imports them.
     - medium
     - The check in memory and the fit of gs_bias's reference resistor are in
       gesteer/fit.py, above params, which imports none of the modules that draw. Device,
       Circuit and TERMINALS are in gesteer/circuits/netlist.py. Messages are the same as
       before.
     - ``tests/test_imports.py::test_package_has_no_import_circle``, which failed at commit
       6353280 naming the 12 modules, and the finder's own tests beside it.
   * - IN-8
     - The generated header of the site LEF cited a section of the plan.
     - low
     - The header names only the generator. lef/gesteer_site.lef is built again, and no other
       committed view changed.
     - ``tests/test_lef.py::test_site_lef_header_cites_no_document``.
   * - PW-1
     - report_power of two gs_buf_1 in a chain gave -127 uW of internal power against
       +109 uW of switching power, so its total fell under the static power.
     - medium
     - A CML edge draws no charge from VCC, so the internal power must cancel the
       1/2 C V^2 a transition that the tool books as switching power. The data tables did:
       in the chain at 1 GHz their internal power is within 0.1 uW of their switching power.
       The excess comes from the EN arcs, to which OpenSTA 3.1.0 gives its default 0.1
       transitions a ns even under ``set_case_analysis``, and whose on and off cycle reads
       about 15 fJ under a cell that toggles EN, because the 2.5 ns window leaves out the
       slow settling of the off state (-2.3 uW in the chain). Each entry now takes
       1/2 C V^2 off every output edge instead of C V^2 off the rising one, which leaves
       the tool's sums as they were. The EN window stays, because signoff measures EN
       cycles the same way.
     - ``tests/test_power.py::test_report_power_total_within_ten_percent_of_ngspice``
       (-0.4 % with EN held high); ``tests/test_characterise.py::test_measure_one_point``;
       signoff arcs (energy items of the four cells at tt and ss).
   * - PW-2
     - No check compared report_power with a simulation, so neither the sign of the internal
       power nor the halved leakage with EN unconstrained was caught.
     - medium
     - ``python -m gesteer.powercheck`` compares the tool's total for the chain with the
       two stages' VCC power in ngspice within 10 %, with EN unconstrained and with
       ``set_case_analysis 1`` on EN. Both cases give -0.18 % at commit aeda9ba, once the
       leakage groups report the on-state leakage (LT-4).
     - ``tests/test_power.py`` (the parser, the 10 % band, a missing ``sta`` and the chain
       end to end in both cases).
   * - LT-1
     - The Liberty did not declare VB, so OpenROAD warned about the LEF pin VB of every cell:
       ORD-2001 with the Liberty read first, ORD-2002 with the LEF read first.
     - medium
     - VB is a pg_pin of pg_type pwell, the Liberty's kind of bias rail, with a voltage_map
       entry of its own (the mean VB of the characteriser's operating points). It is no
       signal pin, so the Verilog modules keep their ports. gs_bias and the fillers have no
       Liberty cell, and OpenROAD does not warn about them.
     - ``tests/test_tool_reading.py::test_openroad_reads_lef_and_liberty`` (both files, both
       orders); signoff liberty.
   * - LT-2
     - The cells had no pg_pin groups, so a tool could not tell VCC and VEE from the signals
       or find the supply of a pin.
     - medium
     - Each cell has the pg_pin groups VCC (primary_power) and VEE (primary_ground),
       voltage_map gives each corner's supply, and every signal pin names them as its
       related_power_pin and related_ground_pin.
     - ``tests/test_characterise.py::test_view_writes_a_liberty_the_reader_takes``;
       ``tests/test_tool_reading.py::test_opensta_reads_liberty`` and
       ``test_yosys_reads_liberty``; signoff liberty (pins, and voltage_map against the
       fixture's supplies).
   * - LT-3
     - The _N pins had no arcs, so a path through A_N, B_N, S_N, D_N or CK_N was not timed.
     - high
     - Each _N input has the arcs of its _P partner with the sense and the clock edge turned
       over and the same tables, and copies of its internal_power groups. D_N has the setup
       and hold of D_P against the falling edge of CK_P with the rise and fall tables
       swapped. The Verilog specify blocks hold the _N paths.
     - ``tests/test_tool_reading.py::test_both_pins_of_each_pair_have_arcs``,
       ``test_path_through_a_n_is_timed``, ``test_path_from_ck_n_is_timed`` and
       ``test_d_n_is_checked_against_ck_p``; ``tests/test_characterise.py`` (``test_paired_*``);
       signoff liberty and arcs.
   * - LT-4
     - With EN not set, OpenSTA's report_power gave half the static power of two gs_buf_1
       (2.50e-4 W against 5.01e-4 W with EN at 1), because it weighs the groups
       ``when : "EN"`` and ``when : "!EN"`` by 0.5 each.
     - high
     - No leakage_power group for EN low. A cell with EN has ``when : "EN"`` and a
       cell_leakage_power of the EN-high value, and its EN-low value is the attribute
       en_low_leakage_power. OpenSTA then reports the EN-high value with EN not set, at 1 and
       at 0.
     - ``tests/test_tool_reading.py::test_report_power_gives_the_on_state_leakage``;
       ``tests/test_liberty_figures.py::test_switching_cells_report_both_en_states``; signoff
       arcs (leakage items).
   * - IN-9
     - ``make datasheets`` straight after ``make`` stopped at "build/pex/gs_buf_1.spice is
       missing", although the README said that it works from the committed tables.
     - low
     - The tables come from reports/ and lib/, but the PDF's layout picture reads build/gds
       and its supply-current plot simulates build/pex, so the target extracts first
       (``datasheets: pex``) and the README says so. In a clean clone, ``make`` and then
       ``make datasheets`` wrote every sheet in 2 min 22 s on 2 cores, and the Markdown
       sheets came out byte-identical to the committed ones (commit eb5a60a).
     - ``tests/test_datasheet.py::test_make_datasheets_extracts_before_it_draws``.
   * - LB-5
     - gs_mux2_1's S to Y falls read 7 ps fast after a settled select, because every fall
       followed its rise by 1.5 ns.
     - medium
     - Each edge is also taken from a state held since the DC point.
     - Spec row ``gs_mux2_1_liberty_settled``; ``tests/test_table_points.py``.
   * - EN-1
     - Raising EN on a settled-off row took tails to 1.19 vce_max (gs_buf_1, ss, 2.625 V,
       125 C).
     - high
     - Keeper MK, a diode-connected NMOS at each switch, holds 0.4 % of the tail with EN low.
     - EN-raise runs of every switching bench; signoff soa rows.
