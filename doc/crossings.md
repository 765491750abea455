# Crossings

The crossings are the corners that the specification's ranges allow beyond the three sign-off corners: slow and cold, fast and hot at low supply, and passives against transistors. Each block's shortest bench is run once at each of them, outside CI.

| Crossing | Models | Temperature | Supply | rfac, cfac | Make target setting |
|---|---|---|---|---|---|
| Slow and cold | SS | −40 °C | 0.665 V | 1.2 | `CROSSING=ss-cold` |
| Fast and hot at low supply | FF | 125 °C | 0.665 V | 0.8 | `CROSSING=ff-hot` |
| Slow with low passives | SS | 125 °C | 0.665 V | 0.8 | `CROSSING=ss-passives` |
| Fast with high passives | FF | −40 °C | 0.735 V | 1.2 | `CROSSING=ff-passives` |

Every wire load stays at 0.15 fF. `make crossing-clocking`, `make crossing-control-stage` and `make crossing-duty` run one block at one crossing through `signoff sim` with `--at` settings on the sign-off corner, one ngspice run at a time, for example `make crossing-duty CROSSING=ff-hot`. The crossings below were run that way unless a section says otherwise. The passive crossings only reach blocks with resistors or capacitors of their own, which the delay line, receiver, detector and divider do not have.

## Delay line

Line bench, schematic with estimated wire loads and the section copy as the slave's load. The delay line has no resistor or capacitor of its own, so the passive factors (rfac and cfac at 0.8 on SS and 1.2 on FF) do not reach it, and the wire load stays at 0.15 fF.

| Crossing | Run | insertion_ps | pair_delay_ps | fine_step_max_ps | spare_steps_3g2 | spare_steps_2g4 |
|---|---|---|---|---|---|---|
| SS, −40 °C, 0.665 V | `signoff sim signoff/strobe.toml line --corner ss` (the range rows' cold end) | 33.65 | 9.34 | 1.76 | 4.71 | 8.43 |
| FF, 125 °C, 0.665 V | bench deck functions outside signoff, header written by hand | 32.50 | 8.19 | 1.40 | 5.49 | 7.13 |

Both range rows and the fine step budget are met at both crossings. The FF run took 344 CPU seconds in one process. It ran outside signoff because `signoff sim` starts both temperature ends of a corner at once, which would have put more ngspice runs on the machine than allowed at the time.

## Receiver, detector and divider

Clocking bench (`benches/clocking.py`, stanza `clocking` in `benches/blocks.toml`), schematic with estimated wire loads and the section loads of the clocking notes: every receiver output drives a section input or its copy, and the detector sees ref and fb through two copies' tap buffers. The whole bench ran at each crossing (detector sweeps, three receiver runs, the standby run and the divider), on commit 50ea98c. Power and standby figures are per block at the crossing's supply.

| Figure | SS, −40 °C, 0.665 V | FF, 125 °C, 0.665 V | tt, for comparison |
|---|---|---|---|
| bbpd_offset_after_0_ps, after_1_ps | −0.52, −0.51 | +0.155, +0.155 | +0.05, +0.05 |
| bbpd_resolve_ok | 1 | 1 | 1 |
| bbpd_latch_ps | 88.0 | 69.1 | 69.6 |
| bbpd_latency_ps | 361.6 | 352.6 | not run with f4 at 3/3 |
| rx_duty_out_pct_40, 50, 60 | 39.39, 49.39, 59.39 | 39.50, 49.50, 59.50 | 39.52, 49.52, 59.52 (f4 at 10/10) |
| rx_skew_ps | 0.000 | 0.000 | 0.00 |
| rx_standby_runt, rx_standby_low | 0, 1 | 0, 1 | not run |
| div4_ok, div4_edge_ps | 1, 15.0 | 1, 14.7 | not run |
| rx_power_mw, bbpd_power_mw, div4_power_mw | 0.0242, 0.0077, 0.0029 | 0.0320, 0.0092, 0.0035 | 0.0306, 0.0109, 0.0035 |
| rx_standby_uw, bbpd_standby_uw, div4_standby_uw | 0.547, 0.0168, 0.0095 | 0.714, 0.0494, 0.0244 | not run |
| CPU minutes of `signoff sim` | 32.1 (standby run 17.5) | 41.7 (standby run 24.5) | 11.1 without the standby run |

Runs: `signoff sim benches/blocks.toml clocking --corner ss --at temp=-40` and `--corner ff --at temp=125 --at vdd=0.665`, each with `-j 1`. The tt column is the run in the clocking notes. Every operating point was found by dynamic gmin stepping, with the bench's `rshunt` in place.

- The detector offset stays inside the ±2 ps budget at both crossings. At slow and cold it is −0.52 ps, against −2.2 ps before the section loads and the f4 trim, so that open item of the clocking notes is closed at this crossing. The two previous decisions differ by 0.01 ps at most.
- A 1 ps skew settles the latch within 88 ps, well inside half a period (156 ps).
- The receiver's duty distortion is 0.61% of the period at slow and cold and 0.50% at fast and hot, and the three matched outputs show no skew to the bench's resolution.
- Standby entry and exit at the awkward phases gave no runt and held every output low, and the divider divided by four at 2.0 and 3.6 GHz at both crossings.
- Every power is far under the plan's budgets (rx 0.15 mW, bbpd and div4 0.05 mW each).
