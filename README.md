# arbtx915

arbtx915 is a 902–928 MHz transmit front end for an IEEE 802.15.4 sensor-node radio, on IHP
SG13G2 at 1.2 V (1.08–1.32 V, −40 to 85 °C). It upconverts I and Q baseband from the radio's
VGAs with a pair of passive quads and drives a 50 Ω antenna directly through a class-AB cascode
stage and a folded-cascode class-AB driver, both biased by a self-biased beta multiplier. Both
stages run at low gate-source voltage, with gate-source MIM capacitors that swamp the input
devices' bias-dependent Cgs; the quads' cold side is AC-grounded on chip.

```
 BBIP,BBIN ─┐  ┌───────────┐ rf  ┌─────────┐ ld1 ═L1═ VDD    ┌──────────┐ ld2 ═L2═ VDD
 BBQP,BBQN ─┼─▶│ mixer_iq  ├────▶│ cascode ├──────┬────────▶│  driver  ├──── lout ═L3═ GND
 LOIP..LOQN ─┘ │ 2 quads   │     │ M1 lv   │      C1        │ M3 hv in │ C3,C4 ─▶ RFOUT ═bw═ 50 Ω
               │ cold side │     │ M2 hv   │                │ M4 hv p  │
               │ AC-ground │     │ Cex1    │ ls1═Ls1        │ Cex2     │ ls2═Ls2
               └─────┬─────┘     └────▲────┘                └────▲─────┘
                bbcm │  vlob          │ vb1                       │ vb3, vb4
                     └──────────▶ ┌───┴───────────────────────────┴──┐
                                  │ bias: beta multiplier + start-up, │
                                  │ replicas for vb1, vb3, vb4, vlob  │
                                  └───────────────────────────────────┘
 ═ off-chip (benches/lib/board.sp): pad, bond wire, lumped inductor, Q = 30 at 916 MHz
```

## Results

RESULTS_TABLE

## Set up and run

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, GNU make,
Python 3.11 with the packages of `requirements.txt`, and **`signoff`**, the project's sign-off
command, which judges every figure against the locked limits. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

    python3 -m pip install -r requirements.txt
    make run      # the whole front end at typical from power-up; prints its output lines
    make test     # measurement tests, `signoff run` on every configuration, the open items

`make sim BENCH=cim3 CORNER=slow_cold` runs one bench at one corner while designing. CI
(`.ci/run`) installs the Python packages and runs `make test`.

## Layout of the repository

| path | what |
|---|---|
| `cells/` | one subcircuit a file: `mixer_iq`, `cascode`, `driver`, `bias`, and the top `arbtx915` |
| `benches/` | ngspice decks (`fn`, `gain`, `iq`, `sp`, `startup`); `benches/lib/` the board harness, the bench circuit and the drive levels |
| `arbtx915/` | the measurement package: raw files, coherent spectra, gain, compression, CIM3, drive search, terminal stress, S-parameters; `benches.py` the command benches (`comp`, `cim3`, `lo`, `stress`), `post.py` the decks' post-run figures |
| `tests/` | tests of the measurements; `tests/faults/` the planted faults |
| `signoff/` | `arbtx915.limits.toml` (locked limits), `arbtx915.toml` (the configuration), `pending` (open items) |
| `doc/` | `design_review.rst` (the plan's review), `failures.rst` (design failures, cause and fix) |

## Open items

`signoff/pending` lists every row not met yet, with its best figure, and every part of the
specification not built yet: the Python system model (and so the model-agreement and EVM
rows), the layout with its DRC, LVS and extracted runs, and the model and layout faults. CI
prints it on every run.
