# bias_core: the sizing model against ngspice

Written by `sentrim size specs/bias_1u.toml`. Every simulated figure is an ngspice run (ngspice-45) with the kit's ngspice library: an operating point at each condition below, 40 mismatch samples (seeds 1 to 40) of `benches/untrimmed.sp` at tt, 27 C, and one run of 100 diodes for each Pelgrom coefficient. The model solves the same circuit on the device tables (`sentrim tables`) and the resistor's model card. A quantity more than 15 % off is a miss; the goal is 5 %.

## Refinement against ngspice

The refinement run of `sentrim size specs/bias_1u.toml`: cobyla, 110 evaluations, seed 7, best at evaluation 110, 220 s, under numpy 2.4.6, scipy 1.17.1, optuna 5.1.0. One `ngspice -p` session a corner (tt, ff_rhigh, ss_rlow, ss, sf, ss_rhigh) loaded the models 6 times. The batch column is one `ngspice -b` run a corner of the written netlist at the sessions' points, 182 values within 0 relative of the sessions'.

| size | equations | refined | range | unit |
|---|---|---|---|---|
| r1_l | 165.695 | 204.825 | 82.85 to 331.39 | um |
| m1_w | 2.55 | 2.375 | 1.275 to 5.1 | um |
| m1_l | 10.5 | 14.95 | 5.25 to 20 | um |
| m3_w | 14.3 | 17.14 | 7.15 to 28.6 | um |
| m3_l | 13.1 | 13.8 | 6.55 to 20 | um |
| mbn1_l | 8.25 | 8.605 | 4.125 to 16.5 | um |
| mbp2_w | 8.75 | 8.555 | 4.375 to 17.5 | um |
| mbp2_l | 8.005 | 7.74 | 4 to 16 | um |
| mbn2_w | 1.15 | 1.095 | 1 to 2.3 | um |
| mbn2_l | 12 | 12.98 | 6 to 20 | um |
| md_w | 3.9 | 3.12 | 1.95 to 7.8 | um |
| base_w | 10.15 | 10.085 | 5.075 to 20.3 | um |

| figure | equations' sizes, sessions | refined, sessions | refined, batch | unit | limit |
|---|---|---|---|---|---|
| supply at tt, 27 C, code 31 | 3.0953 | 2.6104 | 2.6104 | uA | goal 2.5 uA |
| gate area | 5152.8 | 5358.6 |  | um2 |  |
| I(31) at ff_rhigh, 27 C, mean of 8 | 1.1048 | 1.0896 | 1.0896 | uA |  |
| I(0) at ss_rlow, 27 C, mean of 8 | 0.89322 | 0.89933 | 0.89933 | uA |  |
| half an LSB at ss_rlow | 1.4295 | 1.4844 | 1.4844 | % of 1 uA | at most 1.5 % |
| line at sf, -40 C, code 16 | 1.6661 | 1.7971 | 1.7971 | %/V | at most 4 |
| line at ff_rhigh, 85 C, code 16 | 0.5652 | 0.51726 | 0.51726 | %/V | at most 4 |
| gm*R drift at ff_rhigh | 4.6798 | 3.9691 | 3.9691 | % | at most 4 |
| gm*R drift at ss_rhigh | 4.6856 | 3.5486 | 3.5486 | % | at most 4 |
| natives over M1 at ff_rhigh, 85 C, 1.4 V, code 0 | 5.0042e-08 | 2.8958e-08 | 2.8958e-08 |  | at most 0.001 |
| ng's release time constant, by the equations | 0.32667 | 0.58295 |  | us | at most 2 us |
| pg's release time constant, by the equations | 1.7547 | 1.8045 |  | us | at most 2 us |
| ncas's release time constant, by the equations | 0.63282 | 0.85974 |  | us | at most 2 us |

The least VDS - VDSAT at ss and sf, -40 C, 1.1 V, code 31, over 17 saturated devices, against 30 mV and the two libraries' difference:

| corner | equations' sizes | refined | refined, batch |
|---|---|---|---|
| ss | 55.9 mV, XMU4_0B | 52.9 mV, XM2_0 | 52.9 mV, XM2_0 |
| sf | 45.0 mV, XM2_0 | 30.5 mV, XM2_0 | 30.5 mV, XM2_0 |

## Operating point at tt, 27 C, 1.2 V

| quantity | model | ngspice | unit | error % | verdict |
|---|---|---|---|---|---|
| core branch, M1 | 0.4330 | 0.4300 | uA | +0.7 | within goal |
| trim DAC at code 16 | 0.8052 | 0.7960 | uA | +1.2 | within goal |
| output, IOUT0 | 1.0463 | 1.0372 | uA | +0.9 | within goal |
| ncas bias, MBP2 | 0.3913 | 0.3854 | uA | +1.5 | within goal |
| pcas bias, MBN1 | 0.2813 | 0.2777 | uA | +1.3 | within goal |
| supply | 2.3438 | 2.3619 | uA | -0.8 | within goal |
| ng | 0.5783 | 0.5770 | V | +0.2 | within goal |
| pg | 0.6204 | 0.6218 | V | -0.2 | within goal |
| ncas | 0.7286 | 0.7260 | V | +0.4 | within goal |
| pcas | 0.4364 | 0.4387 | V | -0.5 | within goal |
| nd | 0.4896 | 0.4888 | V | +0.2 | within goal |
| resistor drop, nr | 131.02 | 130.11 | mV | +0.7 | within goal |
| gm of M1 | 5.1068 | 5.1091 | uS | -0.0 | within goal |
| gm of M2 (16 fingers) | 9.9998 | 9.9836 | uS | +0.2 | within goal |

## VDS - VDSAT at ss, -40 C, 1.1 V

Magnitudes for PMOS. A margin near zero makes a large relative error of a few mV.

| quantity | model | ngspice | unit | error % | verdict |
|---|---|---|---|---|---|
| ng | 0.6079 | 0.6058 | V | +0.3 | within goal |
| pg | 0.3252 | 0.3267 | V | -0.5 | within goal |
| ncas | 0.7313 | 0.7273 | V | +0.5 | within goal |
| pcas | 0.2099 | 0.2130 | V | -1.5 | within goal |
| nd | 0.5371 | 0.5356 | V | +0.3 | within goal |
| XM1 (core diode) | 103.7 | 101.8 | mV | +1.9 | within goal |
| XM1C (core cascode) | 363.2 | 364.4 | mV | -0.4 | within goal |
| XM2_0 (core, K side) | 54.1 | 52.9 | mV | +2.2 | within goal |
| XM2C_0 (core cascode) | 84.1 | 89.0 | mV | -5.6 | within limit |
| XM3 (core PMOS) | 159.6 | 158.4 | mV | +0.7 | within goal |
| XM3C (core PMOS cascode) | 493.3 | 493.7 | mV | -0.1 | within goal |
| XM4 (core PMOS) | 153.2 | 152.2 | mV | +0.7 | within goal |
| XM4C (core PMOS cascode) | 216.0 | 220.0 | mV | -1.8 | within goal |
| XMBN1 (pcas bias) | 111.2 | 115.7 | mV | -3.9 | within goal |
| XMBP2 (ncas bias) | 285.6 | 290.4 | mV | -1.6 | within goal |
| XMO_0 (DAC base) | 156.5 | 155.7 | mV | +0.5 | within goal |
| XMU4_0B (DAC unit, bit 4) | 108.3 | 108.1 | mV | +0.2 | within goal |
| XMOC_0 (DAC cascode) | 284.0 | 287.4 | mV | -1.2 | within goal |
| XMD_0 (output diode) | 144.9 | 142.7 | mV | +1.6 | within goal |
| XMDC_0 (diode cascode) | 292.2 | 294.0 | mV | -0.6 | within goal |
| XMS0_0 (sink) | 133.7 | 132.5 | mV | +0.9 | within goal |
| XMSC0_0 (sink cascode) | 124.5 | 129.6 | mV | -3.9 | within goal |

## VDS - VDSAT at sf, -40 C, 1.1 V

Magnitudes for PMOS. A margin near zero makes a large relative error of a few mV.

| quantity | model | ngspice | unit | error % | verdict |
|---|---|---|---|---|---|
| ng | 0.5531 | 0.5536 | V | -0.1 | within goal |
| pg | 0.2829 | 0.2843 | V | -0.5 | within goal |
| ncas | 0.6499 | 0.6472 | V | +0.4 | within goal |
| pcas | 0.1537 | 0.1524 | V | +0.9 | within goal |
| nd | 0.4904 | 0.4918 | V | -0.3 | within goal |
| XM1 (core diode) | 81.7 | 80.5 | mV | +1.6 | within goal |
| XM1C (core cascode) | 339.4 | 341.5 | mV | -0.6 | within goal |
| XM2_0 (core, K side) | 31.0 | 30.5 | mV | +1.8 | within goal |
| XM2C_0 (core cascode) | 72.9 | 76.0 | mV | -4.1 | within goal |
| XM3 (core PMOS) | 179.5 | 182.0 | mV | -1.4 | within goal |
| XM3C (core PMOS cascode) | 520.1 | 517.0 | mV | +0.6 | within goal |
| XM4 (core PMOS) | 173.5 | 176.0 | mV | -1.4 | within goal |
| XM4C (core PMOS cascode) | 255.2 | 253.0 | mV | +0.9 | within goal |
| XMBN1 (pcas bias) | 61.1 | 59.4 | mV | +2.8 | within goal |
| XMBP2 (ncas bias) | 371.5 | 375.2 | mV | -1.0 | within goal |
| XMO_0 (DAC base) | 176.6 | 179.4 | mV | -1.6 | within goal |
| XMU4_0B (DAC unit, bit 4) | 124.3 | 123.9 | mV | +0.3 | within goal |
| XMOC_0 (DAC cascode) | 315.2 | 312.1 | mV | +1.0 | within goal |
| XMD_0 (output diode) | 117.7 | 116.6 | mV | +0.9 | within goal |
| XMDC_0 (diode cascode) | 276.4 | 279.3 | mV | -1.0 | within goal |
| XMS0_0 (sink) | 108.5 | 106.0 | mV | +2.4 | within goal |
| XMSC0_0 (sink cascode) | 118.5 | 118.8 | mV | -0.2 | within goal |

## Mismatch at tt, 27 C

Targets: untrimmed output sigma at most 3 %, one branch at most 1 %. The equations size for the targets over 1.44, since a 40-sample estimate may read that much high. Branch sigma follows the matching rows' figure, sqrt(8/7) (I_k / mean - 1).

| figure | model % | ngspice % | target % | verdict |
|---|---|---|---|---|
| untrimmed, mean of the 8 outputs | 2.03 | 2.29 | 3 | met |
| untrimmed, IOUT0 | 2.12 | 2.35 | 3 | met |
| one branch | 0.69 | 0.75 | 1 | met |

The model's shares of the untrimmed sigma, in %: core loop 1.33 (pair offset 0.900 mV, PMOS mirror 1.126 mV, over a loop slope of 109.9 mV), feed mirror 1.29, output diode 0.77, sinks 0.69 over sqrt(8). Mean output over the samples 1.0337 uA.

| Pelgrom coefficient of VGS | in the spec | measured | unit | device and current |
|---|---|---|---|---|
| nfet_01v8_lvt | 5.2 | 5.26 | mV um | 2.375/14.95 um, 0.5 uA |
| pfet_01v8_lvt | 11.9 | 11.53 | mV um | 17.14/13.8 um, 0.5 uA |

## Trim DAC

The range, in uA of output at tt, 27 C, before the tables' error: I(0) at most 0.7114 and I(31) at least 1.3602, which cover the design spec's corner spreads 0.816 and 1.273 each widened by 7.2 % and by 3 % of model error. The unit's sigma comes from 40 units at the model's VSG and VSD of code 16, one run (seed 1); its bound is the upper 90 % limit of a 40-sample estimate.

| figure | value | limit or target |
|---|---|---|
| LSB, the unit's current by the model | 21.5 nA | half an LSB 1.47 % at the high corner, at most 1.5 % |
| base | 33 units in 2 fingers of 10.085/13.1 um | |
| I(0), I(31) by the model | 0.7004, 1.3690 uA | 0.7114, 1.3602 uA |
| unit, two in series | 1.5/19.95 um each, 59.8 um2, gm/ID 10.12 | sized for 1.56 % |
| unit sigma by the model | 1.56 % | |
| unit sigma, 40 units in ngspice | 1.69 % (mean 16.82 nA) | |
| its upper 90 % bound | 1.99 % | at most 2.25 %, met |
| sigma of DNL at the middle step, from the bound | 0.111 LSB | 0.125 LSB |
| switch 0.42/4 um, drop at sf, -40 C, 1.1 V, code 31 | 16.0 mV | at most 20 mV |
| unit's VDS - VDSAT there | 74.0 mV | |

## Budgets by the model

| figure | value | limit or goal |
|---|---|---|
| supply at tt, 27 C, code 16 | 2.344 uA | |
| supply at tt, 27 C, code 31, the largest | 2.594 uA | at most 5 uA, goal 2.5 uA |
| injection at the zero state, ss_rhigh, -40 C, 1.2 V | 39.41 uA | ng needs 344.3 nA (2977 fF), ncas 104.0 nA (714 fF) in 5 us |
| pull-down of pg at the zero state, ss_rhigh, -40 C, 1.2 V | 52.97 uA | pg needs 1099.1 nA (9481 fF) in 5 us |

## Misses

None.
