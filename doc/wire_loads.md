# Doubled wire loads

Every internal net of every netlist carries cwire, 0.15 fF at the sign-off corners, as the estimated wire load of a layout on ASAP7. `make wire-loads` runs every transistor bench of the sign-off configuration with cwire at 0.3 fF at tt, ss and ff through `signoff sim ... --at cwire=0.3e-15`, and judges each row as the sign-off run does (`WIRE_BENCHES` picks some benches, `WIRE_OUT` the folder). The logic bench is left out, because no transistor bears on it.

## Runs

- Loop, duty, line and line_mismatch: `make wire-loads` at commit 2a98024, split over two `signoff sim` calls (`WIRE_BENCHES="loop duty line line_mismatch"` for the loop, and `WIRE_BENCHES="duty line line_mismatch"` for the others), niced to 19 beside other work on 8 cores. The loop bench of that commit has no model record, so the agreement rows have no figure at 0.3 fF.
- Model: `make wire-loads WIRE_BENCHES=model` at commit e03b2a7, the model bench as it stood before the stage curve entered the record (fitted Kc), niced to 19.

The 0.15 fF column is the sign-off corners' own: the clean-clone sign-off run of commit 55f4976 for the loop, duty, line and line_mismatch benches, whose circuits this commit has not changed, and the model bench runs named in the model notes. Every figure is from the schematic (transistors with wire loads) except the model rows, which come from the loop model on records measured by block decks at the corner.

## Rows

| Row | Limit | 0.15 fF | 0.3 fF | Margin at 0.3 fF |
|---|---|---|---|---|
| slave_delay_closed_loop | ±6 ps | −0.94 and −0.17 (tt), −2.61 and −0.69 (ss), −0.83 and +0.39 ps (ff) | ff −1.07 and −0.96 ps; tt no figure (see below); ss no figure, not locked | 4.9 ps at ff |
| lock_typical, lock_every_corner | 1 | 1, 1, 1 | 1 (tt), **0 (ss)**, 1 (ff) | fails at ss |
| held slave and duty error (not a row) | | −0.90 ps, −0.08% (tt); −2.57 ps, −0.23% (ss); −0.80 ps, +0.18% (ff) | −0.87 ps, +0.14% (tt, codes 34 and 35); −0.94 ps, −0.06% (ff, codes 52 and 53) | |
| loop_ten_cycle_count, loop_ten_cycle_sign | 2 to 3, 1 | 3 and 1 at every corner | 3 and 1 at ff; no figure at tt and ss | |
| slave_delay_line_mismatch, 8 seeds | ±6 ps | −1.29 to +1.83 (tt), −2.14 to +1.69 (ss), −1.47 to +0.93 ps (ff) | −1.49 to +1.30 (tt), −2.13 to +2.21 (ss), −1.17 to +1.43 ps (ff) | 3.8 ps at ss |
| range_spare_3g2, −40 and 125 °C | ≥ 1 step | 6.43, 4.89 (tt); 4.71, 3.31 (ss); 8.20, 6.31 (ff) | 5.02, 3.66 (tt); 3.46, 2.35 (ss); 6.65, 5.06 (ff) | 1.35 steps at ss, 125 °C |
| range_spare_2g4, −40 and 125 °C | ≥ 1 step | 5.91, 8.08 (tt); 8.43, 10.18 (ss); 3.61, 5.97 (ff) | 7.98, 9.76 (tt); 10.13, 11.58 (ss); 5.75, 7.83 (ff) | 4.75 steps at ff, −40 °C |
| duty_error, nominal and seeds | ±1.5% | −0.085 to +0.540% (tt), +0.010 to +0.556% (ff); ss misses from 40% input | −0.116 to +0.490% (tt); ss −0.156 to −0.803% from 60% input and a seed at +1.573%, and the 40% input cases drift by 0.29 to 1.63%; ff −0.025 to +0.008% over the four lock runs, seeds not finished | 1.01% at tt; fails at ss |
| duty_preset_error, nominal and seeds | ±1.5% | −0.873 to +0.446% (tt), −0.507 to +0.856% (ff); ss to −3.824% | −0.796 to +0.393% (tt); ss −5.169 to +0.167%; ff −0.197 and +0.131% (the two end presets), seeds not finished | 0.70% at tt; fails at ss |
| cold_lock_time | ≤ 600 ns | 162.6 (tt), 110.9 (ss), 165.9 ns (ff) | 159.3 (tt), 165.9 ns (ff); ss no figure (see below) | 434 ns at ff |
| relock_time | ≤ 64 ns | 23.1 (tt), none (ss), 13.4 ns (ff) | 22.8 (tt), 12.9 ns (ff); ss no figure | 41 ns at tt |
| relock_time_without_fast_lock (stretch, no limit) | | 302.8 (tt), none (ss), 188.1 ns (ff) | 301.9 (tt), 183.1 ns (ff) | |
| model_phase_agreement, model_duty_agreement | ≤ 20% | see the model notes | not run | |

The duty bench at ff with 0.3 fF ran its four lock runs and both end presets, and then passed the bench's 90 minutes in its seeds, niced to 19 behind the sign-off run, so signoff gave the rows no figure at ff. The figures above are the bench's own lines for the runs that finished.

## Rows that fail at doubled loads

- **Closed loop at ss.** The settling run started with the duty 11.3% wide against about 5% at 0.15 fF and never asserted lock in 250 ns, so lock_typical and lock_every_corner fail at ss. The duty loop is the cause: the duty rows at ss fail at 0.15 fF already (design review H2), and at 0.3 fF the model bench's control-stage deck found the stage at ss stuck at 61.8% over its whole vctl range (balance − 0.19 V to + 0.21 V), where it spans 62.9 to 24.9% at 0.15 fF. Whether the stage itself or only the deck's 12 ns start is at fault was not found. The duty loop's redesign (a control stage whose paths track) has to meet these rows at 0.3 fF too.
- **Ten-cycle runs at tt.** At 0.3 fF the loop bench's transistor calibration put the dither at codes 33 and 34 and the settling run held 34 and 35, so the bench did not report the ten-cycle figures, as it must not when the codes differ. The calibration decks judge two codes from the transistor detector over four cycles, and at 0.3 fF the lock point at tt lies within a few tenths of a picosecond of code 34's threshold. Not mended.
- **Duty rows at ss** fail at both loads, as above.
- **Model bench at ss.** The control-stage deck fails, as above, so the model bench gives no record and no figure at ss.

The line's insertion at ss, −40 °C is 38.4 ps at 0.3 fF (budget 50 ps) and the coarse spare below the 3.2 GHz lock point falls from 3.31 to 2.35 steps at ss, 125 °C, the row with the least margin that passes.
