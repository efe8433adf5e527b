# squall-drive datasheet

squall-drive amplifies a 2.4 GHz input from a 50 ohm source into a 50 ohm load, and trims its
own output power at start-up by switching 1 to 16 equal segments of its power cell. A
successive-approximation search compares the output with a target that is set at a pin.

The Design and Layout sections describe the drawn power cell with its gate switches, modelled
return and contacts and the die's split supplies; the README gives this revision's figures at
every corner (the sign-off run of `.ci/run` on commit 83bd822). The figures of the other
sections were taken before the switches were drawn and are kept until they are rerun. Unless a
figure names another run, it comes from the run `signoff run signoff/squall.toml` on
commit d131270, made the way `.ci/run` makes it, at the corner given. In that run the power
cell (`pa_core`, and `pa_core_cs` for fmax) is its extracted layout (capacitance only) and every
other block is its schematic. Figures marked as the model's come from the envelope model
`pa_env`, fitted at the same corner to transistor runs of the same netlists.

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
cascode, with a 3.9 nH drain inductor that resonates the gate feed and the switches' input
capacitance. The power cell is 16 equal segments, each a 40 um nfet_01v8 under a 128 um
g5v0d10v5 cascode, joined by centre-fed gate (met3) and drain (met4) feed lines. Each segment's
source rises through its own via stack to a 7 um met5 return strap with a pin at each end of the
row. The feeds, the return strap and each segment's gate, source and drain paths are modelled
from the drawing: R from the drawn squares and the kit's sheet and cut resistances, L from the
drawn widths and lengths, and C from a capacitance-only extraction. Each gate finger is
contacted at both ends, so a segment's gate path is about 19.6 ohm at tt (pad vias, met1 spine,
26 poly contacts and the fingers), where the first drawing gave about 127 ohm. The output
network is a 2.4 nH choke, a 5 pF DC block and a low-pass L-section that presents about 38 ohm
at the cascode drains.

Each segment's gate is fed from the gate feed through its `seg_sw`, drawn as a 7.95 by 49.35 um
column under the segment: a series nfet_01v8 switch whose gate follows its channel through
60 kohm, a 0.4 pF met4-met5 coupling MIM, and a 9.4 kohm bias resistor from VBPA through a
4 um low-vt pass (L 0.35 um) that is on while the segment is enabled. An off segment's gate is
held at VSS, and a native nfet_03v3_nvt capacitor whose channel is switched to VSS takes its
place on the feed, so the tap presents the same capacitance on and off within 2.4 % on the
extracted switch. The enable filters are thick-oxide MOS capacitors, so one switch holds 192
um^2 of MIM. VBPA comes from a 128 um replica of the segment device at 1 mA (7.8 uA/um), which
biases the segments deep in class AB. Their gain then rises with drive until the drain reaches
its knee, so P1dB is set by the load line. The gate feed sits at VBFEED (about 0.33 V, 1 mA
into 330 ohm) through about 590 ohm. Eight switches that turn on at once lift the feed's dc
level by about 0.19 V, and it returns through this resistor; with it code 0 to 8 settles in
76.4 ns at ss_hot, against 88.1 ns with 1 kohm (code_step by hand, 10 ps, xmu 0.498, power
cell and switches extracted), and a lower one loads the feed at RF and
costs P1dB (failure notes, "A trial's settling at the finer step").

The die has two returns: VSSP for the power cell and the output network, VSSD for the driver's
stage, the bias, the detector, the comparator and the buffers. VDD is decoupled on die (80 pF
to VSSP), the driver's supply through 5 ohm with 40 pF, the bias, detector and comparator
through 19 ohm with 40 pF, and the enable buffers (buf_4) through 19 ohm with 40 pF, so that a
code edge that charges eight enable filters at once does not pull their supply down. The cascode gates
sit on VCAS, fed from VDD through 5 ohm with 80 pF to VSSP, because the drawn cascode gates
carry about 36 mA rms of displacement current at ff_cold. Each enable reaches its switch
through 0.6 pF at its buffer's output and two sections of about 2.2 kohm and 0.4 pF, so the
RF that the drawn switch and the enable strap of the drawn assembly couple onto it (about 1
and 5 fF) closes on die. The benches join VSSP and VSSD at one ideal ground and feed
VDD from an ideal source. A package model with bond wires, pad capacitance and clamp diodes is
kept in `benches/package.spice` and is not yet in the benches (see the pending list).

The detector taps RFOUT through a MIM divider (k_tap = 0.3265 at tt) onto a pair of 4.5/3 um
nfets whose gates are biased at the midpoint of TGT and TGTREF. A replica pair with its gates at
TGT and at TGTREF sees no RF. Each pair's current flows into a 4.3 kohm poly load with a
two-section RC filter. DETP is the replica's output and DETN the detector's, so
V(DETP) - V(DETN) rises with power and crosses zero where the tap's RF rms voltage is half of
V(TGT) - V(TGTREF). The two sections load each other, so the filter's slow pole is about 10 ns
at tt and 12 ns at ss_cold. A StrongARM comparator with an SR latch decides at each strobe.

## Operation

After reset the code is 0 and one segment is on. A rising edge of start, sampled by clk, begins
a search, and the code steps as in the table below. done rises 16 clocks after the start edge
(640 ns) and the code then holds until the next start edge or reset. start is ignored during a
search, and a start held high starts no second search. With manual high the code follows
code_in, no strobe is given, and a search can start again once manual is low.

After power-up, rst_n or start must stay low for at least 2 us (50 clocks) after VDD has
reached its level with IREF flowing: the start edge, or the release of rst_n with start already
high, must come no sooner. The search does not wait for the bias, and the driver's bias VBDRV,
the slowest bias node, comes within 1 mV of its level 417 ns (ff_cold) to 666 ns (ss_hot) after
a 20 ns VDD ramp ends, later than the first strobe, which comes 260 ns after the start edge.
The wait is three times the slowest of these. The figures come from a run of the bias cell with
the driver's bias network and their supply filters (schematics) from a 20 ns VDD ramp with no
initial condition, at the five corners, on commit 7de32fe. Runs of the same circuit with
200 ns and 2 us ramps at tt, ss_hot and ss_cold settled sooner after the ramp's end, and
halving the time step at tt and ss_hot moved the figure by at most 1 ns. A search started sooner
kept bit 3 wrongly at tt and ss_hot in a whole-circuit run (power cell and switches extracted)
that released rst_n with start high 10 ns after a 20 ns ramp, with a target 5.5 dB below the
top level.

| Clocks after the start edge | Action |
|---|---|
| 0 to 4 | Code 0 |
| 4 | Trial code 8 (bit 3 set) |
| 6.5 | Comparator strobed, 100 ns after the trial code |
| 7 | Bit 3 cleared if the output is above the target, bit 2 set |
| 7 to 16 | Bits 2, 1 and 0 in the same way, 3 clocks each |
| 16 | done rises with the final code |

The target is set at TGT. With k_tap = 0.3265,

    P_target = ((V(TGT) - V(TGTREF)) / (2 k_tap))^2 / 50 ohm / 10^(1.4 / 10)

The factor 10^(1.4/10) sets the comparator's trip 1.4 dB above the square-law power. In the
whole circuit the trip lies 0.2 to 1.2 dB below that power over the corners. The detector's tap
passes the harmonics at RFOUT, whose power is 2 to 19 % of the fundamental's, and the tap ratio
moves with the MIM corner. The search ends on the largest code below the trip, so the offset
puts the trim error close to the target. The 1.4 dB was chosen from whole runs at these five
corners during design, so the trim errors below are not an independent check of it. Targets must
lie within the top 6 dB of the output range.

## Performance

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| P1dB (dBm) | 13.3 | 9.5 | 12.0 | 12.2 | 11.3 |
| Small-signal gain at 2.4 GHz (dB) | 23.4 | 16.7 | 21.6 | 23.5 | 30.0 |
| Drain efficiency at P1dB (%) | 53.9 | 37.3 | 52.3 | 43.8 | 42.7 |
| DC drain voltage at P1dB (V) | 1.70 | 1.55 | 1.53 | 1.89 | 1.90 |
| Supply power at P1dB (mW) | 62.9 | 39.6 | 49.4 | 63.3 | 60.1 |
| S11 at 2.4 GHz (dB) | -14.1 | -13.5 | -15.5 | -12.6 | -13.7 |
| Stability mu, least from 0.1 to 20 GHz | 1.0014 | 1.0011 | 1.0011 | 1.0017 | 1.0017 |
| Settling after the worst code step (ns) | 41.5 | 69.3 | 62.8 | 32.8 | 26.8 |

P1dB is at the top code with the comparator idle (pa_comp, a stepped input). It agrees with CW
runs of the same circuit within 0.02 dB, and drain efficiency within 0.06 points, at tt, ss_hot
and ff_hot (`doc/records/pa_comp_cw.md`). The fmax of the 16 extracted common-source segments
with their feed lines is 0.909 of one unit cell's at tt (41.8 GHz against 46.0 GHz).
Mu's least value lies at 20 GHz, the end of the row's band, and a sweep from 0.01 to 60 GHz shows
one turn inside the band, near 4.5 GHz (`doc/records/mu_sweep.md`). The aim of 10 dBm P1dB at
every corner is missed at ss_hot, where the drain is at its knee. At ss, -40 C and 1.98 V the
supply power is 84.5 mW (`doc/records/crossings.md`); the specification bounds it at tt only.

## Trim

The search on transistors (whole bench) runs the whole circuit from reset with the input at
-9.4 dBm available (the nominal drive, within 0.3 dB of the input P1dB at tt) and the target
3 dB below the top level.

| Corner | Top level (dBm) | Target (dBm) | Code | Output (dBm) | Trim error (dB) |
|---|---|---|---|---|---|
| tt | 13.15 | 10.01 | 9 | 10.02 | 0.01 |
| ss_hot | 7.96 | 4.83 | 10 | 4.92 | 0.09 |
| ss_cold | 11.72 | 8.58 | 9 | 8.55 | 0.03 |
| ff_hot | 12.75 | 9.59 | 11 | 10.45 | 0.86 |
| ff_cold | 15.56 | 12.39 | 9 | 13.48 | 1.09 |

With device mismatch (8 fixed-seed samples at tt) the trim error lies between 0.12 and
1.62 dB. After each code step the output settles within 0.2 dB in at most 69 ns, and it
is within 0.05 dB of its settled level at the strobe at every corner (code_step bench).

The model carries the search over every target in the top 6 dB (model bench: a target every
0.1 dB, both ends and the middle of every code step). Its largest error is 1.42 dB at ff_hot,
1.10 dB at tt and 0.95 dB at ss_hot. Over a target every 0.02 dB (`doc/records/model.md`, the
records bench model_record on commit d131270) the output lies between 1.0 dB below and 1.48 dB
above the target at every corner, with the worst at ff_hot. At the whole bench's own targets the
model ends on the same code as the transistors at ss_hot, ss_cold, ff_hot and ff_cold. At tt the
target lies 0.03 to 0.13 dB above the model's step from code 9 to code 10, and the model ends
on code 10 where the transistors end on code 9.

![Trim error across targets, from the model](trim_error.png)

## Envelope model

`model/pa_env.va` (Verilog-A, compiled by OpenVAF) gives the output envelope from the input
envelope and the code, and the detector's output from the output envelope and the target. Its
input is a, the available peak amplitude at RFIN (a^2 / 100 ohm is the available power), and its
output v, the peak amplitude into 50 ohm. The code n is read from four logic-level inputs.

    u     = G_n (1 + e y^2 / (1 + y^2)) a,          y = a / a_half,   G_n = 10^(g_n / 20)
    v     = u / (1 + (u / v_sat,n)^(2 p))^(1 / (2 p))
    phase = phi_e y^2 / (1 + y^2) + phi_c x^2 / (1 + x^2),          x = u / v_sat,n
    d     = (V(TGT) - V(TGTREF)) / 2
    V(DETP) - V(DETN) = a_det ((k_det v)^2 (1 + h_n) / 2 - d^2) + v_off

v_sat,n and h_n are linear in n between codes 7, 11 and 15. Below code 7, v_sat,n is
v_sat,7 (n + 1) / 8 and h_n is h_7. h_n is the power of the second and third harmonics at RFOUT
over the fundamental's at the nominal drive, which the detector adds because its capacitive tap
passes them unchanged. The comparator in the model's search is ideal: the sign of
V(DETP) - V(DETN) at each rising edge of the strobe, held until the next.

| Parameter | Meaning | Taken from | tt | Range over the corners |
|---|---|---|---|---|
| g_0 to g_15 | Small-signal gain at each code, from the available input amplitude to the output amplitude | AC run at every code | -4.70 to 23.48 dB | code 15: 16.78 (ss_hot) to 30.09 dB (ff_cold) |
| e | Class-AB expansion of the gain at large drive | stepped runs | 0.490 | 0.443 to 6.96 |
| a_half | Input amplitude at half the expansion, held below 0.5 V | stepped runs | 74.6 mV | 58.6 to 501 mV |
| p | Smoothness of the limiter | stepped runs | 1.80 | 1.00 to 1.80 |
| v_sat,7, v_sat,11, v_sat,15 | Saturated output amplitude | stepped runs | 1.075, 1.424, 1.607 V | v_sat,15: 1.06 (ss_hot) to 2.09 V (ff_cold) |
| h_7, h_11, h_15 | Power of H2 and H3 at RFOUT over the fundamental's, at the nominal drive | stepped runs | 0.164, 0.089, 0.049 | h_7: 0.081 (ff_cold) to 0.192 (ss_cold) |
| phi_e, phi_c | AM-PM of the expansion and of the limiter | stepped runs | 52.7, -47.3 deg | phi_e: -9.7 to 55.0 deg |
| k_det | Tap ratio that the square law sees | detector runs | 0.3274 | 0.316 (ff_hot) to 0.369 (ff_cold) |
| a_det | Detector gain | detector runs | 0.964 V/V^2 | 0.605 to 1.504 V/V^2 |
| v_off | Detector offset | detector runs | 0.3 mV | -20.9 (ff_cold) to 0.3 mV |

The model bench takes its parameters at its own corner from three transistor runs of the whole
analog top (power cell extracted): an AC run at every code for g_n, a stepped input from -32 to
-2 dBm at codes 7, 11 and 15 for e, a_half, p and v_sat, and the detector and comparator alone
with 70 ns amplitude steps around the trip at three targets for k_det, a_det and v_off. The
amplitude law fits the stepped runs within 0.17 dB at tt and 0.33 dB at every corner, and the
detector law fits the three trips within 0.04 dB at every corner but ff_cold. There the detector
trips 0.67 dB early at the top of the range, where V(TGT) is 1.91 V, and the two-parameter law
misses the three trips by up to 0.56 dB, which is what its k_det and v_off there reflect. The
harmonics are taken from the same stepped runs at the nominal drive, at codes 7, 11 and 15.
The model's P1dB at the top code is within 0.17 dB of the transistors' at tt, taken from the
same stepped run (13.47 against 13.30 dBm). At ff_cold it is 0.59 dB lower than the
transistors' (10.90 against 11.48 dBm), where the gain expands most. The parameters of every
corner are in `doc/records/model.md`.

![AM-AM and AM-PM at every code at tt, from the model](am_am_pm.png)

## Search logic

`sar_ctrl` is 17 flip-flops and 174 cells (1309 um^2) in the kit's stock OpenROAD flow on
sky130hd (`make flow`, the flow bench), with a 40 ns clock and a 5 % derate. It routes with
no violation and has 9.66 ns of setup and 0.43 ns of hold slack at the slow corner (ss, 100 C,
1.60 V), and 11.12 ns and 0.19 ns at the fast corner (ff, -40 C, 1.95 V). Both corners are timed
on the flow's one extraction at typical RC. Its self-checking bench around a behavioural model
of the analog response (pa_env's equations with the tt parameters in
`logic/analog_response_tt.svh`) makes 134 checks with no failure, and the reset test finds no
unknown output bit after reset from any state.

## Stress margins

Peak voltages of every nfet_01v8 and nfet_01v8_lvt with the input at P1dB and the code at the
top, from pa_comp. The enable and clock buffers and the idle comparator hold rail nodes, so their
peak is the supply.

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

During a search the logic switches and segments turn on and off under drive. The recorded runs
at ff (`make stress-record`, `doc/records/whole_stress.md`, commit 4d5247e, same design) give:

| Block | ff_hot, peak | ff_cold, peak | Margin to 1.98 V, worst |
|---|---|---|---|
| Driver | 0.949 V | 0.876 V | 1031 mV |
| Segment switches (Vgd) | 1.830 V | 1.886 V | 94 mV |
| Power cell | 1.631 V | 1.570 V | 349 mV |
| Bias | 0.930 V | 0.938 V | 1042 mV |
| Detector | 1.686 V | 1.217 V | 294 mV |
| Comparator | 2.066 V | 2.054 V | -86 mV |
| Enable buffers | 2.050 V | 2.077 V | -97 mV |
| Clock buffer | 2.031 V | 2.040 V | -60 mV |
| Comparator output buffer | 2.106 V | 2.135 V | -155 mV |

The RF path keeps at least 94 mV of margin. The comparator and the kit buffers pass 1.98 V at
logic edges. The largest excess, 155 mV, is on the comparator's output buffer, whose output the
bench leaves unloaded. The comparator's latch nodes rise above VDD at the strobe's rising edge,
by up to 86 mV, and stay more than 1 mV above it for up to 6.3 ns, because the precharge devices
are off while the strobe is high. This is not mended and is on the pending list
(stress_search_logic).

## Absolute maximum ratings

| Quantity | Rating | Source |
|---|---|---|
| Supply VDD | 1.98 V | the kit's thin-oxide rating, the specification's range |
| Temperature | -40 to 105 C | the specification's range |
| Input drive, available from 50 ohm | +4 dBm | `make abs-max` (`doc/records/abs_max.md`), worst at ss_hot and ss_cold |

The input rating is the highest 1 dB step at which no thin-oxide nfet of the RF path passes
1.98 V, on pa_comp's circuit at the top code (extracted power cell). It is +5 dBm at tt and
+6 dBm at ff_hot and ff_cold, and the first device over is always the driver's input device, in
Vgd.

## Layout

![Drawn power cell with its feed metal](layout.png)

The row holds a dummy, 16 segments at a 7.95 um pitch and a dummy, every segment in the same
orientation and surroundings. The cascode is folded into four rows of eight fingers above the
common-source device. Under the row stand the 16 `seg_sw` columns, each in its segment's pitch,
and under them the gate feed (met3, 10 um). The drain feed (met4, 16 um) runs above the row, the
VCAS strap (met4, 4 um) across it, and the return strap (met5, 7 um) over the common-source
devices, each feed centre fed and each strap pinned at both ends. `signoff run
signoff/pa_core.toml` passes DRC and LVS of `pa_core`, `pa_core_cs` and the whole assembly
`pa_feed`, and the small-signal spread of the 16 segments' drain currents on the drawn return,
and `signoff run signoff/seg_sw.toml` passes DRC and LVS of `seg_sw` and its tap-capacitance
balance.

Each enable leaves the top of its switch column on met3 along the column boundary, between
grounded met3 lines, and crosses the gate feed on met4 to a pin 2 um below the feed. The
switches' VDD, VBPA and ground rails are carried on met2 to a met3 strap beyond each end of the
row, where the ground joins the substrate bus. The pins of `pa_feed` are listed below.

| Pin | Layer | Place |
|---|---|---|
| GIN | met3 | end of the gate feed's connector |
| DOUT | met4 | end of the drain feed's connector |
| EN1 to EN16 | met4 | below the gate feed, one under each segment in row order |
| VBPA, VDD | met2 | both ends of the switch row |
| VSS | met5 | both ends of the return strap |
| VCAS | met4 | both ends of the VCAS strap |
| VSUB | met3 | foot of the ground strap at each end of the row |

## Curves

The three curves below are drawn by `make plots` from the tt runs of the sign-off run named at the
top (power cell extracted, other blocks schematic).

![Output power and gain against input power at tt](pout_pin.png)

![S21 and S11 at tt](sparams.png)

![Output power and code during the search at tt](search.png)
