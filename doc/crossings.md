# Crossings

The crossings are the corners that the specification's ranges allow beyond the three sign-off corners: slow and cold, fast and hot at low supply, and passives against transistors. Each block's shortest bench is run once at each of them, outside CI.

## Delay line

Line bench, schematic with estimated wire loads and the section copy as the slave's load. The delay line has no resistor or capacitor of its own, so the passive factors (rfac and cfac at 0.8 on SS and 1.2 on FF) do not reach it, and the wire load stays at 0.15 fF.

| Crossing | Run | insertion_ps | pair_delay_ps | fine_step_max_ps | spare_steps_3g2 | spare_steps_2g4 |
|---|---|---|---|---|---|---|
| SS, −40 °C, 0.665 V | `signoff sim signoff/strobe.toml line --corner ss` (the range rows' cold end) | 33.65 | 9.34 | 1.76 | 4.71 | 8.43 |
| FF, 125 °C, 0.665 V | bench deck functions outside signoff, header written by hand | 32.50 | 8.19 | 1.40 | 5.49 | 7.13 |

Both range rows and the fine step budget are met at both crossings. The FF run took 344 CPU seconds in one process. It ran outside signoff because `signoff sim` starts both temperature ends of a corner at once, which would have put more ngspice runs on the machine than allowed at the time.

## Receiver, detector and divider

Not run at the crossings with the section loads. The earlier version's crossing figures are in the clocking notes.
