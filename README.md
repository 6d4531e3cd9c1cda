# bandboost-tx

A 25 Gb/s NRZ transmitter slice for the host ports of a switch ASIC driving a retimer, on the ASAP7
predictive FinFET models at 0.7 V. Its equaliser is transmit pre-distortion by a composite
current-mode driver: a DC driver steers a steady current, and a high-frequency booster beside it takes
the data on its gates through single-pole RC high-pass filters, so it adds current only at
transitions. It is pre-layout: hand-written SPICE blocks, ngspice benches, and a Python link model
(the channel today; the statistical eye later). The training logic (SystemVerilog) is not built yet.

```
 bench 6.25 GHz quadrature clocks --> 4 x clkbuf --> ck0..ck270 --+----------------------+
                                                                  v                      v
 logic (bench model today): 16-bit words at 1.5625 GHz --> ser16to4 (16:4 CMOS) --q0..q3--> mux4 (4:1 CML)
                                  ^                           | ckw                      | 25 Gb/s
                                  +---------------------------+                          v
                                                                                      predrv
                                                               +-------------------------+--------------+
                                                             dcdrv (steady tail)     booster (RC high-pass on
                                                               |                      its gates, b0..b2)
                                                               +----------+--------------+
 bias (bench reference current, idle) --> tails     pad_p / pad_n: term x2 (c0..c4, 50 ohm), pad_esd x2 (200 fF)
                                                                          |
                                   channel (project model: 100 ohm stripline, 14 dB at 12.5 GHz, 90 ohm connector)
                                                                          |
                                                   bench receiver: 50 ohm a side to vdd, 200 fF a side
```

The blocks, their ports and the conventions they keep are in [docs/blocks.md](docs/blocks.md); the
design failures met so far, with cause and fix, in [docs/failures.md](docs/failures.md).

## Set-up and the two main commands

On a fresh machine with the tools below (ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Python 3.11):

    make lane CORNER=tt    # installs the Python packages, then runs the whole transistor lane at tt:
                           # prints errors, bits, eye height and width, energy per bit
    make test              # installs the Python packages, then runs the tests (pytest)

`make` alone lists every target. The lane takes about 5 minutes of one core at a corner (about one CPU
second a bit: 294 bits after 2.8 ns of start-up), plus about half a minute for the block benches.

## Results

Every figure below is from transistors (schematic: ngspice on the ASAP7 models, with estimated
junction areas and wire loads, no layout), made by `signoff run signoff/bandboost.toml` in the CI run of
2026-12-18 (`.ci/run` from a clean clone), benches `lane` and `blocks` (the same script,
`benches/lane.py`), at the corners of the specification; the plot is from `make lane CORNER=tt`
and `make plots` on the same sources. The
codes are set by hand (termination code 16, mid-code; boost code 4, chosen for the project's channel):
the sequencer that will find them is not built, so no figure here is "after calibration" yet.

| row | limit | tt | ss | ff | met? |
|---|---|---|---|---|---|
| PRBS7 errors at the far end, bits compared | 0 in at least 254 | 0 in 254 | 0 in 254 | 0 in 254 | yes |
| far-end eye height (mV) | at least 35 at ss | 120.5 | 81.5 | 134 | yes |
| far-end eye width (UI, at the 0 V threshold) | at least 0.40 at ss | 0.85 | 0.78 | 0.88 | yes |
| energy per bit, every supply (pJ/bit) | at most 2.0 at tt | 0.84 | 0.69 | 0.96 | yes |
| DC swing into 100 ohm at the pad (mVppd), boost code 4 | at least 300 at ss | 345 | 342 | 324 | yes |
| output impedance of each side (ohm), high and low pad | 47 to 53 | 47.6, 39.5 | 55.5, 37.7 | 40.2, 36.9 | no |
| return loss at the pad, 0.1 to 6.25 GHz (dB) | at least 10 | 11.1 | 10.4 | 11.3 | yes |
| boost at 12.5 GHz over 781 MHz, code 0 (dB) | at most 0 | -1.88 | -3.35 | -1.31 | yes |
| boost at code 7 (dB) | at least 6 | 6.35 | 4.66 | 7.23 | no (ss) |
| largest boost step (dB) | at most 2 | 1.90 | 1.88 | 2.01 | no (ff) |
| smallest boost step (dB) | at least 0 | 0.35 | 0.45 | 0.31 | yes |
| return loss at 12.5 GHz (dB), stretch | at least 8 | 5.9 | 5.4 | 6.5 | no |

The energy counts the lane's supply and the far-end termination supply (the DC-coupled receiver's
termination carries part of the driver's current), over the 254 counted bits; the bench clock
generator and the bench model of the logic are not counted. A run of 254 bits shows that those bits
were right; it proves no low error rate. The far-end eye of the typical corner (transistors, the lane
bench at tt):

![far-end eye at tt](docs/eye_tt.png)

The channel's loss (model, the lumped ladder that the lane simulates):

![channel loss](docs/channel_loss.png)

What is not yet met or built stands in [signoff/pending](signoff/pending), each with its reason, and
CI prints it. Among it: the calibration replica, the duty-cycle corrector and phase detector, the
logic and its flow, the statistical-eye model, the doubled-wire-load run, the faults and the datasheet.

## Sign-off

The project needs the `signoff` command (installed on this machine; `signoff help`). It judges the
benches against the specification's locked limits (`signoff/bandboost.limits.toml`, an equal copy of
the locked file, included by `signoff/bandboost.toml`). Only a last line of **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list, and it is not a
sign-off. CI (`.ci/run`) installs the Python packages, prints the tools' versions, runs `make test`,
then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`; it fails on a
failed test, SIGNOFF FAIL or SIGNOFF ERROR.

## Layout

| path | what |
|---|---|
| `circuits/` | one leaf block a file (`.subckt` with the ports of docs/blocks.md), and the composite levels `tx_drv.sp`, `bandboost_tx.sp` |
| `benches/lane.py`, `benches/lane_deck.py` | the command bench (block benches, then the whole lane deck) |
| `benches/blocks/` | the block benches (decks and their scripts) |
| `benches/channel.sp` | the channel subcircuit, generated by `make channel` from `bandboost/channel.py` |
| `bandboost/` | the Python package: channel model, PRBS, raw-file reader, eye, measurements, lane check, run folders |
| `tests/` | pytest; `tests/cases/` holds inputs the project writes, `tests/fixtures/` files from elsewhere (none yet) |
| `signoff/` | the signoff configuration, the locked limits' copy, the pending list |
| `docs/` | block page, failures, plots |

Python packages: NumPy, SciPy, scikit-rf, matplotlib and pytest, from `requirements.txt`; all are
served by the registry here.
