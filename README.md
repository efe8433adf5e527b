# squall-drive

squall-drive is the 2.4 GHz power amplifier of the radio in a wireless microcontroller, in
SKY130 at 1.8 V. It delivers at least 8 dBm at 1 dB compression into 50 ohm. The power cell is
16 equal nfet_01v8 segments, each under a g5v0d10v5 cascode and each switched at its gate, joined
by distributed gate and drain feed lines that carry their own series resistance, inductance and
capacitance. At start-up a successive-approximation search in SystemVerilog picks how many
segments are on, so that a square-law detector and a StrongARM comparator find the output at a
target that is set at a pin.

```
RFIN -> drv -> gate feed -> 16 x (seg_sw -> CS segment + cascode) -> drain feed -> omatch -> RFOUT
         ^        ^              ^       ^                                                 |
       VBDRV   VBFEED          VBPA   EN[15:0]                                             v
         |        |              |       |                                  TGT, TGTREF -> det
         +--------+--------------+-- bias <- IREF                                        |
                                    sar_ctrl <- CMP <- cmp <- DETP, DETN -------------------+
                                         |             ^
                                         +-- CMPCLK ---+
```

## Results

Every figure below is from the sign-off run of `.ci/run` on a clean clone of commit 83bd822, at
the corners of the specification, unless a row names another run. In that run the power cell
(`pa_core`, and `pa_core_cs` for fmax) and its gate switches (`seg_sw`) are their extracted
layouts (capacitance only), the feeds, the return strap and each segment's gate, source and
drain paths are modelled from the drawing, the enable straps of the drawn assembly carry their
extracted coupling, and every other block is its schematic. The benches join the die's two
returns at one ideal ground and feed VDD from an ideal source; the package model is not yet in
them (see the pending list). The whole bench, code_step and the model's transistor runs use a
10 ps step and trapezoidal integration with xmu 0.498. `doc/datasheet.md`
gives the design.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| P1dB at the top code (pa_comp) | >= 8 dBm | 12.8 dBm | 8.15 dBm at ss_hot | met |
| Small-signal gain (rf_sp) | >= 12 dB | 21.7 dB | 14.7 dB at ss_hot | met |
| Drain efficiency at P1dB (pa_comp) | >= 20 % | 52.6 % | 32.2 % at ss_hot | met |
| Peak Vds and Vgd of every nfet_01v8 (pa_comp) | <= 1.98 V | 1.80 V | 1.98 V at ff_hot and ff_cold | met |
| fmax of the array over one unit (fmax) | >= 0.85 | 0.930 | tt only | met |
| Trim error after the search (whole) | <= 2 dB | 0.32 dB | 1.38 dB at ff_cold | met |
| Trim error with mismatch, 8 samples (whole) | <= 2 dB | 0.07 to 1.08 dB | 1.08 dB in sample 7 | met |
| Supply power at P1dB (pa_comp) | <= 80 mW | 60.8 mW | tt only | met |
| Stability mu, 0.1 to 20 GHz (rf_sp) | >= 1 | 1.0014 | 1.0011 at ss_hot and ss_cold | met |
| S11, stretch (rf_sp) | <= -10 dB | -14.0 dB | -12.5 dB at ff_hot | met |
| Ripple on the enable buffers at P1dB (pa_comp, own row) | <= 0.1 mV | 0.075 mV | 0.092 mV at ff_hot | met |
| Current density of the drawn conductors (current_density, own row) | <= 1 | 0.50 | 0.65 at ff_cold | met |
| Segment spread at the operating point (core_spread, own row) | <= 2 % | 0.14 % | 0.45 % at ss_hot | met |
| Settling after the worst code step (code_step, own row) | <= 90 ns | 46.7 ns | 75.9 ns at ss_hot | met |

The stress peaks at 1.8 and 1.98 V are the enable buffers, which hold rail nodes by
construction, and the ripple row bounds what the rounding could hide. The model, logic and
flow rows and the faults are judged in the same sign-off run.

The settling row failed in the run of commit 83d6deb on a late rise of the output after a code
step. That rise was pure trapezoidal integration ringing at the off switches' dummy channels,
not the circuit (failure notes, "A late rise after a code step at the 10 ps step"); with xmu
0.498 the row is met at every corner, and halving the step to 5 ps moved it by less than 0.1 ns
at tt and ss_hot (code_step by hand, each code held 200 ns, power cell and switches extracted).

`signoff run signoff/pa_core.toml` (the drawn power cell and its assembly with the switches,
`pa_feed`: DRC, LVS, extraction, the small-signal spread of its 16 segments on the drawn
return, a planted layout fault) and `signoff run signoff/seg_sw.toml` (the drawn switch: DRC,
LVS and its tap-capacitance balance) give SIGNOFF PASS. Everything else not met or not built is
listed in `signoff/pending`, which CI prints.

## Tools

The project needs, on PATH: xschem, ngspice (45, with d_cosim and OSDI), OpenVAF, Icarus Verilog
(iverilog and vvp), Magic, Yosys (with read_slang), OpenROAD and KLayout, GNU make and patch,
Python 3 with the packages in `requirements.txt`, the SKY130 PDK under `$PDK_ROOT`, the stock
OpenROAD flow scripts under `$FLOW_HOME` (with PyYAML for their own scripts), and `signoff`, the
sign-off command. `signoff` judges the project and prints a verdict
on its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list, and anything else is a failure.

## Use

```
make sim     # the whole circuit at tt: top level, search from reset, code, output, target, error
make test    # the tests of the measurement code, the logic testbenches and the generated files
.ci/run      # everything CI does: install, build, test, signoff run on each configuration
```

`make sim` prints `top_dbm`, `target_dbm`, `code`, `pout_dbm` and `err_db`. Other targets are
`make netlists` (xschem netlists into `build/netlist`), `make logic` (Icarus images into
`build/logic`), `make layout` (the gate switch's and the power cell's GDS and their extraction into `build/layout`),
`make layout-png` (redraws `doc/layout.png`), `make lines` (rewrites `design/lines.spice` from
`design/lines.py` and an extraction of the drawn feed metal),
`make fmax-sweep` and `make review-runs` (the recorded runs of the design review), `make crossings`,
`make r1`, `make mu-sweep` and `make pa-comp-cw` (the crossings of the operating ranges, the
large-signal `seg_sw` run, the wide stability sweep and the CW check of pa_comp), `make
stress-record` (thin-oxide stress during the search at ff), `make abs-max` (the absolute maximum
input drive) and `make model-record` (the envelope model's trim error every 0.02 dB and its AM-AM
and AM-PM at every code, at every corner), each recorded in `doc/records`, `make model` (pa_env
compiled by OpenVAF), `make flow` (the stock OpenROAD flow of `sar_ctrl` into `build/flow`),
`make logic-params` (rewrites `logic/analog_response_tt.svh` from the model bench at tt) and
`make plots` (the datasheet's curves,
from the tt runs of the latest `signoff run`; `PLOTS_RUN` points it at another run folder). A bench runs alone at one corner with
`signoff sim signoff/squall.toml BENCH --corner tt`.

## Repository

| Folder | Contents |
|---|---|
| `design/` | xschem leaf cells and symbols (`drv`, `seg_sw`, `pa_core`, `pa_core_cs`, `bias`, `det`, `cmp`), SPICE levels above (`ind`, `lines`, `omatch`, `pa_cell`, `squall_analog`), the assembly's schematic for LVS (`pa_feed`) and the generator of `lines` |
| `layout/` | the Magic scripts that draw the gate switch `seg_sw`, `pa_core`, `pa_core_cs` and the assembled power cell `pa_feed` (segments, switches, feeds, return strap and pins), and the extraction that joins each device's fingers |
| `logic/` | `sar_ctrl.sv`, its testbenches, the behavioural analog response that the search bench runs against, its d_cosim wrapper, and the OpenROAD flow's configuration and constraints (`flow/`) |
| `model/` | `pa_env.va`, the Verilog-A envelope model of gain, compression and detector |
| `benches/` | ngspice decks and their Python measurement (`squall_meas`), and the configurations of the recorded runs (`records.toml`, `crossings.toml`) |
| `tests/` | tests of the measurement code and the logic, with `cases/` and the planted faults in `faults/` |
| `signoff/` | the configurations (`squall.toml` for every row, `pa_core.toml` for the drawn power cell and its assembly with the switches, `seg_sw.toml` for the drawn gate switch), the locked limits and `pending` |
| `doc/` | datasheet, design review table, failure notes, plots, the layout picture and the records of the runs kept outside CI (`records/`) |

## Speed

Measured on this project's 8-core machine: `.ci/run` on a clean clone of commit 83bd822, with an
empty HOME, took 113 minutes of wall time and 634 CPU-minutes, and ended with SIGNOFF PASS for
all three configurations; for its first 26 minutes three runs by hand of the whole bench and
code_step shared the machine with it. That is far above the 30 minutes and 150 CPU-minutes that
CI is given (pending whole_cpu_time). The squall configuration's specification rows took 78
minutes of it and its planted faults 32; each planted fault gets an equal share of the cores,
and the one aimed at the model's trim error runs the model bench at five corners two at a time,
while the other six cores stand idle once the other two faults have ended. The whole bench
dominates: five corners and eight mismatch samples, each a top-level run of 100 ns and a search of 765 ns at a 10 ps step on the
extracted power cell and switches, 27 minutes of wall time on average (3.5 for the top level,
24 for the search) and 31 at most under the full run's load; code_step took 16 minutes a corner
and the model bench 14.
