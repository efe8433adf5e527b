# CW check of pa_comp's stepped input

pa_comp takes P1dB, drain efficiency and supply power from one transient whose input rises by
1 dB every 10 RF cycles (4.2 ns). Any part of the circuit that follows the drive more slowly
than that is measured before it has settled at each step, so the stepped figures can differ
from those of a CW measurement. This record compares the two on the same circuit at tt, ss_hot
and ff_hot. It is kept outside CI and rerun with `make pa-comp-cw`.

## Method

The command `benches/pa_comp_cw.py` runs at one corner.

1. It runs pa_comp's own deck and measures it with pa_comp's own code. These are the stepped
   figures.
2. It runs the same deck with the input held at one level from the start, for 300 ns at 10 ps
   steps. Each CW figure is taken over the last 20 ns, over which the output envelope (in
   windows of 12 RF cycles) must move less than 0.05 dB, or the command fails.
3. The CW levels are levels of pa_comp's input grid: -35 dBm for the small-signal gain, and the
   step before, at and after the step where pa_comp takes its figures. Where the CW 1 dB point
   lies outside those, up to two more grid levels are run.
4. CW P1dB is interpolated between the two levels either side of 1 dB of compression, with the
   CW small-signal gain as the reference. CW drain efficiency and supply power are taken at the
   first level that reaches 1 dB of compression. Both follow pa_comp's definitions and use its
   functions.

The command also prints the DC of segment 8's gate (`xdut.xpa.p8`), VBPA and the drain DC
(`xdut.dout`) in pa_comp's P1dB step and in the CW run at the same level.

The aim is agreement within 0.3 dB in P1dB, 1 point in drain efficiency and 1 mW in supply
power.

## Results

The figures come from the run `signoff sim benches/records.toml pa_comp_cw --corner
tt,ss_hot,ff_hot -j 2 --out build/pa_comp_cw` made by `make pa-comp-cw` on commit c908aca.
pa_core is its extracted layout (capacitance only) and every other cell its schematic.

| Corner | Figure | Stepped | CW | Stepped - CW |
|---|---|---|---|---|
| tt | P1dB | 13.317 dBm | 13.323 dBm | -0.006 dB |
| tt | Drain efficiency | 53.95 % | 53.97 % | -0.02 points |
| tt | Supply power | 62.88 mW | 62.95 mW | -0.06 mW |
| ss_hot | P1dB | 9.509 dBm | 9.528 dBm | -0.019 dB |
| ss_hot | Drain efficiency | 37.34 % | 37.40 % | -0.06 points |
| ss_hot | Supply power | 39.60 mW | 39.66 mW | -0.06 mW |
| ff_hot | P1dB | 12.181 dBm | 12.189 dBm | -0.008 dB |
| ff_hot | Drain efficiency | 43.85 % | 43.86 % | -0.01 points |
| ff_hot | Supply power | 63.28 mW | 63.34 mW | -0.05 mW |

An earlier run of the same command on commit 295bbc7 (choke 1.8 nH) agreed as closely, within
0.02 dB, 0.06 points and 0.07 mW. Efficiency and supply power are taken at the same input level in both runs at every corner.
The small-signal gains agree within 0.01 dB.

The stepped input therefore gives the CW figures at every corner run, with a margin of more
than ten to one on each aim, and its 10-cycle steps are kept. The grid was extended from 32 to
35 steps (-36 to -2 dBm), because at ss_hot this circuit first reaches 1 dB of compression
between -6 and -5 dBm, which was the last step of the 32-step grid.

## Previous segment gate bias

On the design files of commit 03ebafd the segment gate took VBPA through a minimum-size
nfet_01v8 pass, and the stepped and CW figures disagreed. These figures come from an earlier
version of the same command (one-cycle envelope windows for the settling check), run through a
scratch configuration at tt and ss_hot with the 32-step input and every cell from its
schematic.

| Corner | Figure | Stepped | CW | Stepped - CW |
|---|---|---|---|---|
| tt | P1dB | 13.247 dBm | 13.769 dBm | -0.52 dB |
| tt | Supply power at -9 dBm in | 63.2 mW | 68.9 mW | -5.7 mW |
| tt | Segment 8 gate DC at -9 dBm in | 0.882 V | 0.919 V | -37 mV |
| ss_hot | P1dB | 9.009 dBm | 10.567 dBm | -1.56 dB |
| ss_hot | Drain efficiency | 30.87 % at -8 dBm | 32.27 % at -6 dBm | -1.40 points |
| ss_hot | Segment 8 gate DC at -8 dBm in | 0.848 V | 0.924 V | -76 mV |

In those runs the gate's DC climbed with drive to 0.12 to 0.13 V above VBPA and, in the CW runs
near P1dB, approached its final level with a time constant of about 45 ns at tt and 85 ns at
ss_hot, while VBPA itself moved by less than 6 mV. The stepped run therefore met each level with the gate still low, so its
segments drew less current and compressed earlier. With the present gate bias the gate's
DC stays at VBPA under drive, and the same 10-cycle steps agree with CW. The whole of the
earlier disagreement came from the gate bias, and none of it called for longer steps.
