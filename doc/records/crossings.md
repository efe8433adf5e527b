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
bench is added by the make target once `signoff/squall.toml` defines `code_step`. It did not at
this run, so it was not run.

## Results

All figures are from the schematic (no cell has a layout yet), in the run
`signoff sim benches/crossings.toml rf_sp pa_comp detcmp --corner ff_hot_low,ss_cold_high,tt_low,tt_high,ff_hot_rc_high,ff_cold_rc_high,ss_hot_rc_low,ss_cold_rc_low -j 2 --out build/crossings`
made by `make crossings` on commit 03ebafd with the design files unchanged from it. signoff
leaves the judged table in `build/crossings/spec/table.md` and every value in `values.csv`
beside it.

| Corner | P1dB (dBm) | Gain (dB) | Drain efficiency (%) | Supply power (mW) | S11 (dB) | mu, 0.1 to 20 GHz |
|---|---|---|---|---|---|---|
| Limit | >= 8 | >= 12 | >= 20 | <= 80 (tt only) | <= -10 (stretch) | >= 1 |
| ff_hot_low | 11.10 | 19.57 | 41.3 | 46.0 | -12.72 | 1.0018 |
| ss_cold_high | 14.84 | 26.08 | 52.6 | 83.1 | -16.49 | 1.0012 |
| tt_low | 12.16 | 22.16 | 46.6 | 52.9 | -14.61 | 1.0014 |
| tt_high | 12.17 | 24.72 | 43.1 | 59.2 | -14.64 | 1.0014 |
| ff_hot_rc_high | 9.62 | 22.79 | 27.0 | 49.6 | -14.96 | 1.0012 |
| ff_cold_rc_high | 10.36 | 28.85 | 32.1 | 53.5 | -17.59 | 1.0012 |
| ss_hot_rc_low | 9.85 | 18.51 | 36.6 | 39.9 | -12.28 | 1.0018 |
| ss_cold_rc_low | 10.78 | 23.19 | 47.0 | 38.6 | -13.42 | 1.0018 |

| Corner | Peak Vds (V) | Peak Vgd (V) | Vds, RF path (V) | Vgd, RF path (V) | Enable ripple (mV) | CMP above, below |
|---|---|---|---|---|---|---|
| Limit | <= 1.98 | <= 1.98 | | | <= 0.1 | 1, 0 |
| ff_hot_low | 1.62 | 1.62 | 0.808 | 1.418 | 0.028 | 1, 0 |
| ss_cold_high | 1.98 | 1.98 | 0.915 | 1.717 | 0.016 | 1, 0 |
| tt_low | 1.62 | 1.62 | 0.703 | 1.395 | 0.022 | 1, 0 |
| tt_high | 1.98 | 1.98 | 1.025 | 1.750 | 0.018 | 1, 0 |
| ff_hot_rc_high | 1.98 | 1.98 | 1.105 | 1.678 | 0.008 | 1, 0 |
| ff_cold_rc_high | 1.98 | 1.98 | 0.986 | 1.695 | 0.007 | 1, 0 |
| ss_hot_rc_low | 1.62 | 1.62 | 0.706 | 1.416 | 0.029 | 1, 0 |
| ss_cold_rc_low | 1.62 | 1.62 | 0.608 | 1.464 | 0.032 | 1, 0 |

The RF-path columns are pa_comp's own figures over the driver, the switches and the power cell.
The peaks of the stress rows equal the supply at every crossing and belong to the enable
buffers (`xdut.xbuf_en14.x0` and `xdut.xbuf_en15.x0`), which hold rail nodes. On the RF path
the worst Vgd is the series switch of `seg_sw` (`xdut.xpa.xsw1.xm5` or `xdut.xpa.xsw16.xm5`) and
the worst Vds a common-source device of the core at an end of the row.

## Misses

Supply power is 83.1 mW at ss_cold_high, above 80 mW. The specification bounds supply power at
typical only, so this is not a miss of the row at its own corner, but the table that signoff
writes marks it as missed because `--corner` applies every row at every crossing. The cold
slow process at the high supply draws the most current, with the largest gain (26.1 dB) and
P1dB (14.8 dBm). Every other figure meets its limit at every crossing.

The lowest P1dB, 9.62 dBm at ff_hot_rc_high, is above the worst of the sign-off corners (9.0 dBm
at ss_hot). The lowest drain efficiency, 27.0 % at ff_hot_rc_high, is 0.4 points below the worst
of the sign-off corners (27.4 % at ff_hot) and 7 points above the limit. Its cause was not
looked into. The stability figure stays between 1.0012 and 1.0018 and is least at 20 GHz, the
end of its band, at every crossing. The wide sweep in the stability record shows why.
