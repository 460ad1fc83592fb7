| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole macro at the reset codes, fed from the transducer model: a 2.00 MHz burst passes at least 18 dB above bursts at 1.00 and 4.00 MHz | at least 18 | 21.633 | dB | tt | 21.633 | 21.633 | met on the schematic |
| f0 after the production trim at 27 C and 1.8 V, each process corner (extracted core) | at least 1.96, at most 2.04 | 1.9868 | MHz | slow temp=27 vdd=1.8 | 1.9868 | 1.9998 | met on the schematic |
| Q after the production trim at 27 C and 1.8 V, each process corner (extracted core) | at least 7.2, at most 8.8 | 8.1448 |  | slow temp=27 vdd=1.8 | 7.968 | 8.1448 | met on the schematic |
| stretch: the same drift within 5% | at most 5 | 5.3427 | % | fast temp=-40 vdd=1.62 | 0.2656 | 5.3427 | missed on the schematic (stretch) |
| differential output DC offset at the reset codes, before any trim: \|mean\| + 3 sigma over a fixed-seed mismatch run (extracted core) | at least -30, at most 30 | -11.366 | mV | slow, 3sigma of 30 samples | -11.366 | 10.862 | met on the schematic |
| third harmonic at f0 with a 200 mV peak-to-peak differential output, codes from the production trim (transistors) | at most -35 | -63.07 | dBc | fast | -67.56 | -63.07 | met on the schematic |
| \|f0 of the Verilog-A model / f0 of the extracted transistors - 1\|, worst over the trim codes compared | at most 2 | 1.31 | % | slow | 0.42 | 1.31 | met on the schematic |
| time from a fast and from a slow supply ramp until the bias currents and the output common mode settle within 1% (the later of the two) | at most 20 | 11.36 | us | fast | 10.938 | 11.36 | met on the schematic |
