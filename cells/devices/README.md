# Device symbols

`nfet` and `pfet` write the junction area and perimeter of each source and drain from the fin count, because the kit's model cards leave their junction section empty and BSIM-CMG then gives no junction capacitance at all.

| Quantity | Value | Source |
|---|---|---|
| fin width | 6.5 nm | `tfin` in the kit's model cards |
| gate pitch | 54 nm | the kit's design rules (GATE.S.1) and its cell site width |
| gate length | 20 nm | the only length the kit draws |
| source or drain length between gates | 34 nm | gate pitch less gate length |
| area a fin (`asej`, `adej`) | 6.5 nm x 34 nm = 2.21e-16 m^2 | |
| perimeter a fin (`psej`, `pdej`) | 2 x (6.5 nm + 34 nm) = 81 nm | |

The junction coefficients are BSIM-CMG's defaults (`cjs` 5e-4 F/m^2, `cjsws` 5e-10 F/m and their grading), since the cards set none, so the sidewall term dominates at about 0.04 fF a fin and terminal at zero bias.

A diffusion shared by two devices in series (the inner node of a stack) is one region of the same fins, so it counts once: each of the two devices carries half of it, set by `sj=0.5` on the device whose source it is and `dj=0.5` on the device whose drain it is. Every other source and drain counts whole. Kit cells are simulated as the kit draws them, without junction terms.
