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

Figures are from the power cell's extracted layout (capacitance only) and every other cell's
schematic, in the run `signoff sim benches/records.toml rf_sp_wide --corner tt,ff_cold -j 2`
made by `make mu-sweep` on commit c908aca.

| Corner | Least mu | Where | Turns inside the sweep | Local minimum |
|---|---|---|---|---|
| tt | 1.0001 | 0.01 GHz (sweep end) | 1 | 1.0181 at 4.22 GHz |
| ff_cold | 1.0001 | 0.01 GHz (sweep end) | 1 | 1.0551 at 4.22 GHz |

Mu has a single turn inside the sweep, near 4.2 GHz, and falls steadily toward 1 below 1 GHz
and above 10 GHz, where the output network is almost lossless and mu is close to 1/|S22|. The
turn near 4.2 GHz is where the cascode drains show a slightly negative conductance. With a
1.8 nH choke the output's |S22| rose to 1.0022 there at ss_cold and mu fell to 0.9978, which is
why the choke is 2.4 nH (see the failure notes). In the first circuit's schematic the same
minimum was 1.118 at 3.85 GHz at tt.
