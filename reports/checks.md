<!-- Written by gesteer.crosscheck. Run it again rather than editing this file. -->
# Second opinions on the bench figures

Each kind of figure that the benches of gs_buf_1 and gs_bias report, and the L2 levels that gs_ef_1's bench adds, is compared here at least once with a hand calculation or a second simulation, at tt. The other cells' benches report the same kinds of figure by the same measures in gesteer.measure. The bands are tight enough to catch a factor of 2, a swapped edge or a swapped sense. The ratio is the bench's value over the second opinion, and a row passes when the ratio lies in its band.

## Run

The figures come from `python -m gesteer.crosscheck` on commit 001d979, corner tt (25 C, VCC 2.5 V). It ran each bench once (24 ngspice runs) on build/pex and then 8 ngspice runs of its own, one thread each, in 82 s. The decks, outputs and records stay in the work folder (build/crosscheck unless --work names another). You can run the comparison again from the repository's top folder with `python -m gesteer.crosscheck`, which exits non-zero when any row fails.

## Comparisons

| figure | cell | bench | second opinion | made by | ratio | band | result |
|---|---|---|---|---|---|---|---|
| swing_err_pct | gs_buf_1 | 293.2 mV | 300 mV | bench swing 0.3 V x (1 + swing_err_pct/100) against Itail x RL = 100 uA x RL 3000 ohm (XRLP1 2.615/0.5 um + XRLP2 2.615/0.5 um in build/pex/gs_buf_1.spice, 260 ohm/sq and 35 ohm um a head from the kit's cornerRES.lib and resistors_mod.lib) | 0.978 | within 5 % | pass |
| swing_ir_err_pct | gs_buf_1 | 294.3 mV | 300 mV | bench Itail x RL = swing / (1 + swing_ir_err_pct/100) against Itail x RL = 100 uA x RL 3000 ohm (XRLP1 2.615/0.5 um + XRLP2 2.615/0.5 um in build/pex/gs_buf_1.spice, 260 ohm/sq and 35 ohm um a head from the kit's cornerRES.lib and resistors_mod.lib) | 0.981 | within 5 % | pass |
| itail_err_pct (Iref) | gs_bias | 102.3 uA | 100 uA | (VCC - VB) / Rref = (2.5 - 1.022) V / Rref 14780 ohm (XRR3 9.205/0.5 um + XRR2 9.205/0.5 um + XRR1 9.205/0.5 um in build/pex/gs_bias.spice), with VB = Vbe + V(Re) + V(switch) from gesteer.design | 1.023 | within 10 % | pass |
| itail_err_pct | gs_buf_1 | 100.3 uA | 100.1 uA | Iref x Re_ref / (RE + V(switch)/Itail) = 100 uA x 2301 / (1999 + 300) ohm, taking equal Vbe in QR and QT, with Re_ref and RE from the drawn segments | 1.002 | within 10 % | pass |
| delay_ps, rising input | gs_buf_1 | 23.37 ps | 21.37 ps | 0.69 RL CL = 0.69 x 3000 ohm x 10.3 fF, with CL = Cext on Y_P 1.46 + Cext on A_P of the next stage 0.582 + QR Cbc + Ccs 2.97 + next QL Cbe + Cbc 5.15 + RLP end 0.161 fF. The wiring is from build/pex/gs_buf_1.spice, each Cext once as if to ground, and the devices come from ngspice AC at 1 GHz, each at Itail/2 with base and collector at 2.3 V | 1.094 | within 30 % | pass |
| delay_ps, falling input | gs_buf_1 | 23.25 ps | 21.37 ps | 0.69 RL CL = 0.69 x 3000 ohm x 10.3 fF, with CL = Cext on Y_P 1.46 + Cext on A_P of the next stage 0.582 + QR Cbc + Ccs 2.97 + next QL Cbe + Cbc 5.15 + RLP end 0.161 fF. The wiring is from build/pex/gs_buf_1.spice, each Cext once as if to ground, and the devices come from ngspice AC at 1 GHz, each at Itail/2 with base and collector at 2.3 V | 1.088 | within 30 % | pass |
| fmax_ghz | gs_buf_1 | 6.118 GHz | 6.483 GHz | 1 / (2 x 3.3 x delay_ps) with the bench's delay 23.37 ps | 0.944 | within 25 % | pass |
| delay_ps, ring | gs_buf_1 | 4.279 GHz | 4.591 GHz | 1 / (2 x 5 x delay_ps) against a ring of 5 extracted gs_buf_1 with one crossed connection (second simulation) | 0.932 | within 25 % | pass |
| ripple_pct | gs_buf_1 | 1.917 % | 1.949 % | second simulation: the CDL of gs_buf_1 (gesteer.cdl of gesteer.circuits.make) with XRF an ideal 498.8 ohm (0.69/0.5 um of rppd) and XCF an ideal 0.6445 pF (32.075 x 13.32 um of cap_cmim at 1.5 fF/um2 and 40 aF/um), all five stages of the bench's chain at its fmax, 16 periods, the last half judged | 0.984 | within 35 % | pass |
| ripple_pct, loads' branch | gs_buf_1 | 50.68 % | 42.5 % | the loads' current (XRLP2 and XRLN2 to VCCI through a 0 V source in a copy of build/pex/gs_buf_1.spice, stage 3 of the bench's chain at its fmax, whose VCC pin gives 1.917 %) against C dV/dt of CE and TC with C = Cext on CE and TC 4.49 fF + 2 x pair Cbe 2.43 fF + QD Ccs 1.06 fF + QT Cbc + Ccs 3.31 fF = 13.7 fF. CE dips 113 mV in that run, and 80 % of that charge (1.23 fC) leaves in 16.2 ps and returns in 37.3 ps every half period, seen through the outputs' RL CL of 31 ps. That gives 42.4 uA peak to peak, over the branch's mean of 99.83 uA | 1.192 | within 35 % | pass |
| off_pct | gs_buf_1 | 4.361e-05 % | 3.651e-05 % | ngspice op of QT, RE and the switch alone with EN 0, VB 1.022 V and the collector at VCC - Vf - 2 Vbe(Ioff) = 1.62 V: 36.6 pA over the bench's Itail 100.3 uA | 1.195 | within 20 % | pass |
| soa_ratio | gs_buf_1 | 0.6406 | 0.6326 | EN low (off, the bench's worst): Vce(QT) = VCC - Vf - VB - Vbe(Ioff) = 2.5 - 0.05 - 1.022 - 0.416 V with the input high at VCC - Vf, Vbe at the bench's off current 43.7 pA from 0.792 V at 100 uA (VT 25.69 mV), and VB from Iref = (VCC - VB)/Rref, over vce_max 1.6 V | 1.013 | within 10 % | pass |
| soa_hi_ratio | gs_buf_1 | 0.7065 | 0.6988 | EN low (hi_off, the bench's worst): Vce(QT) = VCC - Vf - VB - Vbe(Ioff) = 2.625 - 0.05 - 1.04 - 0.416 V with the input high at VCC - Vf, Vbe at the bench's off current 44.9 pA from 0.792 V at 100 uA (VT 25.69 mV), and VB from Iref = (VCC - VB)/Rref, over vce_max 1.6 V | 1.011 | within 10 % | pass |
| soa_ratio (QR) | gs_bias | 0.4955 | 0.495 | the diode-connected QR: Vce = Vbe(Iref 100 uA at VCC 2.5 V) = 0.792 V over vce_max 1.6 V | 1.001 | within 10 % | pass |
| soa_hi_ratio (QR) | gs_bias | 0.4968 | 0.4961 | the diode-connected QR: Vce = Vbe(Iref 107.2 uA at VCC 2.625 V) = 0.7938 V over vce_max 1.6 V | 1.001 | within 10 % | pass |
| mos_ratio | gs_buf_1 | 0.7273 | 0.7273 | max(Vgs 1.2, Vgd (EN high) 1.17, Vds (EN high) 0.03, Vgd, Vds (EN low) 0.606) V / 1.65 V. EN low leaves Vgs at 0 and SW at VB - Vbe(Ioff) | 1.000 | within 2 % | pass |
| power_uw | gs_buf_1 | 249.5 uW | 250 uW | VCC x Itail = 2.5 V x 100 uA (Rf and the loads carry the tail current) | 0.998 | within 5 % | pass |
| vb_v | gs_bias | 1.023 V | 1.022 V | Vbe + V(Re) + V(switch) = 0.792 + 0.2 + 0.03 V (gesteer.design) | 1.001 | within 5 % | pass |
| kit_ripple_pct | gs_buf_1 | 255.3 % | 263.4 % | second simulation: one sg13g2_buf_1 at 1.2 V driven by a pulse of 35.2 ps edges (the bench's 10-90 % input edge at fmax / 0.8) and loaded by a second one, 16 periods at 6.118 GHz, the last half judged | 0.969 | within 35 % | pass |
| kit_power_uw | gs_buf_1 | 86.97 uW | 87.77 uW | second simulation: one sg13g2_buf_1 at 1.2 V driven by a pulse of 35.2 ps edges (the bench's 10-90 % input edge at fmax / 0.8) and loaded by a second one, 16 periods at 6.118 GHz, the last half judged | 0.991 | within 20 % | pass |
| kit_delay_ps | gs_buf_1 | 54.71 ps | 53.14 ps | second simulation: one sg13g2_buf_1 at 1.2 V driven by a pulse of 33.9 ps edges (the bench's 10-90 % input edge at 1 GHz / 0.8) and loaded by a second one, 3 periods at 1 GHz, the last half judged | 1.030 | within 25 % | pass |
| high_v | gs_ef_1 | 0.8418 V | 0.8421 V | Vf 50 mV + Vbe 0.7921 V of one follower npn13G2 alone at 100 uA with its base at the L1 high (second simulation) | 1.000 | within 5 % | pass |
| low_v | gs_ef_1 | 1.134 V | 1.142 V | Vf 50 mV + swing 0.3 V + Vbe 0.7921 V of one follower npn13G2 alone at 100 uA with its base at the L1 high (second simulation) | 0.993 | within 5 % | pass |

The row ripple_pct, loads' branch checks the charge that the supply filter holds inside the cell. Its left value is not a bench figure but the ripple of the loads' current, which the filter does not see, in a rerun of the bench's chain with a 0 V source between VCCI and the loads. That rerun's VCC pin must give the bench's ripple_pct within 1 %.

ripple_1g_pct, power_1g_uw, kit_ripple_1g_pct and kit_power_1g_uw are the same kinds of figure at 1 GHz and are compared at the top rate only. The runs counts are not figures of the cell.

Every one of the 23 comparisons lies inside its band.
