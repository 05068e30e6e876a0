# supply_current_clock, attempt 2: short single-finger starve devices, the design as drawn

Design: the clock generator as committed (its document, Sizes): one or two starve fingers of L = 0.5 to 1.25 um, LA, SW and LBCD straight from the delay cells' detectors, a 20 um MIM on VBN inside the cell, the CLK inverter at L = 1 um. The two schematic runs below had starve lengths of 1 to 2 um and a timer of 5 devices in series; we shortened them once the extracted cell showed its delays doubled by the wiring, which moves the charge little, since each ramp node is charged once a conversion whatever its current.

Runs, all at fast_cold_high:

| run | loads | supply current |
|---|---|---|
| `signoff sim signoff/stage.toml clock_phases --schematic`, the schematic gate loads of gate_loads rounded up to 5 fF | 465 fF | 3.62 uA (schematic) |
| the same with the extracted gate loads of gate_loads, as in signoff/stage.toml | 750 fF | 4.69 uA (schematic) |
| `signoff run signoff/stage.toml` in a clean .ci/run of commit b51472c, the extracted clock generator | 750 fF | 7.37 uA (extracted) |
| the same of commit 84528e6, LBCD's capacitor at 195 fF | 755 fF | 7.42 uA (extracted) |

Why it misses: the loads alone take 755 fF times 3.6 V times 1 MHz = 2.72 uA. The cell's own devices take about 2.0 uA more, and the wiring of its layout (375 fF between its own nets) with the slower edges it makes takes about 2.6 uA more.
