# supply_current_clock, attempt 3: three changes to the design of attempt 2, each drawing more

Each change was made alone on the design of attempt 2 and run with `signoff sim signoff/stage.toml clock_phases` at fast_cold_high with the extracted gate loads (750 fF), then taken back.

| change | idea | supply current |
|---|---|---|
| PR latch of two NAND gates on the ramp nodes X6 and X3 in place of the NOR latch on Y6 and LBCD | the loaded LBCD edge is slow, so the NOR latch draws crowbar current | 4.88 uA (schematic), against 4.69; the ramp node reaches the NAND's PMOS threshold before the detector snaps, so the crowbar grew |
| P1 inverter of two fingers | sharper P1 edges, less crowbar in IP1B and GP1E | 4.78 uA (schematic); the larger driver's own charge outweighs what it saves |
| one tap ring for each family of delay cells (timer, sample, amplify) in place of one for each cell | a denser layout with shorter wires | 8.22 uA (extracted), against 7.39 for the same sizes with one ring for each cell; the layout grew to 141.9 by 100.2 um and its wiring to 440 fF, since the router runs each family's nets along one long row |

What it would take: a layout whose own wiring is a small part of each ramp node (the router of layout/logic.tcl gives the cell's nets 10 to 50 fF each), and phases that share charge between each phase and its complement before they are driven. Neither reaches 4 uA while the stage's gate loads take 2.70 uA of it.
