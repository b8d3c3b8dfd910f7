<!-- Written by scripts/range_check.py. Run it again rather than editing this file. -->
# Parameter sets across the ranges

Each set of tests/cases/range/sets.toml was built with `python -m gesteer cell` in a scratch copy of the repository at commit a5b77c1 with uncommitted changes, and signoff's drc (the kit's KLayout decks, the maximal deck included) and lvs (Magic and netgen) ran on every cell that built (`signoff run signoff/gesteer.toml --only drc,lvs`, with the scratch configuration listing those cells). A refused set shows the message that both `params` and `cell` give. The command was `$PYTHON_EXE scripts/range_check.py`.

| set | parameters | cell | outcome | drc | lvs |
|---|---|---|---|---|---|
| default | buf | gs_buf_1 | built | pass no violation | pass 13 devices and 8 ports match; port_order: as the configuration's ports |
| lowest current, smallest swing | buf (itail 20u, swing 0.2) | gs_buf_0p2_s200 | built | pass no violation | pass 21 devices and 8 ports match; port_order: as the configuration's ports |
| lowest current, default swing | buf (itail 20u) | gs_buf_0p2 | built | pass no violation | pass 25 devices and 8 ports match; port_order: as the configuration's ports |
| lowest current, largest swing | buf (itail 20u, swing 0.5) | gs_buf_0p2_s500 | built | pass no violation | pass 31 devices and 8 ports match; port_order: as the configuration's ports |
| smallest swing | buf (swing 0.2) | gs_buf_1_s200 | built | pass no violation | pass 11 devices and 8 ports match; port_order: as the configuration's ports |
| largest swing | buf (swing 0.5) | gs_buf_1_s500 | built | pass no violation | pass 13 devices and 8 ports match; port_order: as the configuration's ports |
| switch off | buf (switch off) | gs_buf_1_nosw | built | pass no violation | pass 13 devices and 7 ports match; port_order: as the configuration's ports |
| highest current a tree switch held before fingers | buf (itail 163u) | gs_buf_1p63 | built | pass no violation | pass 11 devices and 8 ports match; port_order: as the configuration's ports |
| just past it | buf (itail 164u) | gs_buf_1p64 | built | pass no violation | pass 12 devices and 8 ports match; port_order: as the configuration's ports |
| 600 uA with the switch | buf (itail 600u) | gs_buf_6 | built | pass no violation | pass 16 devices and 8 ports match; port_order: as the configuration's ports |
| largest current for nx 1, rppd | buf (itail 1200u) | gs_buf_12 | built | pass no violation | pass 22 devices and 8 ports match; port_order: as the configuration's ports |
| largest current for nx 1, rsil | buf (itail 1200u, load rsil) | gs_buf_12_rsil | built | pass no violation | pass 36 devices and 8 ports match; port_order: as the configuration's ports |
| 1 mA rsil, switch off | buf (itail 1m, load rsil, switch off) | gs_buf_10_rsil_nosw | built | pass no violation | pass 25 devices and 7 ports match; port_order: as the configuration's ports |
| rsil at 100 uA | buf (load rsil) | - | refused: gs_buf_1_rsil: swing 300 mV: the rsil load of 3000 ohm would be 33 segments of 5.21 x 0.5 um (the width that 100 uA needs), over the 12 that the cell holds; at itail 100 uA no swing from 200 mV fits; itail 272 uA builds with nx 1, swing 300 mV, load rsil and the switch on, 271 uA does not; at 100 uA it builds with load rppd | - | - |
| nx 2 | buf (nx 2) | gs_buf_1_x2 | built | pass no violation | pass 13 devices and 8 ports match; port_order: as the configuration's ports |
| nx 2 at the rails' current, rsil, largest swing | buf (nx 2, itail 1344u, swing 0.5, load rsil) | - | refused: gs_buf_13p44_x2_s500_rsil: swing 500 mV: the rsil load of 372 ohm would be 14 segments of 5.015 x 1.66 um (the width that 1344 uA needs), over the 12 that the cell holds; at itail 1344 uA the swing can be at most 448 mV; none of 24 values of itail from 20 uA to 1.344 mA builds with nx 2, swing 500 mV, load rsil and the switch on; at 1.344 mA it builds with swing 300 mV or with load rppd | - | - |
| nx 10 | buf (nx 10) | gs_buf_1_x10 | built | pass no violation | pass 13 devices and 8 ports match; port_order: as the configuration's ports |
| nx 10, lowest current, smallest swing, switch off | buf (nx 10, itail 20u, swing 0.2, switch off) | gs_buf_0p2_x10_s200_nosw | built | pass no violation | pass 21 devices and 7 ports match; port_order: as the configuration's ports |
| nx 10 at the rails' current, rsil | buf (nx 10, itail 1344u, load rsil) | gs_buf_13p44_x10_rsil | built | pass no violation | pass 38 devices and 8 ports match; port_order: as the configuration's ports |
| bias | bias | gs_bias | built | pass no violation | pass 5 devices and 3 ports match; port_order: as the LEF's pins |
| bias with an rsil reference | bias (load rsil) | - | refused: gs_bias_rsil: load rsil: the reference resistor of gs_bias, 14780 ohm, would be 1054.430 um long, 81 segments of 11.75 um, over the 8 that fit the cell; it builds with load rppd | - | - |
| widest filler | fill (sites 64) | gs_fill_64 | built | pass no violation | pass 0 devices and 3 ports match; port_order: as the configuration's ports |

Every set either built clean or was refused.
