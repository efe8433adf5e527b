# Crossings of the operating ranges

The five sign-off corners pair the slow process with low supply and the fast process with high
supply, and the passives with the transistors. The crossings below run each block's shortest
bench where the specification's ranges (1.62 to 1.98 V, -40 to 105 C) allow the opposite
pairing. They are recorded outside CI and rerun with `make crossings`.

## Corners

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| ff_hot_low | ff | 1.62 V | 105 C | low |
| ss_cold_high | ss | 1.98 V | -40 C | high |
| tt_low | tt | 1.62 V | 27 C | typical |
| tt_high | tt | 1.98 V | 27 C | typical |
| ff_hot_rc_high | ff | 1.98 V | 105 C | high |
| ff_cold_rc_high | ff | 1.98 V | -40 C | high |
| ss_hot_rc_low | ss | 1.62 V | 105 C | low |
| ss_cold_rc_low | ss | 1.62 V | -40 C | low |

The configuration `benches/crossings.toml` includes `signoff/squall.toml` and adds only these
corners, so the cells, benches and rows are always those of sign-off (and a cell's layout key,
once added there, is used here too). `signoff sim` accepts the added corners through
`--corner`, which replaces each row's own corners, and it judges every row of the locked limits
and of the project at them. The benches are rf_sp (driver, power cell, switches and bias),
pa_comp (compression, efficiency and stress) and detcmp (detector and comparator). The code step
bench (settling after the search's worst code steps) runs there too.

## Results

Figures are from the power cell's extracted layout (capacitance only) and every other cell's
schematic, in the run
`signoff sim benches/crossings.toml rf_sp pa_comp detcmp code_step --corner ff_hot_low,ss_cold_high,tt_low,tt_high,ff_hot_rc_high,ff_cold_rc_high,ss_hot_rc_low,ss_cold_rc_low -j 2 --out build/crossings`
made by `make crossings` on commit c908aca. signoff leaves the judged table in
`build/crossings/spec/table.md` beside the run.

| Corner | P1dB (dBm) | Gain (dB) | Drain efficiency (%) | Supply power (mW) | S11 (dB) | mu, 0.1 to 20 GHz |
|---|---|---|---|---|---|---|
| Limit | >= 8 | >= 12 | >= 20 | <= 80 (tt only) | <= -10 (stretch) | >= 1 |
| ff_hot_low | 10.77 | 19.12 | 45.5 | 43.5 | -12.52 | 1.0017 |
| ss_cold_high | 14.87 | 26.34 | 58.0 | 84.5 | -15.55 | 1.0011 |
| tt_low | 11.75 | 20.90 | 50.6 | 47.3 | -14.05 | 1.0014 |
| tt_high | 14.30 | 25.11 | 55.7 | 79.7 | -14.11 | 1.0014 |
| ff_hot_rc_high | 12.74 | 24.31 | 45.1 | 70.4 | -14.32 | 1.0011 |
| ff_cold_rc_high | 12.05 | 30.94 | 44.8 | 67.3 | -16.54 | 1.0011 |
| ss_hot_rc_low | 9.63 | 16.11 | 40.5 | 38.6 | -12.08 | 1.0017 |
| ss_cold_rc_low | 12.04 | 20.89 | 55.8 | 47.3 | -13.17 | 1.0017 |

| Corner | Peak Vds (V) | Peak Vgd (V) | Vds, RF path (V) | Vgd, RF path (V) | Enable ripple (mV) | CMP above, below | Settling (ns) |
|---|---|---|---|---|---|---|---|
| Limit | <= 1.98 | <= 1.98 | | | <= 0.1 | 1, 0 | <= 90 |
| ff_hot_low | 1.62 | 1.62 | 0.846 | 1.450 | 0.041 | 1, 0 | 40.3 |
| ss_cold_high | 1.98 | 1.98 | 0.948 | 1.782 | 0.028 | 1, 0 | 43.2 |
| tt_low | 1.62 | 1.62 | 0.739 | 1.448 | 0.036 | 1, 0 | 48.5 |
| tt_high | 1.98 | 1.98 | 1.052 | 1.798 | 0.036 | 1, 0 | 38.3 |
| ff_hot_rc_high | 1.98 | 1.98 | 1.170 | 1.715 | 0.018 | 1, 0 | 49.2 |
| ff_cold_rc_high | 1.98 | 1.98 | 1.029 | 1.707 | 0.012 | 1, 0 | 37.8 |
| ss_hot_rc_low | 1.62 | 1.62 | 0.748 | 1.454 | 0.047 | 1, 0 | 46.4 |
| ss_cold_rc_low | 1.62 | 1.62 | 0.622 | 1.503 | 0.058 | 1, 0 | 45.1 |

The RF-path columns are pa_comp's own figures over the driver, the switches and the power cell.
The peaks of the stress rows equal the supply at every crossing and belong to the enable
buffers, which hold rail nodes. On the RF path the worst Vgd is the series switch of `seg_sw`.
The settling column is the code_step bench's worst time to 0.2 dB, against the row of the
project's own configuration.

## Misses

Supply power is 84.5 mW at ss_cold_high, above 80 mW. The specification bounds supply power at
typical only, so this is not a miss of the row at its own corner, but the table that signoff
writes marks it as missed because `--corner` applies every row at every crossing, and
`make crossings` therefore exits 1. The cold slow process at the high supply has the largest
gain (26.3 dB) and P1dB (14.9 dBm) and draws the most current. tt at 1.98 V draws 79.7 mW. Every
other figure meets its limit at every crossing, and the least P1dB is 9.63 dBm (ss_hot_rc_low).
The stability figure stays between 1.0011 and 1.0017 and is least at 20 GHz, the end of its
band, at every crossing.
