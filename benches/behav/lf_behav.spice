* plumsa PLL, bench only: loop filter of ideal parts (stand-in for blocks/lf.spice; it stands in
* for no row). Ports: VCTRL VZ VSS (VZ is C1's node). R 6 kOhm in series with C1 60 pF, C2 3 pF across (C1/C2 = 20):
* zero at 442 kHz, pole at 9.3 MHz; with Icp 100 uA, Kvco 200 MHz/V, N 10: fc about 1.9 MHz,
* PM about 65 deg (the architecture (plan of record), section "Loop and noise").
.subckt lf_behav VCTRL VZ VSS
R1 VCTRL VZ 6k
C1 VZ VSS 60p
C2 VCTRL VSS 3p
.ends lf_behav
