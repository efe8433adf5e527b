# squall-drive datasheet

squall-drive amplifies a 2.4 GHz input from a 50 ohm source into a 50 ohm load, and trims its
own output power at start-up by switching 1 to 16 equal segments of its power cell. Unless a
figure names another run, it comes from the run `signoff run signoff/squall.toml` on commit
c908aca, made the way `.ci/run` makes it, at the corner given. In that run the power cell
(`pa_core`, and `pa_core_cs` for fmax) is its extracted layout (capacitance only) and every other
block is its schematic.

## Ports

| Port | Direction | Function |
|---|---|---|
| RFIN | in | RF input, 50 ohm, AC coupled |
| RFOUT | out | RF output into 50 ohm, AC coupled |
| IREF | in | 20 uA reference current into the pin |
| TGT | in | Target level (see below), draws about 55 uA towards TGTREF |
| TGTREF | in | 0.9 V reference of the target |
| clk | in | 25 MHz search clock |
| rst_n | in | Asynchronous reset, active low |
| start | in | A rising edge starts one search |
| manual | in | Takes code_in instead of searching |
| code_in[3:0] | in | Manual code |
| code[3:0] | out | Code in use, n enables n + 1 segments |
| done | out | High from the end of a search until the next start edge or reset |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Design

The driver is a 70 um nfet_01v8 common-source stage at 4.2 mA (60 uA/um) under a g5v0d10v5
cascode, with a 4.7 nH drain inductor that resonates the gate feed. The power cell is 16 equal
segments, each a 40 um nfet_01v8 under a 128 um g5v0d10v5 cascode, joined by centre-fed gate
(met3) and drain (met4) feed lines whose R and L follow the drawing and whose C comes from its
extraction. The output network is a 2.4 nH choke, a 5 pF DC block and a low-pass L-section that
presents about 38 ohm at the cascode drains.

Each segment's gate is fed from the gate feed through its `seg_sw`: a series nfet_01v8 switch
whose gate follows its channel through 56 kohm, a 0.39 pF coupling MIM, and a 5.7 kohm bias
resistor from VBPA. The bias reaches the segment through a 4 um low-vt pass (L 0.35 um) that is
on while the segment is enabled, and a 0.2 pF MIM on the pass keeps the RF off it, so the gate's
DC stays at VBPA under drive. VBPA comes from a 128 um replica of the segment device at 1 mA
(7.8 uA/um), which biases the segments deep in class AB. Their gain then rises with drive until
the drain reaches its knee, so P1dB is set by the load line. The gate feed sits at VBFEED (about
0.33 V, 1 mA into 330 ohm) through 1 kohm. An off segment's gate is held at VSS, and a dummy MIM
replaces its load on the feed.

## Operation

After reset the code is 0 and one segment is on. A rising edge of start, sampled by clk, begins a
search. The logic waits 4 clocks, then tries each bit from the most significant one. A trial
code is applied for two clocks and a half before the comparator is strobed (100 ns), and the bit
is cleared at the end of the third clock when the output is above the target. done rises
16 clocks after the start edge (640 ns) and the code then holds. start is ignored during a
search, and a start held high starts no second search.

The target is set at TGT. With k_tap = 0.3265, the tap ratio of the detector measured at tt by
the detcmp bench,

    P_target = ((V(TGT) - V(TGTREF)) / (2 k_tap))^2 / 50 ohm / 10^(1.4 / 10)

The factor 10^(1.4/10) sets the comparator's trip 1.4 dB above the square-law power. The detector
trips 0.2 to 1.2 dB below that power over the corners, and the search ends on the largest code
below the trip, so the offset puts the trim error on both sides of the target. The 1.4 dB was
chosen from whole runs at these five corners during design, so the trim errors below are not
an independent check of it.

| Corner | Top level (dBm) | Target (dBm) | Code | Output (dBm) | Trim error (dB) |
|---|---|---|---|---|---|
| tt | 13.15 | 10.01 | 9 | 10.02 | 0.01 |
| ss_hot | 7.96 | 4.83 | 10 | 4.92 | 0.09 |
| ss_cold | 11.72 | 8.58 | 9 | 8.55 | 0.03 |
| ff_hot | 12.75 | 9.59 | 11 | 10.45 | 0.86 |
| ff_cold | 15.56 | 12.39 | 9 | 13.48 | 1.09 |

The target is 3 dB below the top level, and the input is -9.4 dBm (the nominal drive, within
0.3 dB of the input P1dB at tt). With device mismatch (8 fixed-seed samples at tt) the trim error
lies between 0.12 and 1.62 dB. After each code step the output settles to within 0.2 dB in at
most 69 ns (code 0 to 8 at ss_hot), and it is within 0.05 dB of its settled level at the strobe
at every corner (code_step bench).

## Performance

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| P1dB (dBm) | 13.3 | 9.5 | 12.0 | 12.2 | 11.3 |
| Small-signal gain (dB) | 23.4 | 16.7 | 21.6 | 23.5 | 30.0 |
| Drain efficiency at P1dB (%) | 53.9 | 37.3 | 52.3 | 43.8 | 42.7 |
| DC drain voltage at P1dB (V) | 1.70 | 1.55 | 1.53 | 1.89 | 1.90 |
| S11 at 2.4 GHz (dB) | -14.1 | -13.5 | -15.5 | -12.6 | -13.7 |
| Stability mu, least from 0.1 to 20 GHz | 1.0014 | 1.0011 | 1.0011 | 1.0017 | 1.0017 |
| Settling after the worst code step (ns) | 41.5 | 69.3 | 62.8 | 32.8 | 26.8 |
| Supply power at P1dB (mW) | 62.9 | | | | |

P1dB and drain efficiency from pa_comp's stepped input agree with CW runs of the same circuit
within 0.02 dB, 0.06 points and 0.07 mW at tt, ss_hot and ff_hot (`doc/records/pa_comp_cw.md`).
The fmax of the 16 extracted common-source segments with their feed lines is 0.909 of one unit
cell's at tt (41.8 GHz against 46.0 GHz). Mu's least value lies at 20 GHz, the end of the row's
band, where the output is almost lossless, and a sweep from 0.01 to 60 GHz shows one turn inside
the band, near 4.5 GHz (`doc/records/mu_sweep.md`). P1dB meets the plan's design target of 9 dBm at
ss_hot, the supply power of 62.9 mW at tt is 0.9 mW above its design target of 62 mW, and the aim
of 10 dBm P1dB at every corner is missed at ss_hot (9.5 dBm).

## Stress margins

Peak voltages of every nfet_01v8 and nfet_01v8_lvt with the input at P1dB, from pa_comp. The
enable and clock buffers and the idle comparator hold rail nodes, so their peak is the supply.

| Corner | Vds, RF path | Vgd, RF path | Worst device (Vgd, RF path) | Any thin-oxide nfet |
|---|---|---|---|---|
| tt | 0.90 V | 1.62 V | series switch of segment 16 | 1.80 V |
| ss_hot | 0.76 V | 1.39 V | series switch of segment 1 | 1.62 V |
| ss_cold | 0.64 V | 1.45 V | series switch of segment 1 | 1.62 V |
| ff_hot | 1.15 V | 1.78 V | series switch of segment 16 | 1.98 V |
| ff_cold | 1.01 V | 1.77 V | series switch of segment 16 | 1.98 V |

The RF path is the driver and the power cell with its switches. The limit is 1.98 V. Figures
are printed to 1 mV. Unrounded, the rail-held buffers reach 1.980015 V at ff_hot and
1.980010 V at ff_cold, and their output ripple is at most 0.036 mV, which the project's own row
holds to 0.1 mV.

## Layout

![Drawn power cell with its feed metal](layout.png)

The row holds a dummy, 16 segments at a 7.95 um pitch and a dummy, every segment in the same
orientation and surroundings. The cascode is folded into four rows of eight fingers above the
common-source device. The gate feed (met3, 10 um) runs below the row and the drain feed (met4,
16 um) above it, each centre fed. `signoff run signoff/pa_core.toml` passes DRC, LVS and the
spread of the 16 segments' drain currents (0.15 %, at most 2 %).

## Curves

![Output power and gain against input power at tt](pout_pin.png)

![S21 and S11 at tt](sparams.png)

![Output power and code during the search at tt](search.png)
