# Large-signal run of seg_sw at ss_cold

At ss_cold the segment gate bias VBPA is near 0.85 V and the supply is 1.62 V, so a switch with
its gate at VDD has the least overdrive there. This run drives one `seg_sw` with the swing that
its feed tap carries at P1dB and checks that it passes that swing to the segment gate without
clipping, what its switches see, and how much RF reaches an off segment's gate. It is recorded
outside CI and rerun with `make r1`.

## Method

The command `benches/r1_seg_sw.py` runs at one corner (ss, -40 C, 1.62 V, passives high).

1. It runs pa_comp's own deck at the corner and takes the step that first reaches 1 dB of
   compression, as pa_comp does. The fundamental and the DC of the centre tap of the gate feed
   (`xdut.xpa.g8`) in that step give the drive.
2. A second deck holds the bias cell fed from the 20 uA reference, one `seg_sw` with its EN from
   a `sky130_fd_sc_hd__buf_2`, and one segment of `pa_core` behind the finger resistance (the
   whole cell, with the other fifteen gates at VSS, every drain and VCAS at VDD). IN is driven by
   a source at the bias cell's VBFEED plus the tap's fundamental, ramped in over 5 ns.
3. That deck runs three times for 1.2 us: enabled with 10 mV at the tap, enabled with the P1dB
   swing, and disabled with the P1dB swing. Each figure is taken over the last 12 RF cycles.

The segment gate is `seg_sw`'s OUT, ahead of the finger resistance. The source carries only
the tap's fundamental, so its harmonics are left out, and the cascode drain does not swing.

## Results

Figures are from the schematic, in the run `signoff sim benches/records.toml r1_seg_sw --corner
ss_cold` made by `make r1` on commit 03ebafd with the design files unchanged from it.

| Figure | Value |
|---|---|
| P1dB of the pa_comp run | 10.70 dBm |
| Tap swing at the P1dB step, fundamental | 0.342 V |
| Tap DC at the P1dB step | 0.292 V |
| VBFEED of the bias cell | 0.285 V |
| VBPA of the bias cell | 0.850 V |
| Gate over tap fundamental, 10 mV at the tap | 0.858 |
| Gate over tap fundamental, P1dB swing | 0.854 |
| Drop of the ratio at the P1dB swing | 0.49 % |
| Gate DC, 10 mV at the tap | 0.852 V |
| Gate DC, P1dB swing | 1.009 V |
| Gate DC drift over the last 100 ns, P1dB swing | +3.0 mV |
| Series switch peak Vds, P1dB swing | 0.059 V |
| Series switch peak Vgd (gate to the tap side), P1dB swing | 1.404 V |
| Series switch peak gate to segment-side voltage, P1dB swing | 1.412 V |
| Largest Vds of any nfet_01v8 in seg_sw (the VBPA switch) | 0.448 V |
| RF on the off segment's gate, fundamental | 2.28 mV |
| Off segment's gate, peak | 2.28 mV |
| Series switch peak Vds and Vgd, off | 0.340 V and 0.548 V |

The switch passes the P1dB swing without clipping. The ratio falls by 0.49 %, and the series
switch sees 0.06 V across its channel because its gate follows the RF. Its peak Vgd of 1.40 V
is 0.58 V under the limit at this corner. The off gate carries 2.3 mV, well under 50 mV.

The gate's DC level does not hold at VBPA under the P1dB swing. The segment gate swings from
0.71 to 1.30 V around VBPA, and its DC climbs. The likely cause is the nfet_01v8 that connects
it to VBPA. With its own gate at VDD, that device has more overdrive while the segment gate is
below VBPA than while it is above, so it charges the gate more than it discharges it. The run
saves no device currents, so this cause is not confirmed. The gate's DC is 0.914 V after 100 ns,
0.957 V after 300 ns and 1.009 V after 1.2 us, and still rising by 3 mV every 100 ns, so it had
not settled when the run ended. In pa_comp, whose input steps last 4.2 ns, the same gate sits at
0.867 V in the P1dB step, with a ratio of 0.858 that agrees with this run's small-signal ratio.
The rise therefore does not show in the compression bench. It does bear on the segment's bias
current during and after a search at large drive.
