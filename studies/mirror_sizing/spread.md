# Sampled VSG spread of the mirror unit

This page is written by `studies/mirror_sizing/spread.py` and is replaced on every run.

A diode-connected 7.5 x 20 um pfet_01v8_lvt is run over 300 mismatch samples (ngspice seed 1) at tt and 27 C, with the model header that signoff writes. The first-order Pelgrom sigma of its VT is 0.889 mV (the kit's 10.89 mV um over the square root of the gate area). If the kit's VT shift moved VSG one for one, the sampled sigma of VSG would equal it.

Run: `.venv/bin/python studies/mirror_sizing/spread.py`, Fri Dec 25 12:40:58 UTC 2026.

## 1. Spread against current

The table below gives the sampled sigma of VSG at each bias current and its ratio to the first-order figure. A 300-sample sigma is about 4 % uncertain, one sigma.

| current (uA) | gm/ID (1/V) | sigma of VSG (mV) | ratio |
|---|---|---|---|
| 0.001 | 21.58 | 0.814 | 0.92 |
| 0.66 | 7.12 | 0.691 | 0.78 |
| 1 | 6.12 | 0.665 | 0.75 |
| 1.7 | 5.05 | 0.633 | 0.71 |
| 10 | 2.41 | 0.677 | 0.76 |
