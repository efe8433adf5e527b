# squall-drive datasheet

squall-drive amplifies a 2.4 GHz input from a 50 ohm source into a 50 ohm load, and trims its
own output power at start-up by switching 1 to 16 equal segments of its power cell. Every figure
here is from the schematic (no layout is extracted yet), in the run
`signoff run signoff/squall.toml` that `.ci/run` made on a clean clone, at the corner given.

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

## Operation

After reset the code is 0 and one segment is on. A rising edge of start, sampled by clk, begins
a search. The logic waits 4 clocks, then tries each bit from the most significant one, with the
trial code applied for one clock and a half before the comparator decides. A bit is cleared when
the output is above the target. done rises 12 clocks after the start edge (480 ns) and the code
then holds. start is ignored during a search, and a start held high starts no second search.

The target is set at TGT. With k_tap = 0.3265, the tap ratio of the detector measured at tt by
the detcmp bench,

    P_target = ((V(TGT) - V(TGTREF)) / (2 k_tap))^2 / 50 ohm

and a target 3 dB below the top level is met within 0.79 dB at tt (whole bench).

## Performance

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| P1dB (dBm) | 13.2 | 9.0 | 10.7 | 9.4 | 10.1 |
| Small-signal gain (dB) | 23.7 | 18.2 | 22.8 | 22.7 | 28.7 |
| Drain efficiency at P1dB (%) | 49.0 | 30.9 | 43.3 | 27.4 | 32.6 |
| S11 at 2.4 GHz (dB) | -14.6 | -14.1 | -16.5 | -12.7 | -13.8 |
| Stability mu, least from 0.1 to 20 GHz | 1.0014 | 1.0011 | 1.0012 | 1.0018 | 1.0018 |
| Trim error, target 3 dB below the top (dB) | 0.79 | 2.22 | 0.84 | 0.01 | 0.71 |
| Supply power at P1dB (mW) | 63.2 | | | | |

The trim error at ss_hot misses its limit of 2 dB and is on the pending list. With device
mismatch (8 fixed-seed samples at tt) the trim error lies between 0.44 and 1.22 dB. The fmax of
the 16 common-source segments with their feed lines is 0.951 of one unit cell's at tt.

## Stress margins

Peak voltages of nfet_01v8 devices with the input at P1dB, from pa_comp. The enable and clock
buffers and the idle comparator hold rail nodes, so their peak is the supply itself.

| Corner | Vds, RF path | Vgd, RF path | Worst device (Vgd, RF path) | Any nfet_01v8 |
|---|---|---|---|---|
| tt | 0.87 V | 1.57 V | series switch of segment 1 | 1.80 V |
| ss_hot | 0.70 V | 1.34 V | series switch of segment 16 | 1.62 V |
| ss_cold | 0.61 V | 1.40 V | series switch of segment 16 | 1.62 V |
| ff_hot | 1.10 V | 1.76 V | series switch of segment 16 | 1.98 V |
| ff_cold | 0.98 V | 1.77 V | series switch of segment 16 | 1.98 V |

The RF path is the driver and the power cell with its switches. The limit is 1.98 V. Figures
are printed to 1 mV; unrounded, the rail-held buffers reach 1.980008 V at ff_hot and 1.980007 V
at ff_cold, and their output ripple is at most 0.022 mV.

## Curves

![Output power and gain against input power at tt](pout_pin.png)

![S21 and S11 at tt](sparams.png)

![Output power and code during the search at tt](search.png)
