Second review of the plan
=========================

Cases found by reading the plan and the specification (a second review, filed as an issue);
each was checked here with the shortest simulation that shows it where the part exists. The
project's own review table of the first review is *Design review of the plan: what covers
each finding*.

Simulations: ``$PYTHON_EXE scripts/second_review_dc.py`` (ngspice-45, one ``op`` a point) on
the committed schematics ``cells/gs_buf_1.cdl`` and ``cells/gs_bias.cdl`` as at commit
3f50869 (unchanged in the commit that adds this page): gs_bias drives VB of gs_buf_1, A_P
at VCC, A_N at VCC - 0.3 V; kit models ``cornerHBT.lib``, ``cornerRES.lib`` and
``cornerMOSlv.lib`` at their typical sections (tt) or worst ones (ss: hbt_wcs, res_wcs,
mos_ss). Schematic only, no extraction: the benches that judge the rows on the extracted
netlists are not written yet.

Case 1: the swing follows VCC
-----------------------------

Held in part. Rref of gs_bias sees VCC - VB, so the tail current and the swing follow the
supply. Swing error against 0.3 V:

=========  =========  ======  ============  ===========
process    VCC (V)    T (C)   swing (V)     error
=========  =========  ======  ============  ===========
tt         2.5        25      0.2936        -2.1 %
ss         2.375      125     0.2809        -6.4 %
tt         2.625      125     0.3229        +7.6 %
ss         2.625      125     0.3216        +7.2 %
tt         2.375      25      0.2725        -9.2 %
ss         2.375      25      0.2720        -9.3 %
=========  =========  ======  ============  ===========

The case's +14 % at 2.625 V and 125 C does not appear (the tail's degeneration takes part of
the step), but the spread from 2.375 V at 25 C to 2.625 V at 125 C is 17 points, and the low
end lies 0.7 % inside the -10 % row before wiring and extraction. The rows at the two
corners alone cannot see it. Kept as two rows of the project's configuration,
``gs_buf_1_swing_vcc_hi`` (2.625 V, 125 C) and ``gs_buf_1_swing_vcc_lo`` (2.375 V, 25 C),
judged at both process corners once the bench exists. Still open: a reference voltage
across Rref that does not follow VCC (a bandgap-referenced gs_bias) is not designed yet.

Case 2: gs_dlatc_1 may lose its cleared state when clear is released
--------------------------------------------------------------------

Not built yet (gs_dlatc_1 has no circuit). The rule for its description: the latch tree
turns on before the clear tree turns off when clear is released, and that overlap is
allowed in its ``legal``; its logic runs release clear during hold with the worst select
skew. Written on the pending row ``gesteer:logic:gs_dlatc_1/*``.

Case 3: a switched-off single-level tail over 1.6 V with an rppd series element
--------------------------------------------------------------------------------

Already handled by the design: gs_buf drops its spare Vbe in a diode-connected npn13G2
(QD), never an rppd (``gesteer/design.py``, ``gesteer/circuits/buf.py``). With EN low at
2.625 V the tail QT sees Vce = 1.359 V (tt, 125 C), 1.394 V (ss, 125 C), 1.180 V (tt,
25 C): at most 0.87 of vce_max = 1.6 V; QD sees 0.26 to 0.49 V (the script's second
table, which also runs -40 C). The soa rows at 2.625 V
absolute, at 25 C and 125 C, with EN high and low, are kept as rows of the project's
configuration: ``gs_buf_1_soa_vcc_hi`` and ``gs_bias_soa_vcc_hi``. The bench that takes soa
in both switch states is not written yet; the rows stand under the spec rows' pending
entries of their cells.

Case 4: VB breaks at every placement gap
----------------------------------------

Fixed for the library: filler cells gs_fill_1, gs_fill_2, gs_fill_4 and gs_fill_8 (type
``fill``, ``sites`` 1 to 64) carry VCC, VEE, the VB track and the substrate ties; they are in
the default library and in the signoff configuration (drc, abutment, lvs, lef, rebuilt).
The block flow, not built yet, fills every gap and counts bias cells per connected VB
segment, not per row: written on the pending row ``gesteer:routed:run``.
