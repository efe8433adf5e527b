# Stability over a wide band

The stability row judges Edwards-Sinsky mu of rf_sp from 0.1 to 20 GHz, and at every sign-off
corner and crossing its least value sits at 20 GHz, the end of that band. The wide sweep runs
rf_sp's own deck from 0.01 to 60 GHz to show where mu turns. It is recorded outside CI and rerun
with `make mu-sweep`.

## Method

The command `benches/rf_sp_wide.py` reads `benches/rf_sp.sp`, replaces its two AC sweeps with
100 points a decade from 10 MHz to 60 GHz and changes nothing else. It takes the S-parameters
with rf_sp's own measurement and prints the least mu, its frequency, whether that frequency is
an end of the sweep (`mu_min_at_edge`), and every local minimum inside the sweep
(`mu_turn1_ghz`, `mu_turn1` and so on).

## Results

Figures are from the schematic, in the run
`signoff sim benches/records.toml rf_sp_wide --corner tt,ff_cold -j 2` made by `make mu-sweep`
on commit 03ebafd with the design files unchanged from it. The bench prints the least value,
its frequency and the local minimum. The values at fixed frequencies, the maxima and the
S-parameters quoted below were read from the same run's raw files with rf_sp's measurement.

| Corner | Least mu | Where | Local minimum | mu at 0.1 GHz | mu at 20 GHz | mu at 60 GHz |
|---|---|---|---|---|---|---|
| tt | 1.0001 | 0.01 GHz (sweep end) | 1.118 at 3.85 GHz | 1.0081 | 1.0014 | 1.0008 |
| ff_cold | 1.0001 | 0.01 GHz (sweep end) | 1.149 at 3.94 GHz | 1.0063 | 1.0018 | 1.0010 |

Mu has a single turn inside the sweep, a minimum near 3.9 GHz between maxima at 1.68 GHz (1.63
at tt) and 6.25 GHz (2.59 at tt, 2.20 at ff_cold). Below the first maximum and above the second
it falls steadily toward 1, and it does not turn again down to 10 MHz or up to 60 GHz.

The approach to 1 at both ends is not a loss of margin against oscillation. The reverse
transmission of the schematic is below -100 dB over the whole sweep (S12 from -109 to -237 dB),
so the two-port is unilateral and mu reduces to 1/|S22|. Outside the band the output network is
almost purely reactive (|S22| of 0.9999 at 10 MHz and 0.9992 at 60 GHz at tt), which puts mu just
above 1. For the same reason, the in-band figure of the stability row reads the output
reflection at 20 GHz rather than a feedback path. Meeting the design target of 1.05 in band would
take |S22| below 0.95 at 20 GHz.

These figures are for the schematic, whose only reverse paths are the device capacitances. The
extracted layout adds coupling between the feed lines and the input, and the sweep should be
repeated on it.
