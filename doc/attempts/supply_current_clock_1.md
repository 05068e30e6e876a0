# supply_current_clock, attempt 1: long starve devices with many fingers

Design: the clock generator (its document, Design) with every delay cell's starve device at L = 4 um, as long as the VBN diode's, so that the mirror tracks over the corners, and 4 to 8 fingers to bring the delays down to 13 to 34 ns; the timer of 6 L = 4 um devices in series with a 2.2 um MIM. LA, SW and LBCD came from inverters on the ramp nodes.

Run: `signoff sim signoff/stage.toml clock_phases --schematic --corner fast_cold_high`, with bench capacitors of 557 fF in all, our estimate before gate_loads existed.

| figure | value |
|---|---|
| supply current at fast_cold_high, schematic | 4.48 uA |
| P2 length at fast_cold_high, schematic | 479 ns (under 500) |

Why it missed: the many fingers of L = 4 um put their drain capacitance on every ramp node, and each ramp node is charged from VDD once a conversion. The output inverters on the ramp nodes added their own input and crowbar charge.
