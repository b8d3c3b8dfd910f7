<!-- Written by gesteer.supply. Run it again rather than editing this file. -->
# Supply

The tallest stack in the library is a two-level tree whose lower pair is driven by an emitter follower (EF). The EF's base sits at the high L1 level. That level is VCC - Vf, because the driving cell's loads hang from its filtered node VCCI, Vf under VCC, and the off side of a load carries no current. Under it are the EF's Vbe, the lower pair's Vbe, the tail source's Vce, the degeneration drop and the tree switch, so

    VCC_min = Vf + Vbe(EF) + Vbe(lower pair) + Vce,min(tail) + V(Re) + V(switch)

The specification's rail is 2.5 V +-5 %, so each corner is judged at its own VCC: 2.5 V at tt and 2.375 V at ss and at the cold points. Over every corner and both drives the least headroom is a margin of 31 mV (cold ss, drive 10) with EN at 1.2 V, and a margin of 25 mV (cold ss, drive 10) with EN at 1.08 V.

## Run

The figures come from `python -m gesteer.supply --out reports/supply.md` on commit 9eddf36, which made 6 ngspice runs in one folder, one thread each: one run a corner for the stack terms (every operating point and both collector sweeps in one deck) and one DC run each at tt and ss for the bias drift. The decks and ngspice's output stay in the work folder (build/supply unless --work names another). You can run the study again from the repository's top folder with `python -m gesteer.supply`, which takes a few seconds and writes this file.

| corner | models (hbt, res, mos) | temperature | rail |
|---|---|---:|---:|
| tt | hbt_typ, res_typ, mos_tt | 25 C | 2.5 V |
| ss | hbt_wcs, res_wcs, mos_ss | 125 C | 2.375 V |
| cold tt | hbt_typ, res_typ, mos_tt | -40 C | 2.375 V |
| cold ss | hbt_wcs, res_wcs, mos_ss | -40 C | 2.375 V |

The cold points (-40 C) are the stretch corner, where Vbe is highest. They are judged at the bottom of the rail, 2.375 V.

## Terms

Every npn13G2 is Nx = 1, le = 0.9 um, we = 0.07 um. Drive 1 carries 100 uA per emitter (gs_buf_1's tail) and drive 10 carries 1 mA per emitter (the largest cells' current).

| term | how it is found |
|---|---|
| Vf | The design value gesteer.design.V_FILTER = 0.05 V, the drop of every switching cell's supply filter resistor at the cell's current. It is not simulated. |
| Vbe(EF) | npn13G2 with its collector on its base, fed the drive's tail current at the emitter. An EF carries its cell's tail current, and the EF of the same drive as the tree is assumed. Its collector is on its own cell's VCCI and its base at the L1 high level, both Vf under VCC, so Vbc = 0 as in this run. |
| Vbe(lower pair) | The conducting side of the pair carries the whole tail current. Its base is one Vbe(EF) under the L1 high and its collector one Vbe(upper pair) under it, so Vbc is near 0 and the same run gives its Vbe. |
| Vce,min(tail) | The Vce at which the tail's collector current has fallen 5 % below its value at Vce = 1 V, with the base held at the VB of a diode-connected reference copy fed the tail current. Both transistors have an ideal emitter resistor of V(Re) / Itail, because the generator cannot yet draw drive 10's 200 ohm in rppd. The collector is swept from 1.4 V down to 0 V in 2 mV steps. |
| tail base current at Vce,min | The tail's base current at Vce,min as a multiple of its value at Vce = 1 V. It is not a term of VCC_min. |
| V(Re) | The design value gesteer.design.V_RE = 0.2 V, common to every tail on a VB rail. It is not simulated. |
| V(switch) | Vds of sg13_lv_nmos, w = 2 um per drive unit (20 um at drive 10), l = 0.13 um, carrying the tail current with its gate at 1.2 V, and again at 1.08 V. |

Vce,min is a DC limit. At Vce,min the tail's base-collector junction is forward biased by nearly a Vbe, which stores charge on the tail's collector node, so its effect on the node's dips and the supply ripple is left to the transient benches.

A negative margin is a shortfall: the rail at that corner is below VCC_min.

### Drive 1, 100 uA per emitter

| term | tt, 25 C | ss, 125 C | cold tt, -40 C | cold ss, -40 C |
|---|---:|---:|---:|---:|
| Vf, design value | 0.050 V | 0.050 V | 0.050 V | 0.050 V |
| Vbe(EF), Ie 100 uA | 0.792 V | 0.701 V | 0.854 V | 0.861 V |
| Vbe(lower pair), Ie 100 uA | 0.792 V | 0.701 V | 0.854 V | 0.861 V |
| Vce,min(tail) | 0.050 V | 0.071 V | 0.039 V | 0.041 V |
| tail base current at Vce,min | 1.87 x | 1.70 x | 1.88 x | 1.78 x |
| V(Re), design value | 0.200 V | 0.200 V | 0.200 V | 0.200 V |
| V(switch), EN 1.2 V | 0.034 V | 0.044 V | 0.031 V | 0.033 V |
| **VCC_min** | **1.918 V** | **1.766 V** | **2.027 V** | **2.045 V** |
| rail | 2.500 V | 2.375 V | 2.375 V | 2.375 V |
| margin | +0.582 V | +0.609 V | +0.348 V | +0.330 V |
| V(switch), EN 1.08 V | 0.041 V | 0.053 V | 0.038 V | 0.042 V |
| VCC_min, EN 1.08 V | 1.925 V | 1.776 V | 2.035 V | 2.054 V |
| margin, EN 1.08 V | +0.575 V | +0.599 V | +0.340 V | +0.321 V |

### Drive 10, 1 mA per emitter

| term | tt, 25 C | ss, 125 C | cold tt, -40 C | cold ss, -40 C |
|---|---:|---:|---:|---:|
| Vf, design value | 0.050 V | 0.050 V | 0.050 V | 0.050 V |
| Vbe(EF), Ie 1 mA | 0.879 V | 0.816 V | 0.927 V | 0.942 V |
| Vbe(lower pair), Ie 1 mA | 0.879 V | 0.816 V | 0.927 V | 0.942 V |
| Vce,min(tail) | 0.182 V | 0.222 V | 0.168 V | 0.183 V |
| tail base current at Vce,min | 1.12 x | 1.14 x | 1.13 x | 1.15 x |
| V(Re), design value | 0.200 V | 0.200 V | 0.200 V | 0.200 V |
| V(switch), EN 1.2 V | 0.029 V | 0.038 V | 0.026 V | 0.027 V |
| **VCC_min** | **2.220 V** | **2.142 V** | **2.299 V** | **2.344 V** |
| rail | 2.500 V | 2.375 V | 2.375 V | 2.375 V |
| margin | +0.280 V | +0.233 V | +0.076 V | +0.031 V |
| V(switch), EN 1.08 V | 0.034 V | 0.044 V | 0.031 V | 0.033 V |
| VCC_min, EN 1.08 V | 2.225 V | 2.148 V | 2.304 V | 2.350 V |
| margin, EN 1.08 V | +0.275 V | +0.227 V | +0.071 V | +0.025 V |

Vf takes 50 mV off every margin. With it, the least margin with EN at 1.2 V is a margin of 233 mV (ss, drive 10) at ss and a margin of 31 mV (cold ss, drive 10) at the cold points.

ngspice printed "The temperature limiting function received NaN", a warning of the HBT's self-heating model, in the runs of stack terms at ss, stack terms at cold tt, stack terms at cold ss, bias drift at ss. It is printed once a run and does not say at which point. The first point of every collector sweep is checked against a separate operating point of the same circuit and must agree within 0.01 %.

For context, *A Scalable 2 V, 20 GHz FPGA using SiGe HBT BiCMOS Technology* (section 3) runs its two-level current trees from 2.0 V, in a different process.

## Bias drift from tt to ss

Each corner has one DC run of the committed schematics cells/gs_bias.cdl and cells/gs_buf_1.cdl, with gs_bias driving VB of gs_buf_1, EN at 1.2 V, A_P at VCC - Vf and A_N at VCC - Vf - 0.3 V. The tail current is the current of a 0 V source in series with the buffer's VEE pin, and Iref that of a 0 V source in series with the VCC pin of gs_bias, which is the current in Rref.

| figure | tt, 2.5 V, 25 C | ss, 2.375 V, 125 C | change | budget |
|---|---:|---:|---:|---|
| tail current (gs_buf_1 VEE pin) | 100.36 uA | 86.77 uA | -13.54 % | not budgeted |
| swing V(Y_P) - V(Y_N) | 293.9 mV | 278.5 mV | -5.23 % | under 5 %, over |
| Iref (gs_bias VCC pin) | 102.31 uA | 90.18 uA | -11.85 % | not budgeted |
| VB | 1.023 V | 0.921 V | -9.94 % | none |

The budget is for Vsw and Itail x RL, which should move under 5 % from tt to ss. The swing measured at the outputs is Itail x RL, because the off side carries almost no current. Itail and Iref have no budget of their own: they are meant to move with Rref, so that Itail x RL holds.

These are schematic figures without extraction. The judged figures come from the benches on the extracted netlists.
