# Design review of the plan: what covers each finding

The plan passed one review (the project's *Design review of the gesteer plan*, findings
DR-1 to DR-11). This table names, for each finding, the test or run of this repository that
covers its fix as far as it is built, or "open" with the work that will cover it. A test
named here was run by `make check`; "signoff" means `signoff run signoff/gesteer.toml`
(`make test`).

| id | the fix | covered by | open |
|---|---|---|---|
| DR-1 | one V(Re) for every tail on a VB rail; a single-level tree drops its spare Vbe in a series diode-connected npn13G2; soa also at VCC + 5 % | `gesteer/design.py` (one `V_RE` for every tail and for gs_bias's reference); `tests/test_cdl.py::test_buf_terminals_as_drawn` (QD is a diode between the pair's emitters and the tail's collector); signoff lvs of gs_buf_1 | the soa and soa_hi rows of gs_buf_1 and gs_bias: their benches (issue "Supply study, benches and datasheets of gs_bias and gs_buf_1") |
| DR-2 | Rref sees VCC - Vbe - V(Re); drift under 5 % from tt to ss; one gs_bias per N tails | `tests/test_cdl.py` (gs_bias: the Rref chain from VCC to VB, VB the diode's base and collector); signoff lvs of gs_bias | the drift figure (the supply study); the bias count per rail (the block flow) |
| DR-3 | Rref of the load type; rsil for currents near 1 mA in segments; the generator refuses a resistor that does not fit and says how long it would be | `tests/test_params.py::test_rsil_load_that_does_not_fit`, `test_load_at_four_segments`, `test_bias_reference_resistor_must_fit`; the load and Rref chains in `gesteer/circuits/` and `gesteer/layout/`, drawn as kit rppd segments | an rsil cell and its rsil-referenced gs_bias (plan, order of work 7); swing_ir rows (benches) |
| DR-4 | rails 1.68 um under 0.8 mA/um; a cell current within the tile's rails; high-current cells with Metal2 supply pins | `tests/test_params.py::test_cell_current_two_trees`, `test_cell_current_one_tree_within_rail`; `tests/test_layout.py::test_rails_and_vb_span_the_cell` (1.68 um rails) | Metal2 supply pins (gs_buf_10); the block's density check per rail segment |
| DR-5 | about 13 ngspice runs per bench and corner, 150 core-seconds; a test counts the runs | — | open: the benches |
| DR-6 | benches keep the level rule: L2 pins driven through gs_ef | — | open: gs_ef_1 and the two-level cells (issue "gs_ef_1, gs_mux2_1 and gs_dlat_1, and the four planted faults") |
| DR-7 | sequential cells lose their state with EN low; logic runs hold EN high (`legal`) | — | open: gs_dlat_1 and the later sequential cells |
| DR-8 | one switched tail source per input pair, the NMOS at the foot; mos row | gs_buf_1's switch MN sits at the foot of its tail (`tests/test_cdl.py`, signoff lvs) | the mos row (benches); gs_mux4_1, gs_dlatc_1, gs_msff_1 |
| DR-9 | swing 0.2 .. 0.5 V | `tests/test_params.py` (swing 0.199 and 0.501 refused, 0.2 and 0.5 accepted) | off_pct row at 125 C (benches) |
| DR-10 | at most 1.2 mA per emitter, confirmed by a DC run | `tests/test_params.py` (1.2 mA x nx accepted, just over refused) | the DC run of the upper pair's Vbc at the largest swing (benches) |
| DR-11 | energy: a 'tool:' row if signoff cannot resolve it, the project's own charge-per-edge check in its place | — | open: Liberty (plan, order of work 4) |
