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

Every figure below is from the run `signoff run signoff/squall.toml` on commit d131270, made the
way `.ci/run` makes it, at the corners of the specification. In that run the power cell
(`pa_core`, and `pa_core_cs` for fmax) is its extracted layout (capacitance only) and every other
block is its schematic. The full table, with the values of every corner, is left in
`build/signoff/squall/spec/table.md` by each run, and `doc/datasheet.md` gives every corner.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| P1dB at the top code (pa_comp) | >= 8 dBm | 13.3 dBm | 9.5 dBm at ss_hot | met |
| Small-signal gain (rf_sp) | >= 12 dB | 23.4 dB | 16.7 dB at ss_hot | met |
| Drain efficiency at P1dB (pa_comp) | >= 20 % | 53.9 % | 37.3 % at ss_hot | met |
| Peak Vds of every nfet_01v8 (pa_comp) | <= 1.98 V | 1.80 V | 1.98 V at ff_hot and ff_cold | met |
| Peak Vgd of every nfet_01v8 (pa_comp) | <= 1.98 V | 1.80 V | 1.98 V at ff_hot and ff_cold | met |
| fmax of the array over one unit (fmax) | >= 0.85 | 0.909 | tt only | met |
| Trim error after the search (whole) | <= 2 dB | 0.01 dB | 1.09 dB at ff_cold | met |
| Main function at tt (whole) | <= 2 dB | 0.01 dB | tt only | met |
| Trim error with mismatch, 8 samples (whole) | <= 2 dB | 1.62 dB worst sample | tt only | met |
| Supply power at P1dB (pa_comp) | <= 80 mW | 62.9 mW | tt only | met |
| Stability mu, 0.1 to 20 GHz (rf_sp) | >= 1 | 1.0014 | 1.0011 at ss_hot and ss_cold | met |
| S11, stretch (rf_sp) | <= -10 dB | -14.1 dB | -12.6 dB at ff_hot | met |
| Trim error over the top 6 dB, model (model) | <= 2 dB | 1.10 dB | 1.42 dB at ff_hot | met |
| Model P1dB against the transistors' (model) | <= 0.5 dB | 0.17 dB | tt only | met |
| Failed checks of the logic's bench around the model (logic) | 0 | 0 of 134 checks | tt only | met |
| Unknown output bits after reset (logic) | 0 | 0 | tt only | met |
| Detailed-route violations, stock OpenROAD flow (flow) | 0 | 0 | tt only | met |
| Setup and hold slack, slow corner, 5 % derate (flow) | >= 0 | 9.66 and 0.43 ns | tt only | met |
| Setup and hold slack, fast corner, 5 % derate (flow) | >= 0 | 11.12 and 0.19 ns | tt only | met |
| CMP 1 dB above and below the trip (detcmp, own rows) | 1 and 0 | 1 and 0 | every corner | met |
| Ripple on the enable buffers at P1dB (pa_comp, own row) | <= 0.1 mV | 0.036 mV | 0.036 mV at tt | met |
| Settling after the worst code step (code_step, own row) | <= 90 ns | 41.5 ns | 69.3 ns at ss_hot | met |

The model's figures are from pa_env, fitted at each corner to transistor runs of the same
netlists. The stress peaks at 1.8 and 1.98 V are the enable buffers, which hold rail nodes by
construction, and the figures are printed to 1 mV. Unrounded, the peak is 1.980015 V at ff_hot
and 1.980010 V at ff_cold, and the project's own row on the ripple at the buffers' outputs
bounds what the rounding could hide. Over the RF path alone (driver, switches and power cell) the
peaks are 0.90 V (Vds) and 1.62 V (Vgd) at tt, and at most 1.15 V and 1.78 V at the ff corners.
During a search at ff the RF path keeps 94 mV of margin, but the comparator and the kit buffers
pass 1.98 V by up to 155 mV at logic edges (`doc/records/whole_stress.md`), which is listed.
`signoff run signoff/pa_core.toml` judges the drawn power cell alone (DRC, LVS, extraction, the
spread of its 16 segments, a planted layout fault) and gives SIGNOFF PASS. Three more faults
are planted in `signoff/squall.toml`: the detector's outputs exchanged (caught by detcmp), the
detector's divider capacitor at the wrong size (caught by the model's trim error) and the
comparator's polarity inverted in the search logic (caught by the logic's bench). Everything not
met or not built is listed in `signoff/pending`, which CI prints.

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
`build/logic`), `make layout` (the power cell's GDS and its extraction into `build/layout`),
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
| `design/` | xschem leaf cells and symbols (`drv`, `seg_sw`, `pa_core`, `pa_core_cs`, `bias`, `det`, `cmp`), SPICE levels above (`ind`, `lines`, `omatch`, `pa_cell`, `squall_analog`) and the generator of `lines` |
| `layout/` | the Magic script that draws `pa_core`, `pa_core_cs` and the feed metal, and the extraction that joins each device's fingers |
| `logic/` | `sar_ctrl.sv`, its testbenches, the behavioural analog response that the search bench runs against, its d_cosim wrapper, and the OpenROAD flow's configuration and constraints (`flow/`) |
| `model/` | `pa_env.va`, the Verilog-A envelope model of gain, compression and detector |
| `benches/` | ngspice decks and their Python measurement (`squall_meas`), and the configurations of the recorded runs (`records.toml`, `crossings.toml`) |
| `tests/` | tests of the measurement code and the logic, with `cases/` and the planted faults in `faults/` |
| `signoff/` | the configurations (`squall.toml` for every row, `pa_core.toml` for the drawn power cell), the locked limits and `pending` |
| `doc/` | datasheet, design review table, failure notes, plots, the layout picture and the records of the runs kept outside CI (`records/`) |

## Speed

Measured on this project's 8-core machine: `.ci/run` on a clean clone of commit 7ee2f0c, with an
empty HOME, took 17.9 minutes of wall time and 101 CPU-minutes and gave SIGNOFF PASS for both
configurations. Its figures equal those above but for the whole bench's trim errors, which
moved by at most 0.002 dB (0.015 dB at tt, 1.089 dB at ff_cold). The model bench takes about
2.3 CPU-minutes a corner (`signoff sim signoff/squall.toml model --corner tt`: 95 s for the
stepped runs, 35 s for the detector, a few seconds for the AC run and the model itself), and the
flow bench about 1.5 CPU-minutes. The `whole` bench takes about
6 CPU-minutes at tt (5 min 57 s of user time for
`signoff sim signoff/squall.toml whole --corner tt --samples 0`), above its aim of 3, because the
search now lasts 16 clocks and the power cell is extracted. Once some segments are off under full
drive, ngspice takes 4 to 5 ps steps. KLU and a trtol of 20 are already used, only the output,
the target pin, the code and done are saved, and the extracted power cell carries one device a
segment and cascode rather than one a finger.
