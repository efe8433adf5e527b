# Thin-oxide stress during the search

pa_comp measures the stress of every thin-oxide nfet with the code held at the top and the
comparator idle. During a search the enables, the comparator clock and the comparator output
switch, and segments are switched on and off under RF drive. This record reruns the whole
bench's search with the nodes of every thin-oxide nfet saved and reports the peak Vds and Vgd of
each block at the fast corners, where the supply is 1.98 V. It is kept outside CI and rerun with
`make stress-record`.

## Method

The command `benches/whole_stress.py` runs at one corner. It imports the whole bench's deck
builders and measurements, so the top-level run, the target (3 dB below the top level, with the
1.4 dB trip offset), the nominal drive of -9.4 dBm and the search from reset are those of the
whole bench. The only change to the search deck is a longer save line.

1. The thin-oxide nfets (sky130_fd_pr__nfet_01v8 and nfet_01v8_lvt) are found by flattening
   the search deck, kit standard-cell buffers included. There are 123.
2. Every node that a drain, gate or source of these devices connects to is saved.
3. Peak |Vds| and |Vgd| of each device are taken from reset release (5 ns) to the end of the
   whole bench's 40 ns settle window after done. Every device's peaks are printed.
4. The devices are grouped by instance path into blocks. The RF path is the driver and the power
   cell with its switches, as pa_comp defines it, and the other blocks are reported apart. The
   comparator and the buffers hold a rail when static, so their peak is at least VDD, which is
   the 1.98 V limit itself at ff.
5. The command also prints the time of each block's peak and the longest continuous time any
   device spends more than 1 mV above 1.98 V. The 1 mV is the stress resolution that pa_comp
   uses, so devices that sit microvolts above a 1.98 V rail are not counted.

## Results

The figures come from `signoff sim benches/records.toml whole_stress --corner ff_hot --out
/tmp/rec_whole_stress_ff_hot` and the same command at ff_cold, which is what `make stress-record`
runs for both corners. They were run on commit 4d5247e with this record's bench added.
pa_core is its extracted layout (capacitance only), every other block its schematic, and the
buffers the kit's standard-cell netlists.

The searches end at code 11 (ff_hot) and code 9 (ff_cold), with trim errors of 0.864 dB and
1.091 dB. The ff_cold figure is the 1.09 dB worst case of the trim-error row, as the search is
the whole bench's own. At both corners the code steps from 0 to 8, 12 and 10 at 170, 290 and
410 ns, and the comparator strobes at 270, 390, 510 and 630 ns.

| Block | Corner | Peak Vds | Worst device (Vds) | Peak Vgd | Worst device (Vgd) | Margin to 1.98 V |
|---|---|---|---|---|---|---|
| Driver | ff_hot | 0.949 V | `xdrv.xm1` at 371.6 ns | 0.567 V | `xdrv.xm1` at 377.7 ns | 1031 mV |
| Segment switches | ff_hot | 0.710 V | `xpa.xsw2.xm6` at 293.8 ns | 1.830 V | `xpa.xsw3.xm5` at 416.0 ns | 150 mV |
| Power cell | ff_hot | 1.631 V | `xpa.xcore.x115` at 6.6 ns | 1.104 V | `xpa.xcore.x66` at 298.3 ns | 349 mV |
| Bias | ff_hot | 0.930 V | `xbias.xm8` at 177.0 ns | 0.138 V | `xbias.xm2` at 176.5 ns | 1050 mV |
| Detector | ff_hot | 1.686 V | `xdet.xmd1` at 436.0 ns | 0.862 V | `xdet.xmd1` at 315.8 ns | 294 mV |
| Comparator | ff_hot | 2.012 V | `xcmp.xm3` at 310.4 ns | 2.066 V | `xcmp.xm12` at 270.9 ns | -86 mV |
| Enable buffers | ff_hot | 2.050 V | `xbuf_en12.x0` at 410.3 ns | 2.031 V | `xbuf_en11.x2` at 530.3 ns | -70 mV |
| Clock buffer | ff_hot | 2.031 V | `xbuf_clk.x5` at 390.3 ns | 2.031 V | `xbuf_clk.x2` at 390.3 ns | -51 mV |
| Output buffer | ff_hot | 2.106 V | `xbuf_cmp.x0` at 516.1 ns | 2.034 V | `xbuf_cmp.x0` at 396.7 ns | -126 mV |
| Driver | ff_cold | 0.876 V | `xdrv.xm1` at 393.7 ns | 0.626 V | `xdrv.xm1` at 379.3 ns | 1104 mV |
| Segment switches | ff_cold | 0.927 V | `xpa.xsw2.xm5` at 419.1 ns | 1.886 V | `xpa.xsw3.xm5` at 415.6 ns | 94 mV |
| Power cell | ff_cold | 1.570 V | `xpa.xcore.x115` at 6.6 ns | 1.297 V | `xpa.xcore.x66` at 297.4 ns | 410 mV |
| Bias | ff_cold | 0.938 V | `xbias.xm8` at 177.0 ns | 0.294 V | `xbias.xm2` at 176.1 ns | 1042 mV |
| Detector | ff_cold | 1.217 V | `xdet.xmd1` at 178.4 ns | 0.873 V | `xdet.xmd1` at 393.1 ns | 763 mV |
| Comparator | ff_cold | 2.006 V | `xcmp.xm21` at 312.6 ns | 2.054 V | `xcmp.xm12` at 270.8 ns | -74 mV |
| Enable buffers | ff_cold | 2.077 V | `xbuf_en11.x0` at 410.3 ns | 2.039 V | `xbuf_en12.x2` at 290.3 ns | -97 mV |
| Clock buffer | ff_cold | 2.040 V | `xbuf_clk.x5` at 270.3 ns | 2.040 V | `xbuf_clk.x2` at 270.3 ns | -60 mV |
| Output buffer | ff_cold | 2.135 V | `xbuf_cmp.x0` at 638.5 ns | 2.041 V | `xbuf_cmp.x0` at 398.7 ns | -155 mV |

Device paths are under `xdut`. The margin is 1.98 V less the larger of the two peaks.

### RF path

The RF path stays within the limit at both corners. Its worst figure is the Vgd of the series
switch of segment 3 (`xpa.xsw3.xm5`), 1.830 V at ff_hot and 1.886 V at ff_cold, which peaks
about 6 ns after the code steps from 12 to 10. That is 50 mV and 116 mV above the RF-path Vgd
that pa_comp gives at P1dB with the code held at the top (1.78 V and 1.77 V), and leaves 150 mV
and 94 mV of margin.

The power cell's Vds is largest on segments that are off. With its gate held low, a
common-source device's drain is left under the cascode, whose gate is at VDD, and rises toward
VDD less the cascode's threshold. pa_comp does not see this, because every segment is on at the
top code. The listed peaks, 1.63 V at ff_hot and 1.57 V at ff_cold at 6.6 ns, are on segment 8's
device in the first nanoseconds after the start, and the devices of the off segments come within
10 mV of them later in the search.

### Comparator and buffers

The comparator and the standard-cell buffers pass 1.98 V at both corners, by up to 155 mV. Each
of these peaks follows a logic edge, which is a code change, a strobe edge or a comparator
decision.

- The buffers' nodes are pushed above VDD or below ground as their inputs switch. The largest
  is the comparator output buffer (`xbuf_cmp`), whose output drives only the d_cosim input
  bridge and so carries no load capacitance in this bench.
- The comparator's latch nodes (`xcmp.op`, `xcmp.on`) rise above VDD at the rising strobe edge
  and then decay slowly, because the precharge devices are off while the strobe is high. They give the longest excursions more than
  1 mV above 1.98 V, 3.85 ns at ff_hot (Vgd of `xcmp.xm14`) and 6.32 ns at ff_cold (Vgd of
  `xcmp.xm12`).

pa_comp does not see these peaks, because it holds the logic static. The bench does not model
the wiring load on the buffer outputs, which would reduce the edge overshoot.
