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

Figures are from the schematic of `seg_sw` and the bias cell with the power cell's extracted
layout, in the run `signoff sim benches/records.toml r1_seg_sw --corner ss_cold` made by
`make r1` on commit c908aca.

| Figure | Value |
|---|---|
| P1dB of the pa_comp run | 12.04 dBm |
| Tap swing at the P1dB step, fundamental | 0.624 V |
| Tap DC at the P1dB step | 0.307 V |
| VBFEED of the bias cell | 0.306 V |
| VBPA of the bias cell | 0.808 V |
| Gate over tap fundamental, 10 mV at the tap | 0.835 |
| Gate over tap fundamental, P1dB swing | 0.840 |
| Change of the ratio at the P1dB swing | +0.58 % |
| Gate DC, 10 mV at the tap | 0.808 V |
| Gate DC, P1dB swing | 0.809 V |
| Gate DC drift over the last 100 ns, P1dB swing | under 0.01 mV |
| Series switch peak Vds, P1dB swing | 0.121 V |
| Series switch peak Vgd (gate to the tap side), P1dB swing | 1.442 V |
| Series switch peak gate to segment-side voltage, P1dB swing | 1.446 V |
| Largest Vds and Vgd of any nfet_01v8 in seg_sw | 0.121 V and 1.442 V |
| RF on the off segment's gate, fundamental | 3.70 mV |
| Off segment's gate, peak | 3.70 mV |
| Series switch peak Vds and Vgd, off | 0.620 V and 0.786 V |

The switch passes the P1dB swing without clipping: the ratio of the segment gate's fundamental
to the tap's is 0.58 % higher at the P1dB swing than at small signal. The series switch sees
0.12 V across its channel because its gate follows the RF, and its peak Vgd of 1.44 V is 0.54 V
under the limit at this corner. The off gate carries 3.7 mV, well under 50 mV.

The segment gate's DC level holds at VBPA under the P1dB swing (0.809 V against 0.808 V, with
no drift over the last 100 ns). In the first circuit the same run found the gate climbing from
0.852 V to 1.009 V over 1.2 us, because the bias pass was a weak nfet_01v8 with RF on its
terminal that charged the gate more than it discharged it. The pass is now a low-vt device with
a 0.2 pF MIM that keeps the RF off it.
