# Absolute maximum input drive

The absolute maximum input drive is the highest available input power at which no thin-oxide
nfet of the RF path exceeds 1.98 V peak Vds or Vgd. It is found on pa_comp's circuit, with the
code held at the top and the comparator idle, on a stepped input that continues far above P1dB.
This record gives it at every corner. It is kept outside CI and rerun with `make abs-max`.

## Method

The command `benches/abs_max.py` runs at one corner.

1. It takes pa_comp's own deck and replaces only its input and its transient. The input is a
   staircase of available power from a 50 ohm source, from -12 to +12 dBm in 1 dB steps of 40
   RF cycles (16.7 ns) each, written in the same form as pa_comp's input. The transient runs at
   pa_comp's 10 ps step.
2. The thin-oxide nfets (sky130_fd_pr__nfet_01v8 and nfet_01v8_lvt, 123 devices, the kit
   standard-cell buffers included) are found by flattening the deck, and only their nodes, the
   source, the output and the enable buffer outputs are saved.
3. Each step's available power is measured from the source over its last three quarters and
   must lie within 0.1 dB of the step's level.
4. The peak |Vds| and |Vgd| of every device are taken over the whole of each step, so any
   overshoot at the step edge counts. The RF path is the driver and the power cell with its
   switches, as pa_comp defines it.
5. The first step at which an RF-path device passes 1.98 V is found. The absolute maximum drive
   is the step before it. The command fails if no step passes the limit or the first step
   already does, and also if the RF-path peak in the last quarter of any step up to the first
   one over differs by more than 10 mV from the peak in the quarter before.

The devices off the RF path are reported apart and do not set the figure. Their largest peak is
that of the enable buffers, which hold rail nodes at the top code, so it is VDD plus the ripple
on the buffer outputs.

## Results

The figures come from the run `signoff sim benches/records.toml abs_max -j 2 --out
/tmp/rec_abs_max_all`, which runs the five corners as `make abs-max` does, with this record's
bench added to the design of commit 4d5247e (commit c34fc7b changed only a note in the
detector's schematic). pa_core is its extracted layout (capacitance only), every other
block its schematic, and the buffers the kit's standard-cell netlists.

| Corner | Absolute maximum drive | RF-path Vds there | RF-path Vgd there | Margin | First step over | Peak there (device) | Off-path peak above VDD | Enable ripple |
|---|---|---|---|---|---|---|---|---|
| tt | +5 dBm | 0.929 V | 1.889 V | 91 mV | +6 dBm | 2.017 V Vgd (`xdrv.xm1`) | 24 uV | 0.051 mV |
| ss_hot | +4 dBm | 0.782 V | 1.884 V | 96 mV | +5 dBm | 2.010 V Vgd (`xdrv.xm1`) | 13 uV | 0.028 mV |
| ss_cold | +4 dBm | 0.651 V | 1.876 V | 104 mV | +5 dBm | 1.995 V Vgd (`xdrv.xm1`) | 18 uV | 0.038 mV |
| ff_hot | +6 dBm | 1.220 V | 1.871 V | 109 mV | +7 dBm | 2.011 V Vgd (`xdrv.xm1`) | 32 uV | 0.066 mV |
| ff_cold | +6 dBm | 1.079 V | 1.911 V | 69 mV | +7 dBm | 2.042 V Vgd (`xdrv.xm1`) | 41 uV | 0.087 mV |

Device paths are under `xdut`. The margin is 1.98 V less the larger RF-path peak at the absolute
maximum step. The off-path peak and the enable ripple are those of the same step.

The worst corners are ss_hot and ss_cold, where the absolute maximum input drive is +4 dBm
available. This is the figure for the datasheet. It lies 13.4 dB above the whole bench's
nominal drive of -9.4 dBm, the input P1dB at tt.

At every corner the first device to pass the limit is the driver's common-source nfet
(`xdrv.xm1`), in Vgd. Its gate follows the input through the series input match and its drain,
the cascode node, swings in antiphase, so its Vgd rises by 120 to 140 mV from the last step
within the limit to the first step over. At the fast corners the series switches of the
segments are the worst RF-path devices up to +5 dBm. Their Vgd is largest at -3 to -2 dBm
(1.839 V at ff_hot, 1.903 V at ff_cold) and falls slowly above that, and the driver overtakes
them at +6 dBm.

Each step's available power was within 0.02 dB of its level. Up to the first step over, the
RF-path peak moved by at most 1.3 mV between the last two quarters of a step, and the peak over
the whole step exceeded the peak over its last quarter by at most 9.9 mV (ff_hot, on the segment
switches). The 1 dB grid therefore sets the resolution of the figure.
