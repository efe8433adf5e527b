# Design failures

Each entry is a failure met while building the first-cut circuit, with its cause and the fix
that stands. Figures are from the schematic, in `signoff sim` runs of the bench named at the
corner named during design, unless the entry names another run.

## Driver common-source device in triode

The driver's gain was 6 dB below the hand estimate at tt. The cascode was as wide as the
common-source device, so at 2.4 mA its gate-source drop left the inner node near 0.25 V and the
common-source device in triode (gm 3.6 mS). The cascode was made three times wider, which holds
the inner node near 0.5 V.

## Drain load of 54 ohm

The first output network presented about 54 ohm at the drains, above the 35 to 45 ohm that the
headroom at ss_hot allows once the choke's DC drop is taken off. The series inductor and the
shunt MIM were retuned to give about 38 ohm.

## Early gm compression at the fast corners

At ff_hot the power cell compressed at the gate before the drain reached its knee. The
common-source segments were widened from 24 to 40 um and biased deeper into class AB
(15 uA/um), which moves the gain compression above the drain-swing limit.

## Knee at ss_hot

With an 80 um cascode the stack knee at ss_hot took 0.7 V of the swing. The cascode was widened
to 128 um per segment.

## fmax ratio of 0.68

The first core had 2 um gate fingers, a 6 um gate feed and a 40 um lead, and its fmax ratio at tt
was 0.682. The feed and lead resistance were several times the 0.23 R_u/16 budget. The fingers
were lengthened to 4 um (fewer, so the unit's own gate resistance rises), the gate feed widened
to 10 um of met3 and the connector shortened to 20 um. The ratio rose to 0.951.

## Enable ripple on thin-oxide buffers

The standard-cell buffers that drive the enables saw 3.8 mV of 2.4 GHz ripple coupled back from
the switch gates, which put the output nFET of a buffer sitting at the rail above 1.98 V at
ff_hot. An RC filter (10 kohm and 0.1 pF) at the `seg_sw` enable input and MIM capacitors on the
internal thick-oxide enable nodes bring the ripple to 17 uV.

## Symbol name clash with the kit

The project's inductor symbol `ind.sym` was shadowed by xschem's own `devices/ind.sym`, which
netlists a plain inductor. The project's `design/xschemrc` puts the project root on the library
path, and the symbol is referenced from there.

## Port order of netlisted cells

xschem writes a subcircuit's ports in the symbol's pin order, not the schematic's. The symbols
were redrawn so that their pin order matches the port lists of the architecture.

## Inductor model missing from the signoff netlist

The sign-off tool reads each cell's netlist alone, so the `ind` subcircuit has to travel inside
`drv`. It is included by a code block in the schematic, and the benches must not include it a
second time.

## Detector tap loaded by gate current

The detector's tap was biased through a large resistor, and the DC current at the tap shifted
its level. The bias resistor was lowered to 3 kohm.

## Comparator latch hysteresis

The first SR latch after the StrongARM held its previous state for small inputs. It was replaced
with a NOR latch driven through inverters.

## Comparator output overshoot

The StrongARM's XP and XN nodes overshot to 2.13 V at ff_hot during the strobe. MIM capacitors
of 590 fF on XP and XN slow the edge.

## Logic co-simulation traps

d_cosim with Icarus needs its delay at least as long as the first time step, and a missing `vvp`
image fails without an error of its own, so the bench checks that the image exists. `$fatal`
output can arrive after the simulation's last line. The Icarus Verilog on PATH must be used, not
the older one in /usr/bin.

## Slow start of the bias network

The first `whole` run measured a top level of -62.6 dBm. The driver's gate was biased through
19 kohm into 10 pF of DC-blocking and termination capacitance, and VBPA charged 5 pF from 60 uA,
so the output took about 400 ns to reach its level. The gate bias now enters at the grounded end
of the termination through 2 kohm, and VBPA is fed with 300 uA.

## Charge pushed onto the gate feed when segments are enabled

Enabling a segment raises its gate from 0 V to VBPA, and its coupling capacitor pushes about
0.3 pC through the series switch onto the gate feed. With 15 segments this lifted the feed's DC
level by about 0.2 V and disturbed the gate bias of every other segment through its own coupling
capacitor. The feed recovered through about 13 kohm, so the output crept by more than 1 dB over 200 ns.
The feed is now held at 0.3 V by 1 kohm at 300 uA behind a 2 kohm feed resistor, and each
segment's bias resistor is 5.7 kohm instead of 19 kohm, so a gate follows the feed's disturbances
within a few nanoseconds.

## Comparator strobed before the trial had settled

In the first `whole` run at tt the comparator was strobed one clock (40 ns) after each trial
code. The enable path and the segment's gate bias take 10 to 20 ns, and the output took another
30 ns to come within 0.2 dB, so trials were judged low and the search kept a bit that it should
have cleared (error 1.8 dB at tt). The logic now raises CMPCLK on the falling clock edge in the
middle of the strobe clock, 60 ns after the trial code, and still reads CMP at the edge that
ends the strobe clock. The search keeps its 12 clocks.

## Gate bias that rises with drive

The first bias pass device in `seg_sw` was 0.42 um wide and weakly on, so it rectified part of
the RF that the 5.7 kohm bias resistor passes and lifted each enabled segment's gate by up to
0.13 V at full drive, with a time constant near 40 ns at tt and longer at ss_hot. The lift
delayed gain compression, so P1dB (9.0 to 13.2 dBm over the corners) rested on it. A 4 um pass
that did not rectify settled within 60 ns but lost the lift, and P1dB fell to 9.1 dBm at tt.
The lift is gone in the present design, which sets P1dB by the load line instead (see the
entries on slow trials and on compression by conduction angle below).

## Target read from one sample of TGT

The `whole` bench first took V(TGT) as one sample at the rising edge of done. The detector's bias
resistors put about 12 mV of 2.4 GHz ripple on TGT, so the target moved with the RF phase. With
the RF source moved by a quarter period the target changed by 0.24 dB and err_db by the same. The
bench now averages V(TGT) over the 36 RF cycles before done, and the two runs agree within
0.01 dB.

## Slow trials at ss_hot

At ss_hot the first trial (code 8) was still about 6 dB below its settled output when the
comparator decided, 60 ns after the code, so the search kept bits and ended 2.2 dB above the
target. Three nodes were slow. The 0.42 um bias pass of `seg_sw` barely conducted with its
source near VBPA and rectified the RF on its terminal, so a new segment's gate crept up by about
0.1 V with a time constant near 40 ns. VBPA, a 20 um replica at 300 uA, dipped by 0.15 V when 8
segments drew their bias charge and took about 30 ns to return. The charge that the coupling
capacitors push onto the gate feed lifted its DC level by about 0.17 V, which returned through
3 kohm and about 13 pF with a time constant near 40 ns and reached every segment gate through
the same capacitors.

The segment bias is now set by sized parts. The pass is a 4 um low-vt device (L 0.35 um) that
conducts at ss_cold, and a 0.2 pF MIM on its terminal keeps the RF off it, so it no longer
rectifies. The replica is 128 um at 1 mA, so VBPA returns within a few ns. The feed resistor is
1 kohm, VBFEED is 1 mA into about 330 ohm, and the driver's coupling capacitor is 2.5 pF, which
brings the feed's return to about 20 ns. In a code step run during design (code 0 to 8 at the
nominal drive, schematic) the output was within 0.24 dB of its settled level 60 ns after the
code at ss_hot and 0.14 dB at ss_cold, and within 0.06 dB at 80 ns. The feed's return could not
be made faster without loading it at RF, so each trial now takes three clocks and the comparator
decides 100 ns after the code.

## Compression by conduction angle once the lift was gone

With a pass device that does not rectify, the segment gate stayed at VBPA under drive, and P1dB
fell to 10.1 dBm at tt and 3.3 dBm at ss_hot (pa_comp during design, schematic). Two stages
compressed before the drain reached its knee. The driver, at 2.4 mA, could not swing the gate
feed beyond about 0.3 V at ss_hot, and the segments at 15 uA/um compressed by conduction angle.
The driver is now 70 um at 4.2 mA, and the segments are biased at 7.8 uA/um, where their gain
rises with drive as far as the load line. P1dB is then 13.1 dBm at tt and 9.4 dBm at ss_hot
with the drain at its knee (thin drain near 0.25 V at the P1dB step).

## Tanks tuned below the band

S21 peaked at 2.24 GHz at tt and 2.12 GHz at ss_hot, with the drain resonance at 1.93 GHz, once
the driver had grown and the core was extracted. The driver's drain inductor is now 4.7 nH (was
5.4 nH), which puts the S21 peak at 2.375 GHz at tt on the extracted core. The choke was first
cut to 1.8 nH to centre the drain resonance as well, but then the output showed |S22| of 1.0022
near 4.5 GHz at ss_cold, so mu fell to 0.9978 there (signoff run on the design files of this
change). The cascode drains present a slightly negative conductance near 4.5 GHz, which a choke
that resonates there exposes. The choke is now 2.4 nH, which keeps |S22| below 0.998 from 3 to
7 GHz at every corner and at ss, -40 C, 1.98 V, and also gives P1dB 9.5 dBm at ss_hot against
8.9 dBm with 1.8 nH.

## Cascode coupling that made the drawn core unstable

The first drawing of the core made rf_sp unstable (mu 0.862 at 5.3 GHz, S22 -0.6 dB). Each
cascode's drain and source straps ran side by side, which coupled 28 fF from drain to source
in every segment. The straps and columns were separated and each diffusion's metal 1 now covers
only its own strap, which brings the coupling to 13 fF (the device's own is about 12 fF) and mu
back to 1.0014 at tt.

## fmax lost to the gate wiring

On the first extracted `pa_core_cs` the fmax ratio fell from 0.951 (schematic) to 0.866, because
the gate wiring added about 4.7 fF to VSS and 1.2 fF to the drain in every segment behind the
finger resistance, which the unit cell does not carry. The gates are now contacted at their
bottom ends only and joined by a poly bar, the diffusion metal is pulled to the middle of each
diffusion, the gate spine runs outside the guard ring, and the gate pad is a single via landing.
The wiring is then 2.5 fF to VSS and 0.7 fF to the drain, and the ratio is 0.909. The poly bar
adds about 3 % to each segment's gate resistance, which the finger model leaves out.

## Whole runs five times slower on the extracted core

Magic extracts every finger as its own device, so the extracted `pa_core` holds 756 transistors
where the schematic holds 36, and pa_comp at tt took 3 min 28 s instead of 40 s. The `whole`
bench then ran past its 30 minute limit. `layout/extract.tcl` now extracts the flattened cells
with capacitance only and `layout/merge_fingers.py` joins each device's parallel fingers into
one multi-finger device with summed junction areas, which signoff takes through the cells'
`extracted` key, checks against the schematic and holds to Magic's capacitance. pa_comp at tt
takes 47 s on it and gives P1dB within 0.04 dB of the finger-by-finger netlist.

## Detector trip below the target

In `whole` runs during design (extracted core, target 3 dB below the top) the detector tripped
below the square-law target by 0.80 dB at tt, 1.16 dB at ss_hot, 1.07 dB at ss_cold, 0.28 dB at
ff_hot and 0.20 dB at ff_cold, read from DETP - DETN at the four strobes. About 0.3 dB of it
either way is the tap ratio, which is 0.338 at the slow corners and 0.313 to 0.315 at the fast
ones against the 0.3265 that the formula uses (detcmp, run 1), because the MIM capacitors move
with the corner and the pair gates do not. The rest, 0.5 to 0.9 dB early at every corner, was not
traced. Two causes are likely and neither was tested: the two-point replica matches the sine's
average only to third order in the pair's transfer, and the detector sees the harmonics of a
compressed output, which the output power figure leaves out. At ss_hot the floor
search then ended two codes low, 2.13 dB under the target. The target's formula now sets the
trip 1.4 dB above the target, which puts the error within 1 dB at every corner. The spread of
the trip over the corners, about 1 dB, is not mended and is on the pending list.

## Detector transfer read before it settled

The first cut of the model bench stepped the detector's input every 30 ns and read V(DETP) -
V(DETN) over the last 10 ns. Near the trip the difference still moved by 1 to 5 mV from one 10 ns
window to the next at tt and by up to 4 mV at ss_cold, 0.2 to 0.5 dB of trip, and at ss_cold the
first step after each jump of V(TGT) read 20 mV wrong. Each filter section is about 3 ns alone,
but the load node and the second section load each other, so the slow pole is about 10 ns at tt
and 12 ns at ss_cold (a step of the detector's input, read 25, 55 and 105 ns after it). The bench
now holds each amplitude for 70 ns, leads each target with an unread 150 ns step, and fails when
the two steps either side of a trip still move between their last two windows by more than 0.1 dB
of trip (the note on the planted detector fault below says why the check is in dB). The search
strobes 100 ns after each code, so the search itself reads a settled detector.

## Envelope model without class-AB expansion

The first form of pa_env was a Rapp limiter on the small-signal gain. The power cell's gain
rises with drive before it compresses, by 1.0 dB at code 15 and 1.5 dB at code 7 at tt, because
the segments are biased deep in class AB, so a limiter alone cannot follow the stepped runs
near the nominal drive. pa_env now raises the gain with drive by a factor
1 + expansion y^2 / (1 + y^2) ahead of the limiter, which fits the three stepped codes within
0.17 dB at tt and 0.33 dB at ff_cold.

## Second harmonic at RFOUT moves the detector's trip

The detector responds to the total rms at its tap, and the capacitive divider passes harmonics
unchanged. The output network's single L-section (1.5 nH, 0.8 pF) barely filters 4.8 GHz, so
RFOUT carries H2 at -8.4 dBc (code 8) to -14.1 dBc (code 15) at tt and about -15 dBc at ff_cold.
The total rms then sits 0.3 to 0.66 dB above the fundamental, and the comparator trips that much
earlier than a pure sine at the same V(TGT) would make it. Runs of the detector and comparator
alone at the whole circuit's own V(TGT), with the search's strobe timing, trip at 11.290 dBm
with a pure sine and at 10.824 dBm with the code-10 harmonic set measured in circuit, against
about 10.88 dBm in the whole circuit (tt, ideal trip 11.405 dBm). The harmonics account for
0.47 dB of the early trip at tt, the output not yet settled at the strobe for 0.03 dB, and V(TGT),
strobe phase and decision memory for at most 0.06 dB together. At ff_cold they account for
0.14 dB, and the tap ratio (0.314 against 0.3265) makes the detector trip 0.34 dB late. This is
the untraced part of the note above, found after the 1.4 dB trip offset was set, so the offset
includes it. Not mended: a trap at 4.8 GHz in the shunt arm took H2 to -22 dBc in one scratch
run at tt but raised H3 to -21 dBc and cost 1 dB of output, so the output network needs a new
design, after which the trip offset must be set again.

## Expansion fit ran off at the fast corners

At ff_hot and ff_cold the gain still rises at the top of the stepped sweep, so the fit drove the
expansion and its half-drive up together (1.8e9 and 16 kV at ff_hot), towards a bare a^2 term
whose two numbers mean nothing alone, and the AM-PM coefficients followed (-6e8 degrees). The fit
now holds the half-drive below twice the largest input amplitude of the sweep, which gives
0.50 V with an expansion of 1.79 (ff_hot) and 6.96 (ff_cold) for the same misfit.

## A planted detector fault gave no figure at two corners

With the detector's divider capacitor planted at the wrong size, the trip moved 5 to 7 dB, where
the detector steps are 4 and 5 dB apart. Their drift between the last two windows reached
0.42 mV at ss_hot, above the 0.3 mV that the settling check allowed, so the model bench failed
there instead of printing a trim error, and signoff does not count a fault whose row errors at
any corner. The check now takes the drift in dB of trip through the slope between the two steps
either side of the trip (at most 0.1 dB), which is what matters for the trip.

## Model fit overflowed at ff_hot in a clean-clone CI run

In the clean-clone CI run of commit ba90f20 the model bench stopped at ff_hot with an overflow in
the fit: its stepped runs differed from the earlier run's by 2e-11 V, and the fit took another
path, on which a trial step pushed the half-drive's logistic exponent past the range of a double.
The fit now clips its exponents, lets a trial that overflows give a non-finite cost (which it
rejects), and the bench fails when the amplitude law misses the stepped runs by more than 1 dB.
The same data now give the same parameters as the earlier run.

## Gate switch tap capacitance 65 % apart between on and off

The architecture asks that a switch present the same capacitance to its feed tap, within 5 %,
on and off. The first bench of that figure (`seg_sw_cap`, schematic) gave 64.6 % at tt. The
dummy MIM reached ground through a 2 um thick-oxide switch whose resistance was far above the
MIM's reactance at 2.4 GHz, and a MIM dummy moves with the MIM corner while the on-state load
follows the gate oxide. The dummy is now a native nfet_03v3_nvt capacitor whose channel is
switched between VSS and VDD, sized on the extracted switch, where the coupling MIM's bottom
plate adds about 14 fF that the tap sees only while the switch is on. Drawn, the coupling MIM
first sat on met3 over the devices and the extracted row read 19 to 22 %; moved to the
met4-met5 MIM with a wider dummy, it reads 0.35 % at tt and at most 2.38 % at the corners
(`signoff run signoff/seg_sw.toml`). The schematic alone now reads 16 to 23 %, because it
lacks those parasitics; every bench simulates the extracted switch.

## RF on the enables through the drawn switch

With the switch drawn, its enable pin picks up about 0.8 fF from the switch output and the
coupling MIM's plate, and the enable buffers' outputs carried 30 mV of 2.4 GHz ripple at tt
(`pa_comp`, row enable_ripple at most 0.1 mV), which lifts a rail-held thin device past 1.98 V
at ff. Each enable now reaches its switch through 20 kohm with 0.4 pF to the power cell's
ground, so the coupled current closes on die. The ripple is 0.038 to 0.071 mV over the corners.

## Cascode gates behind a damped decoupling

The drawn cascodes' gates carry about 36 mA rms of displacement current at ff_cold. With VCAS
fed through 2 kohm and decoupled by 20 pF in series with 10 ohm (a damping branch for the
cascode's negative conductance near 4.2 GHz with a package in place), about 0.1 V of RF sat on
the gates and P1dB at ss_hot fell to 6.7 dBm. VCAS is now 5 ohm from VDD with 80 pF straight
to the power cell's ground, which gives 8.5 dBm at ss_hot. The damping that a package needs is
not built, and the package is not yet in the benches (pending).

## Driver tank detuned by the drawn switches

The drawn switches load the gate feed with about 97 fF a segment, against 63 fF in the first
schematic, and the driver's tank peaked at 2.12 GHz (gain 20.4 dB at 2.4 GHz, tt). The driver's
load inductor was brought from 4.7 to 3.9 nH, which puts the peak at 2.375 GHz.

## Package and ground bounce

With the package model of `benches/package.spice` (1 nH and 0.1 ohm on VDD, RFIN and RFOUT,
0.2 nH on each ground return, pad capacitance and ESD diodes), runs on the die before the
switches were drawn gave P1dB of 7.1 dBm at ss_hot, mu of 0.97 near 2.4 GHz at ff_cold, and
stress of 1.994 V at ff_cold from 167 mV of bounce on the power cell's return. The source
return's 0.2 nH degenerates the power cell by about 2 dB. pa_comp's transient also stalled at
the RFIN pad once its clamp diodes were given `rs_int=0`; with the kit's default series
resistance it runs. The package is kept out of the judging benches until the return inductance,
the drive level and the damping are designed for it (pending).

## fmax ratio with the gate wiring behind the whole gate path

With every finger contacted at both ends the gate path fell from about 127 to 19.6 ohm, and the
unit cell's fmax rose from 46.0 to 68.5 GHz at tt. The extraction joins the gate's metal and
poly into one net, so the array's 5.4 fF a segment of gate wiring sat behind the whole gate
path, and the ratio read 0.845. The fmax bench now puts the contacts and poly fingers between
the extracted gate net and the devices, as in the drawing, where that metal lies ahead of them,
and reads 0.930. Taking out the return strap or putting pins at its centre moved the ratio by
less than 0.002.

## Trial settling at ss_hot

With the drawn power cell the output after the code step from 0 to 8 came within 0.2 dB of its
level 90.05 ns after the code at ss_hot, against the 90 ns row. The waveforms of that step show
three parts. The enable buffers' supply, VDDE, was fed through 10 kohm, because the buffers draw
only leakage when static, but a code edge charges up to eight enable filters at once, so VDDE
sagged by 0.2 V and recovered over about 400 ns, and the enables rose late and low. The buf_2's
pull-up (about 2.5 kohm at ss_hot) was as large as a filter section. Each switch that turns on
swings its coupling MIM from 0 to VBPA and puts about 0.3 pC on the gate feed, which returns to
VBFEED through its 1.1 kohm resistor over tens of ns and drags every on segment's gate with it,
and the new segment's gate charges through the switch's 7.3 kohm. With VDDE through 110 ohm and
buf_8 on each enable, the step settled in 84.1 ns at ss_hot (code_step). A third of the feed
resistor gave 70.7 ns and a third of the switch's gate resistor 71.6 ns, but each cost about
0.8 and 1.2 dB of P1dB at ss_hot, which has 0.5 dB to spare, so neither was kept. A wider
nfet in the switch's first enable inverter gave 84.9 ns against 88.8 ns, but the switch's
drawing has no room for it next to its neighbours in that row.

buf_8 made every step of the whole bench about 80 % dearer than buf_2 (120 ns of the search
deck: 126 s against 71 s, run side by side), and buf_4 about 17 %, so the enables use buf_4,
with VDDE through 19 ohm. With the enable straps below, the step settles in 87.9 ns at
ss_hot.

## Enable straps of the drawn power cell

Once the assembly of the power cell was drawn with its enable straps, its extraction gave each
strap 2.0 fF to the gate feed where it crosses it, 1.5 fF to two coupling MIMs' bottom plates
and 1.2 fF to two switch outputs, five times the coupling inside the switch. With these in
pa_cell the ripple on the enable buffers rose from 0.091 to 0.33 mV at tt, against the 0.1 mV
row. The RF enters at the filter's last node, so a capacitor at each buffer's output helps
less than one there: 0.4 pF at the output gave 0.13 mV, 0.6 pF gives 0.097 mV at ff_hot, and
halving the last node's capacitor doubled the RF on it. A larger output capacitor slows the
enables instead (1.6 pF with 0.2 pF at the last node: 90.8 ns at ss_hot). The straps'
coupling stays in pa_cell, and the ripple and settling rows are met with little margin
(0.097 mV and 87.9 ns), so the straps' route is the place to gain it back.

## Search stalled at a clock edge

Six of the eight mismatch samples of the whole bench stopped at a clock edge (ngspice's timestep
too small at the logic's output bridge), and in the clean-clone sign-off run the ss_cold corner
did too; other samples ran on at a crawl until the bench's time-out. The logic's outputs were
ideal sources with 100 ps edges. A 200 ohm series resistance on each output, or ngspice's
default trtol, only moved the stall to a later edge. With 500 ps edges, about a kit flop's edge
into its wire and buffer, the stalled sample runs to its end.

## Output read before it settled

The whole bench read the output 40 ns after done, but the last bit can change the code at done,
and the output then needs a trial's settling time. At ss_cold the last two windows differed by
0.28 dB. The bench now waits 100 ns and fails when the last two windows differ by more than
0.1 dB.

At ss_cold the check then failed in the clean-clone sign-off run of commit 40f7e7f (-0.118 dB),
and in later runs of the same netlists it failed or passed with trim errors 0.14 to 0.27 dB.
From the last trials on, one-cycle envelopes stepped between levels about 0.45 dB apart every
20 to 40 ns, after done too, while the codes, the enables, VDDA, VBPA and VBDRV stood still.
The cause is the simulator, not the circuit. The logic's XSPICE devices make ngspice lower trtol
to 1 whatever the deck's options say (it prints "Reducing trtol to 1 for xspice 'A' devices"),
so the search's step followed the truncation error, fell at each clock edge of the input bridge
and climbed back towards 20 ps, and trapezoidal integration of the output network's tanks reads
a level that moves with the step. An earlier run "with ngspice's default trtol" had therefore
run at trtol 1 as well and proved nothing. Search decks of one run's netlists at ss_cold (power cell and switches extracted, other blocks schematic),
by hand: at trtol 1 and 20 ps the windows after done alternate between about 7.27 and 7.76 dBm; with
xtrtol 20 the step stays at its maximum and the output is smooth, 7.125 dBm at 20 ps and
7.250 dBm at 10 ps for code 8; at 5 ps the run stopped at a clock edge with the step too small,
and before that it read 0.02 to 0.035 dB above the 10 ps run away from the clock edges.
The two levels, about 0.45 dB apart, are close to the offset that trapezoidal ringing at the
off switches gives (note "A late rise after a code step at the 10 ps step"); whether the
varying step turned that ringing on and off was not checked.

Fix: the whole bench sets xtrtol 20 and a 10 ps step for both its runs. Its run then takes
about 32 minutes under a full sign-off run's load rather than about 53. In the clean-clone
sign-off run of commit 83d6deb the trim row is met at every corner and sample, and the last two
windows after done agree within 0.0005 dB (0.11 dB trim error at ss_cold).

## A trial's settling at the finer step

code_step shares the whole bench's step. At 10 ps its 0 to 8 step at ss_hot settled in 93.5 ns
against the 90 ns row, where 20 ps had given 87.9 ns: the slow tail of the settling grew with
the finer step. A probe run of the step (power cell and switches extracted, other blocks schematic, ss_hot, 10 ps) shows the cause. The eight
switches that turn on lift the gate feed's dc level by about 0.19 V, through their DS plates
and their series switches' gates, and it returns through the 1 kohm feed resistor with about
22 ns. While it is high the series switches have less overdrive and pass less of the drive,
and the output follows the feed's level down to its settled value.

Fix: the feed resistor is about 590 ohm. A lower value loads the feed at RF: at ss_hot 500 ohm
gave P1dB 8.02 dBm, 590 ohm 8.15 dBm and 1 kohm 8.44 dBm (pa_comp, power cell and switches
extracted, other blocks schematic). The settling figures that first set the value were taken
under pure trapezoidal integration, which rang at the off switches (next note); without the
ringing (xmu 0.498, 10 ps) code 0 to 8 at ss_hot settles in 76.4 ns with 590 ohm and 88.1 ns
with 1 kohm, so the resistor stays. The feed's lift itself is not mended; a switch whose DS
plate and gate lift the feed less would settle sooner without the loss of P1dB.

## A late rise after a code step at the 10 ps step

In the clean-clone sign-off run of commit 83d6deb (10 ps step, feed resistor about 590 ohm)
code_step gave 113.8 ns at tt and 98.2 ns at ss_cold against the 90 ns row, and no figure at
ss_hot and ff_cold. At tt the output of code 8 had settled to within 0.05 dB of 8.81 dBm by
90 ns after the edge, then rose by 0.35 dB between 92 and 110 ns after it and stayed there
(9.16 dBm); after code 15 to 7 it rose by 0.42 dB some 105 ns after the edge. ss_cold shows the
same rise about 85 ns after the edge, ff_cold a rise of 0.14 dB about 125 ns after it. A probe
run of the 0 to 8 step at tt (power cell and switches extracted, other blocks schematic, 10 ps) shows no dc node moving across the rise: the
new segment's switch nodes (DS, A, B, the series gate, the enable), its gate, an old segment's
gate, the gate feed, VBFEED, VBPA, VBDRV all hold within 1 mV, the step stays at 10 ps
throughout, and the output carries no tone but the harmonics. The same step with the 1 kohm
feed resistor at 10 ps rises the same way. The same step run by hand at other steps (power cell and switches extracted, other blocks schematic,
tt, 590 ohm, code 8 held to 318 ns) gives:

| Step | Settling of code 0 to 8 | Level at 315 ns |
|---|---|---|
| 20 ps | 46.5 ns | 8.72 dBm |
| 14 ps | 46.5 ns | 8.78 dBm |
| 10 ps | 97.8 ns (the late rise) | 9.16 dBm |
| 5 ps | 45.6 ns | 9.18 dBm |

At 5 ps the output went straight to the upper level, and 20 and 14 ps stayed on the lower
one. That run also held each code for 150 ns to save time, which left the output still moving
at the end of a hold at ss_hot and ff_cold, so the bench gave no figure there.

Cause: trapezoidal ringing at the off switches, not the circuit. A run of the same deck at tt
and 10 ps that saved every node shows, across the rise, the mean of DS (the dummy capacitor's
channel) of each of the seven off switches rising from 2 to 53 mV and the channel node of each
off segment falling from 0.882 to 0.866 V, while no other node's mean moves by more than 7 mV. DS is
held to VSS by its pull-down, and on the upper level it alternates from one time point to the
next by about 1 to 10 mV and is clipped near 0 V on its negative half: pure trapezoidal
integration (ngspice's xmu 0.5) leaves a stiff mode undamped, and once the mode starts, the
pull-down's nonlinear conduction keeps it going and rectifies it. The dummies then load the gate
feed differently and the output rises. The same ringing sets in at code 0 after about 115 ns
(the output 1 dB high) and at 5 ps within 100 ns, so the 5 ps "upper level" was the ringing too.
Code 8's settled level at tt, decks by hand on the sign-off netlists, code 8 held to 330 ns:

| Integration | Code 8 at tt | DS of an off switch |
|---|---|---|
| trapezoidal, 10 ps, after the rise | 9.16 dBm | 54 mV, ringing |
| Gear, 20 ps | 8.06 dBm | not saved |
| Gear, 10 ps | 8.70 dBm | not saved |
| Gear, 5 ps | 8.81 dBm | 1.9 mV, smooth |
| trapezoidal, xmu 0.49, 10 ps | 8.67 dBm | 1.5 mV, smooth |
| trapezoidal, xmu 0.495, 10 ps (code_step) | 8.74 dBm | not saved |
| trapezoidal, xmu 0.498, 10 ps (code_step) | 8.78 dBm | not saved |
| trapezoidal, xmu 0.498, 5 ps (code_step) | 8.81 dBm | not saved |

Gear damps the RF too much at 10 ps; xmu 0.498 damps the stiff mode by 0.8 % a step and reads
within 0.03 dB of Gear at 5 ps.

Fix: the whole bench, code_step and the model's transistor runs set xmu 0.498. code_step at 10
ps then settles in 46.7 ns at tt and 76.4 ns at ss_hot; at 5 ps the tt step settles in 46.71 ns
(code_step by hand, power cell and switches extracted, other blocks schematic). In the
clean-clone sign-off run of commit 83bd822, where code_step holds code 0 for 80 ns and each
later code for 150 ns, the settling row is met at every corner, 31.3 ns at ff_cold to 75.9 ns at
ss_hot. The other transient benches run at the top code, where no switch is off.

## Search started before the driver's bias settled

A whole-circuit run from a supply ramp (power cell and switches extracted; VDD from 0 in 20 ns
with no initial condition, IREF 20 uA, rst_n released 10 ns after the ramp with start already
high, 25 MHz clock, the nominal drive, a target 5.5 dB below the top level) took the first
decision before the driver's bias had settled. At the first strobe VBDRV stood at 0.913 V of
its settled 0.976 V at tt (0.860 V of 1.004 V at ss_hot), so code 8 read 1.70 dB (6.10 dB)
below its settled level and bit 3 was kept, where a settled bias clears it; the search then
cannot end below code 8, at least 2.11 dB above the target at tt. With the target 3 dB below
the top the same start ended 0.35 dB from the target at tt, and from a settled bias every
decision was right at tt, ss_hot and ff_cold. These figures come from the run in which the
fault was found, which is not in the repository and was not rerun here.

Cause, from a run of the bias cell with the driver's bias network and their supply filters
(schematics) from the same ramp at the five corners: the ramp leaves the pmos mirror's gate near
VDD, the 20 uA reference pulls it down to within 1 mV of its level 155 to 195 ns after the ramp
ends, and only then does the 60 uA leg charge the 1.8 pF on VBDRV and the driver's 5 pF
gate-bias capacitor behind 2.2 kohm, so VBDRV settles last (its time is in the datasheet,
Operation), and VBPA and VBFEED settle within 210 ns. Near the first strobe (310 ns with the
whole bench's clock) that run gives 0.908 V at tt and 0.853 V at ss_hot, within 7 mV of the
whole circuit's figures. The whole bench starts from the DC operating point, so no run of the
project's had seen this.

Fix: the datasheet (Operation) asks for rst_n or start to stay low for 2 us after VDD reaches
its level, three times the slowest settling; the circuit and the logic are unchanged. The start
from a supply ramp stays on the pending list (whole_power_up).
