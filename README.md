# khora-strobe

khora-strobe is a quarter-cycle strobe DLL for the PHY of a wide stacked-memory interface. It takes a forwarded clock of 2.4 to 3.2 GHz and returns a strobe delayed by a quarter period into 20 fF, at 50% duty or a preset, with lock and loss-of-lock flags. It is a pre-layout design on the ASAP7 FinFET models at 0.7 V.

A master line of four identical sections is locked to one period by a bang-bang loop. A fifth section, the slave, takes the same code and so delays the clock by a quarter period. The slave drives the strobe driver, which sits inside a fast-locking pulsewidth control loop that sets the duty. The controller runs from the clock divided by four.

```
               +-------------------- master line, one code --------------------+
 clk_in --RX--+--> SEC0 --> SEC1 --> SEC2 --> SEC3 --+                           |
 (50 ohm,     |                                      v                           |
  20 ps)      +--------------------------------> BBPD --> retime --> CTRL (SV) --+ code, ld
              +--> DIV4 -------------- logic clock -------------------^
              |
              +--> SEC4 (slave) --> control stage --> driver --+--> strobe (20 fF)
                                         ^                      | strobe, strobe_b
                                    error amp <-- vc, vr <-- pumps P, N <-- switched current
                                                    |                         ^
                                                    +--> VDDC (8 comparators) -+
```

## Status

This is the first cut: every analog block as transistors at the typical corner, the controller's fine tracking, and the closed loop signed off at tt. The results below come from the runs named beside them. Everything not yet met or not yet built is listed in `signoff/pending`, which CI prints.

RESULTS_TABLE

## Commands

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45, xschem, Icarus Verilog and Python 3 with the packages in `requirements.txt`. Only a last line of `SIGNOFF PASS` from `signoff run signoff/strobe.toml` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

| Job | Command |
|---|---|
| Closed loop at tt, printing its figures | `make loop CORNER=tt` |
| Tests (what CI calls) | `make test` |
| Whole sign-off | `make signoff` |

`make all` netlists the xschem leaves into `build/cells`, copies the hand-written levels into `build/spice` and adds 0.15 fF ({cwire}) on every internal net of both. Python packages are taken from PyPI as named in `requirements.txt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics |
| `xschem/` | the FinFET symbols of the project |
| `spice/` | hand-written levels above the leaves |
| `benches/` | signoff command benches and their measurement code |
| `rtl/` | the controller in SystemVerilog |
| `model/` | behavioural models fitted to the benches |
| `tests/` | pytest tests; `tests/cases/` holds inputs written here |
| `doc/` | design notes, the review table and the plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
