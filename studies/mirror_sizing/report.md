# Mirror unit sizing

This page is written by `studies/mirror_sizing/size.py` and is replaced on every run.

The mirror unit of ptat_bias is a pfet_01v8_lvt of about 150 um2 of gate, meant to run near gm/ID = 6 /V at 1.0 uA, 27 C and the tt corner. The figures below come from ngspice sweeps of the kit devices and size that unit and the NMOS input pair of the amplifier.

## 1. Run

Every figure on this page comes from the run below. Each device is swept through `oshprim.mos` with the model header that signoff writes, with mismatch off.

| item | value |
|---|---|
| command | `.venv/bin/python studies/mirror_sizing/size.py` |
| date | Fri Dec 25 12:14:35 UTC 2026 |
| simulator | ngspice-45 |
| kit | `/opt/pdk/sky130A/libs.tech/combined` |
| corners | tt, ss, ff, each at -40, 27, 125 C |
| bias | drain 0.4 V and gate 0 to 1.8 V from the source in 1 mV steps, source on the bulk |

For a single device gm/ID is the model's gm over its ID. For the series pair it is d ln(ID)/dVSG of the sweep, and VSD,sat is the drop across the source-side device plus the VSD,sat of the drain-side one. The Pelgrom 3 sigma is that of one output's deviation from the mean of four, 3 sqrt(3/4) (gm/ID) sigma(VT), with sigma(VT) = A / sqrt(W L) over the whole gate of the unit and A the kit's sw_mm_vth0 (10.89 mV um for pfet_01v8_lvt, 5.456 mV um for nfet_01v8_lvt).

## 2. Mirror unit

The table below holds each candidate pfet_01v8_lvt unit, sizes in um. Every cell gives the figures at the core currents of 0.66, 1.00, 1.70 uA, in that order. The output mismatch rows of ptat_bias hold each output within ±3 % of the mean at 3 sigma. VSD,sat exceeds the 0.4 V of the sweep at 17 of the 108 points (3 of the 7.5 x 20 unit, 14 of the 2 x 7.5 x 20 unit), where the unit is in triode at this bias.

| unit | gate (um2) | sigma(VT) (mV) | corner | T (C) | VSG (V) | gm/ID (1/V) | VSD,sat (V) | 3 sigma (%) |
|---|---|---|---|---|---|---|---|---|
| 15 x 10 | 150 | 0.889 | tt | -40 | 0.708 / 0.741 / 0.790 | 13.64 / 11.96 / 9.95 | 0.108 / 0.128 / 0.160 | 3.15 / 2.76 / 2.30 |
| 15 x 10 | 150 | 0.889 | tt | 27 | 0.598 / 0.637 / 0.695 | 11.37 / 9.99 / 8.32 | 0.132 / 0.156 / 0.195 | 2.63 / 2.31 / 1.92 |
| 15 x 10 | 150 | 0.889 | tt | 125 | 0.440 / 0.486 / 0.555 | 9.64 / 8.42 / 6.97 | 0.164 / 0.194 / 0.242 | 2.23 / 1.95 / 1.61 |
| 15 x 10 | 150 | 0.889 | ss | -40 | 0.786 / 0.818 / 0.864 | 14.24 / 12.53 / 10.44 | 0.101 / 0.120 / 0.150 | 3.29 / 2.90 / 2.41 |
| 15 x 10 | 150 | 0.889 | ss | 27 | 0.676 / 0.713 / 0.769 | 11.80 / 10.39 / 8.67 | 0.125 / 0.148 / 0.184 | 2.73 / 2.40 / 2.00 |
| 15 x 10 | 150 | 0.889 | ss | 125 | 0.517 / 0.562 / 0.628 | 9.96 / 8.73 / 7.24 | 0.157 / 0.185 / 0.230 | 2.30 / 2.02 / 1.67 |
| 15 x 10 | 150 | 0.889 | ff | -40 | 0.632 / 0.666 / 0.717 | 12.98 / 11.33 / 9.41 | 0.116 / 0.137 / 0.172 | 3.00 / 2.62 / 2.17 |
| 15 x 10 | 150 | 0.889 | ff | 27 | 0.521 / 0.562 / 0.623 | 10.91 / 9.55 / 7.94 | 0.140 / 0.166 / 0.207 | 2.52 / 2.21 / 1.83 |
| 15 x 10 | 150 | 0.889 | ff | 125 | 0.363 / 0.411 / 0.483 | 9.29 / 8.10 / 6.69 | 0.172 / 0.204 / 0.254 | 2.15 / 1.87 / 1.54 |
| 10 x 15 | 150 | 0.889 | tt | -40 | 0.777 / 0.820 / 0.885 | 10.44 / 8.98 / 7.37 | 0.151 / 0.180 / 0.225 | 2.41 / 2.07 / 1.70 |
| 10 x 15 | 150 | 0.889 | tt | 27 | 0.680 / 0.731 / 0.809 | 8.73 / 7.51 / 6.16 | 0.184 / 0.219 / 0.274 | 2.02 / 1.74 / 1.42 |
| 10 x 15 | 150 | 0.889 | tt | 125 | 0.537 / 0.598 / 0.692 | 7.33 / 6.27 / 5.06 | 0.229 / 0.272 / 0.340 | 1.69 / 1.45 / 1.17 |
| 10 x 15 | 150 | 0.889 | ss | -40 | 0.852 / 0.893 / 0.956 | 10.95 / 9.40 / 7.67 | 0.142 / 0.169 / 0.212 | 2.53 / 2.17 / 1.77 |
| 10 x 15 | 150 | 0.889 | ss | 27 | 0.755 / 0.804 / 0.879 | 9.09 / 7.82 / 6.38 | 0.174 / 0.207 / 0.260 | 2.10 / 1.81 / 1.47 |
| 10 x 15 | 150 | 0.889 | ss | 125 | 0.611 / 0.670 / 0.761 | 7.61 / 6.51 / 5.24 | 0.218 / 0.259 / 0.325 | 1.76 / 1.50 / 1.21 |
| 10 x 15 | 150 | 0.889 | ff | -40 | 0.704 / 0.749 / 0.818 | 9.88 / 8.50 / 7.01 | 0.162 / 0.193 / 0.241 | 2.28 / 1.96 / 1.62 |
| 10 x 15 | 150 | 0.889 | ff | 27 | 0.607 / 0.661 / 0.742 | 8.33 / 7.18 / 5.90 | 0.195 / 0.232 / 0.290 | 1.93 / 1.66 / 1.36 |
| 10 x 15 | 150 | 0.889 | ff | 125 | 0.463 / 0.527 / 0.626 | 7.04 / 6.01 / 4.84 | 0.240 / 0.285 / 0.357 | 1.63 / 1.39 / 1.12 |
| 7.5 x 20 | 150 | 0.889 | tt | -40 | 0.839 / 0.892 / 0.973 | 8.46 / 7.24 / 5.92 | 0.193 / 0.230 / 0.288 | 1.96 / 1.67 / 1.37 |
| 7.5 x 20 | 150 | 0.889 | tt | 27 | 0.754 / 0.817 / 0.915 | 7.08 / 6.06 / 4.89 | 0.234 / 0.279 / 0.350 | 1.64 / 1.40 / 1.13 |
| 7.5 x 20 | 150 | 0.889 | tt | 125 | 0.625 / 0.702 / 0.823 | 5.89 / 4.96 / 3.82 | 0.291 / 0.347 / 0.438 | 1.36 / 1.15 / 0.88 |
| 7.5 x 20 | 150 | 0.889 | ss | -40 | 0.911 / 0.962 / 1.041 | 8.85 / 7.53 / 6.08 | 0.181 / 0.216 / 0.272 | 2.04 / 1.74 / 1.40 |
| 7.5 x 20 | 150 | 0.889 | ss | 27 | 0.826 / 0.887 / 0.982 | 7.36 / 6.27 / 5.03 | 0.222 / 0.265 / 0.333 | 1.70 / 1.45 / 1.16 |
| 7.5 x 20 | 150 | 0.889 | ss | 125 | 0.696 / 0.770 / 0.887 | 6.11 / 5.14 / 3.96 | 0.277 / 0.331 / 0.418 | 1.41 / 1.19 / 0.92 |
| 7.5 x 20 | 150 | 0.889 | ff | -40 | 0.768 / 0.824 / 0.909 | 8.02 / 6.90 / 5.67 | 0.206 / 0.245 / 0.307 | 1.85 / 1.59 / 1.31 |
| 7.5 x 20 | 150 | 0.889 | ff | 27 | 0.684 / 0.750 / 0.852 | 6.77 / 5.80 / 4.69 | 0.248 / 0.295 / 0.370 | 1.56 / 1.34 / 1.08 |
| 7.5 x 20 | 150 | 0.889 | ff | 125 | 0.555 / 0.635 / 0.762 | 5.65 / 4.75 / 3.64 | 0.305 / 0.364 / 0.460 | 1.31 / 1.10 / 0.84 |
| 2 x 7.5 x 20 | 300 | 0.629 | tt | -40 | 0.935 / 1.004 / 1.111 | 6.51 / 5.54 / 4.37 | 0.271 / 0.322 / 0.403 | 1.06 / 0.91 / 0.71 |
| 2 x 7.5 x 20 | 300 | 0.629 | tt | 27 | 0.869 / 0.953 / 1.090 | 5.40 / 4.50 / 3.33 | 0.328 / 0.391 / 0.495 | 0.88 / 0.74 / 0.54 |
| 2 x 7.5 x 20 | 300 | 0.629 | tt | 125 | 0.768 / 0.876 / 1.061 | 4.31 / 3.41 / 2.43 | 0.407 / 0.489 / 0.633 | 0.70 / 0.56 / 0.40 |
| 2 x 7.5 x 20 | 300 | 0.629 | ss | -40 | 1.003 / 1.070 / 1.175 | 6.76 / 5.71 / 4.45 | 0.256 / 0.305 / 0.383 | 1.10 / 0.93 / 0.73 |
| 2 x 7.5 x 20 | 300 | 0.629 | ss | 27 | 0.937 / 1.018 / 1.150 | 5.59 / 4.66 / 3.42 | 0.312 / 0.373 / 0.473 | 0.91 / 0.76 / 0.56 |
| 2 x 7.5 x 20 | 300 | 0.629 | ss | 125 | 0.834 / 0.937 / 1.116 | 4.50 / 3.55 / 2.48 | 0.389 / 0.468 / 0.606 | 0.73 / 0.58 / 0.40 |
| 2 x 7.5 x 20 | 300 | 0.629 | ff | -40 | 0.870 / 0.942 / 1.055 | 6.20 / 5.30 / 4.18 | 0.289 / 0.343 / 0.428 | 1.01 / 0.87 / 0.68 |
| 2 x 7.5 x 20 | 300 | 0.629 | ff | 27 | 0.804 / 0.893 / 1.036 | 5.17 / 4.29 / 3.20 | 0.347 / 0.413 / 0.522 | 0.84 / 0.70 / 0.52 |
| 2 x 7.5 x 20 | 300 | 0.629 | ff | 125 | 0.705 / 0.819 / 1.011 | 4.10 / 3.24 / 2.36 | 0.427 / 0.514 / 0.665 | 0.67 / 0.53 / 0.39 |

## 3. Input pair

The table below holds the nfet_01v8_lvt input pair at 0.25 uA per side, with 2 units per side. The offset sigma is sqrt(2) sigma(VT) of one side, and the range of gm/ID covers every corner and temperature.

| unit (um) | gate per side (um2) | offset sigma (mV) | gm/ID at tt, 27 C (1/V) | gm/ID range (1/V) |
|---|---|---|---|---|
| 4 x 4 | 32 | 1.364 | 22.09 | 18.38 to 25.34 |
| 5 x 5 | 50 | 1.091 | 22.04 | 18.41 to 25.33 |
| 6 x 6 | 72 | 0.909 | 22.15 | 18.49 to 25.41 |

## 4. Selected unit

The 7.5 x 20 um unit is taken for the mirror. At tt, 27 C and 1.0 uA it runs at gm/ID = 6.06 /V, VSG = 0.817 V and VSD,sat = 0.279 V. Its worst Pelgrom 3 sigma is 2.04 % at ss, -40 C, 0.66 uA, within the ±3 % limit, against 1.10 % at ss, -40 C, 0.66 uA for the 2 x 7.5 x 20 um unit.
