# gm/ID table benchmark

This record is written by `make bench-lut`, which runs the command below with --jobs 1 and --jobs 3 in a scratch folder and measures its wall time and the peak resident memory of its largest process (by /usr/bin/time -v). The machine has 8 cores (AMD EPYC), and ngspice is ngspice-45. The table holds 3 L x 13 vbs x 181 vgs x 73 vds points per quantity and takes 14 MB on disk.

Command: `.venv/bin/python -m lofvf.cli lut --kit sky130 --dev pfet_01v8_lvt --L 0.35,0.5,1.0 --vbs=-0.3:0.3 --jobs N`

| jobs | wall time (s) | peak memory (MB) |
|---|---|---|
| 1 | 9.3 | 92 |
| 3 | 6.8 | 92 |
