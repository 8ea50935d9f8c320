# bias_core: the sizing model against ngspice

Written by `sentrim size specs/bias_1u.toml`. Every simulated figure is an ngspice run (ngspice-45) with the kit's ngspice library: an operating point at each condition below, 40 mismatch samples (seeds 1 to 40) of `benches/untrimmed.sp` at tt, 27 C, and one run of 100 diodes for each Pelgrom coefficient. The model solves the same circuit on the device tables (`sentrim tables`) and the resistor's model card. A quantity more than 15 % off is a miss; the goal is 5 %.

## Refinement against ngspice

The refinement run of `sentrim size specs/bias_1u.toml`: cobyla, 110 evaluations, seed 7, best at evaluation 109, 194 s, under numpy 2.4.6, scipy 1.17.1, optuna 5.1.0. One `ngspice -p` session a corner (tt, ff_rhigh, ss_rlow, ss, sf, ss_rhigh) loaded the models 6 times. The batch column is one `ngspice -b` run a corner of the written netlist at the sessions' points, 182 values within 0 relative of the sessions'.

| size | equations | refined | range | unit |
|---|---|---|---|---|
| r1_l | 165.695 | 227.405 | 82.85 to 331.39 | um |
| m1_w | 2.55 | 2.985 | 1.275 to 5.1 | um |
| m1_l | 10.5 | 20 | 5.25 to 20 | um |
| m3_w | 14.3 | 15.16 | 7.15 to 28.6 | um |
| m3_l | 13.1 | 13.44 | 6.55 to 20 | um |
| mbn1_l | 8.25 | 16.5 | 4.125 to 16.5 | um |
| mbp2_w | 8.75 | 5.31 | 4.375 to 17.5 | um |
| mbp2_l | 8.005 | 9.865 | 4 to 16 | um |
| mbn2_w | 1.15 | 1.005 | 1 to 2.3 | um |
| mbn2_l | 12 | 20 | 6 to 20 | um |
| md_w | 3.9 | 3.115 | 1.95 to 7.8 | um |
| base_w | 10.15 | 10.51 | 5.075 to 20.3 | um |

| figure | equations' sizes, sessions | refined, sessions | refined, batch | unit | limit |
|---|---|---|---|---|---|
| supply at tt, 27 C, code 31 | 3.0953 | 2.1836 | 2.1836 | uA | goal 2.5 uA |
| gate area | 4996.1 | 5564.4 |  | um2 |  |
| I(31) at ff_rhigh, 27 C, mean of 8 | 1.1048 | 1.0896 | 1.0896 | uA |  |
| I(0) at ss_rlow, 27 C, mean of 8 | 0.89322 | 0.90126 | 0.90126 | uA |  |
| half an LSB at ss_rlow | 1.4295 | 1.4199 | 1.4199 | % of 1 uA | at most 1.5 % |
| line at sf, -40 C, code 16 | 1.6661 | 2.0778 | 2.0778 | %/V | at most 4 |
| line at ff_rhigh, 85 C, code 16 | 0.56513 | 0.85194 | 0.85194 | %/V | at most 4 |
| gm*R drift at ff_rhigh | 4.6798 | 3.9522 | 3.9522 | % | at most 4 |
| gm*R drift at ss_rhigh | 4.6856 | 3.8534 | 3.8534 | % | at most 4 |
| natives over M1 at ff_rhigh, 85 C, 1.4 V, code 0 | 4.9517e-08 | 5.354e-08 | 5.354e-08 |  | at most 0.001 |
| ng's release time constant, by the equations | 0.32667 | 1.0835 |  | us | at most 2 us |
| pg's release time constant, by the equations | 1.7547 | 1.9795 |  | us | at most 2 us |
| ncas's release time constant, by the equations | 0.63282 | 1.9044 |  | us | at most 2 us |

The least VDS - VDSAT at ss and sf, -40 C, 1.1 V, code 31, over 17 saturated devices, against 30 mV and the two libraries' difference:

| corner | equations' sizes | refined | refined, batch |
|---|---|---|---|
| ss | 55.9 mV, XMU4_0B | 44.1 mV, XMU4_0B | 44.1 mV, XMU4_0B |
| sf | 45.0 mV, XM2_0 | 30.2 mV, XM2_0 | 30.2 mV, XM2_0 |

## Operating point at tt, 27 C, 1.2 V

| quantity | model | ngspice | unit | error % | verdict |
|---|---|---|---|---|---|
| core branch, M1 | 0.3835 | 0.3788 | uA | +1.3 | within goal |
| trim DAC at code 16 | 0.8068 | 0.7947 | uA | +1.5 | within goal |
| output, IOUT0 | 1.0502 | 1.0376 | uA | +1.2 | within goal |
| ncas bias, MBP2 | 0.2007 | 0.1974 | uA | +1.7 | within goal |
| pcas bias, MBN1 | 0.1387 | 0.1360 | uA | +1.9 | within goal |
| supply | 1.9132 | 1.9438 | uA | -1.6 | within goal |
| ng | 0.5703 | 0.5685 | V | +0.3 | within goal |
| pg | 0.6219 | 0.6237 | V | -0.3 | within goal |
| ncas | 0.7071 | 0.7039 | V | +0.5 | within goal |
| pcas | 0.5361 | 0.5387 | V | -0.5 | within goal |
| nd | 0.4900 | 0.4889 | V | +0.2 | within goal |
| resistor drop, nr | 128.85 | 127.24 | mV | +1.3 | within goal |
| gm of M1 | 4.6558 | 4.6612 | uS | -0.1 | within goal |
| gm of M2 (16 fingers) | 8.8954 | 8.8661 | uS | +0.3 | within goal |

## VDS - VDSAT at ss, -40 C, 1.1 V

Magnitudes for PMOS. A margin near zero makes a large relative error of a few mV.

| quantity | model | ngspice | unit | error % | verdict |
|---|---|---|---|---|---|
| ng | 0.5988 | 0.5967 | V | +0.3 | within goal |
| pg | 0.3268 | 0.3283 | V | -0.5 | within goal |
| ncas | 0.7197 | 0.7179 | V | +0.3 | within goal |
| pcas | 0.2840 | 0.2870 | V | -1.1 | within goal |
| nd | 0.5369 | 0.5354 | V | +0.3 | within goal |
| XM1 (core diode) | 102.5 | 101.9 | mV | +0.6 | within goal |
| XM1C (core cascode) | 360.7 | 360.2 | mV | +0.1 | within goal |
| XM2_0 (core, K side) | 51.8 | 52.3 | mV | -1.0 | within goal |
| XM2C_0 (core cascode) | 92.2 | 95.3 | mV | -3.3 | within goal |
| XM3 (core PMOS) | 105.2 | 104.3 | mV | +0.8 | within goal |
| XM3C (core PMOS cascode) | 547.8 | 548.0 | mV | -0.0 | within goal |
| XM4 (core PMOS) | 99.4 | 98.7 | mV | +0.8 | within goal |
| XM4C (core PMOS cascode) | 280.8 | 284.6 | mV | -1.3 | within goal |
| XMBN1 (pcas bias) | 189.2 | 193.6 | mV | -2.3 | within goal |
| XMBP2 (ncas bias) | 292.5 | 294.2 | mV | -0.6 | within goal |
| XMO_0 (DAC base) | 97.6 | 96.9 | mV | +0.7 | within goal |
| XMU4_0B (DAC unit, bit 4) | 53.4 | 54.7 | mV | -2.3 | within goal |
| XMOC_0 (DAC cascode) | 344.3 | 347.5 | mV | -0.9 | within goal |
| XMD_0 (output diode) | 135.6 | 135.0 | mV | +0.4 | within goal |
| XMDC_0 (diode cascode) | 301.5 | 301.7 | mV | -0.1 | within goal |
| XMS0_0 (sink) | 124.4 | 124.8 | mV | -0.3 | within goal |
| XMSC0_0 (sink cascode) | 134.6 | 137.8 | mV | -2.3 | within goal |

## VDS - VDSAT at sf, -40 C, 1.1 V

Magnitudes for PMOS. A margin near zero makes a large relative error of a few mV.

| quantity | model | ngspice | unit | error % | verdict |
|---|---|---|---|---|---|
| ng | 0.5484 | 0.5501 | V | -0.3 | within goal |
| pg | 0.2837 | 0.2852 | V | -0.5 | within goal |
| ncas | 0.6410 | 0.6411 | V | -0.0 | within goal |
| pcas | 0.2220 | 0.2194 | V | +1.2 | within goal |
| nd | 0.4908 | 0.4922 | V | -0.3 | within goal |
| XM1 (core diode) | 79.9 | 80.5 | mV | -0.8 | within goal |
| XM1C (core cascode) | 339.5 | 340.3 | mV | -0.2 | within goal |
| XM2_0 (core, K side) | 28.6 | 30.2 | mV | -5.3 | within limit |
| XM2C_0 (core cascode) | 78.5 | 79.1 | mV | -0.8 | within goal |
| XM3 (core PMOS) | 128.5 | 132.1 | mV | -2.7 | within goal |
| XM3C (core PMOS cascode) | 571.5 | 567.3 | mV | +0.7 | within goal |
| XM4 (core PMOS) | 122.9 | 126.4 | mV | -2.8 | within goal |
| XM4C (core PMOS cascode) | 311.9 | 307.5 | mV | +1.4 | within goal |
| XMBN1 (pcas bias) | 130.5 | 126.9 | mV | +2.9 | within goal |
| XMBP2 (ncas bias) | 375.0 | 374.8 | mV | +0.1 | within goal |
| XMO_0 (DAC base) | 120.9 | 124.6 | mV | -3.0 | within goal |
| XMU4_0B (DAC unit, bit 4) | 75.1 | 78.7 | mV | -4.7 | within goal |
| XMOC_0 (DAC cascode) | 371.3 | 367.1 | mV | +1.1 | within goal |
| XMD_0 (output diode) | 109.8 | 111.0 | mV | -1.1 | within goal |
| XMDC_0 (diode cascode) | 284.6 | 285.2 | mV | -0.2 | within goal |
| XMS0_0 (sink) | 100.7 | 100.3 | mV | +0.3 | within goal |
| XMSC0_0 (sink cascode) | 125.8 | 123.6 | mV | +1.8 | within goal |

## Mismatch at tt, 27 C

Targets: untrimmed output sigma at most 3 %, one branch at most 1 %. The equations size for the targets over 1.44, since a 40-sample estimate may read that much high. Branch sigma follows the matching rows' figure, sqrt(8/7) (I_k / mean - 1).

| figure | model % | ngspice % | target % | verdict |
|---|---|---|---|---|
| untrimmed, mean of the 8 outputs | 1.96 | 2.35 | 3 | met |
| untrimmed, IOUT0 | 2.07 | 2.46 | 3 | met |
| one branch | 0.68 | 0.70 | 1 | met |

The model's shares of the untrimmed sigma, in %: core loop 1.19 (pair offset 0.694 mV, PMOS mirror 1.180 mV, over a loop slope of 117.0 mV), feed mirror 1.34, output diode 0.77, sinks 0.68 over sqrt(8). Mean output over the samples 1.0323 uA.

| Pelgrom coefficient of VGS | in the spec | measured | unit | device and current |
|---|---|---|---|---|
| nfet_01v8_lvt | 5.2 | 5.26 | mV um | 2.985/20 um, 0.5 uA |
| pfet_01v8_lvt | 11.9 | 11.48 | mV um | 15.16/13.44 um, 0.5 uA |

## Trim DAC

The range, in uA of output at tt, 27 C, before the tables' error: I(0) at most 0.7114 and I(31) at least 1.3602, which cover the design spec's corner spreads 0.816 and 1.273 each widened by 7.2 % and by 3 % of model error. The unit's sigma comes from 40 units at the model's VSG and VSD of code 16, one run (seed 1); its bound is the upper 90 % limit of a 40-sample estimate.

| figure | value | limit or target |
|---|---|---|
| LSB, the unit's current by the model | 21.5 nA | half an LSB 1.47 % at the high corner, at most 1.5 % |
| base | 33 units in 2 fingers of 10.51/13.1 um | |
| I(0), I(31) by the model | 0.7140, 1.3625 uA | 0.7114, 1.3602 uA |
| unit, two in series | 1.5/19.95 um each, 59.8 um2, gm/ID 10.12 | sized for 1.56 % |
| unit sigma by the model | 1.56 % | |
| unit sigma, 40 units in ngspice | 1.69 % (mean 16.41 nA) | |
| its upper 90 % bound | 1.98 % | at most 2.25 %, met |
| sigma of DNL at the middle step, from the bound | 0.110 LSB | 0.125 LSB |
| switch 0.42/4 um, drop at sf, -40 C, 1.1 V, code 31 | 16.0 mV | at most 20 mV |
| unit's VDS - VDSAT there | 74.0 mV | |

## Budgets by the model

| figure | value | limit or goal |
|---|---|---|
| supply at tt, 27 C, code 16 | 1.913 uA | |
| supply at tt, 27 C, code 31, the largest | 2.155 uA | at most 5 uA, goal 2.5 uA |
| injection at the zero state, ss_rhigh, -40 C, 1.2 V | 39.41 uA | ng needs 575.4 nA (5044 fF), ncas 109.7 nA (775 fF) in 5 us |
| pull-down of pg at the zero state, ss_rhigh, -40 C, 1.2 V | 52.98 uA | pg needs 1066.8 nA (9227 fF) in 5 us |

## Misses

None.
