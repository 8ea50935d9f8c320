# bias_core: the sizing model against ngspice

Written by `sentrim size specs/bias_1u.toml`. Every simulated figure is an ngspice run (ngspice-45) with the kit's ngspice library: an operating point at each condition below, 40 mismatch samples (seeds 1 to 40) of `benches/untrimmed.sp` at tt, 27 C, and one run of 100 diodes for each Pelgrom coefficient. The model solves the same circuit on the device tables (`sentrim tables`) and the resistor's model card. A quantity more than 15 % off is a miss; the goal is 5 %.

## Refinement against ngspice

The refinement run of `sentrim size specs/bias_1u.toml`: cobyla, 150 evaluations, seed 7, best at evaluation 142, 292 s, under numpy 2.4.6, scipy 1.17.1, optuna 5.1.0. One `ngspice -p` session a corner (tt, ff_rhigh, ss_rlow, ss, sf, ss_rhigh) loaded the models 6 times. The batch column is one `ngspice -b` run a corner of the written netlist at the sessions' points, 182 values within 0 relative of the sessions'.

| size | equations | refined | range | unit |
|---|---|---|---|---|
| r1_l | 165.695 | 227.9 | 82.85 to 331.39 | um |
| m1_w | 2.55 | 2.985 | 1.275 to 5.1 | um |
| m1_l | 10.5 | 20 | 5.25 to 20 | um |
| m3_w | 14.3 | 15.16 | 7.15 to 28.6 | um |
| m3_l | 13.1 | 13.445 | 6.55 to 20 | um |
| mbn1_l | 8.25 | 16.5 | 4.125 to 16.5 | um |
| mbp2_w | 8.75 | 5.36 | 4.375 to 17.5 | um |
| mbp2_l | 8.005 | 9.87 | 4 to 16 | um |
| mbn2_w | 1.15 | 1.005 | 1 to 2.3 | um |
| mbn2_l | 12 | 19.995 | 6 to 20 | um |
| md_w | 3.9 | 3.11 | 1.95 to 7.8 | um |
| base_w | 10.15 | 10.505 | 5.075 to 20.3 | um |

| figure | equations' sizes, sessions | refined, sessions | refined, batch | unit | limit |
|---|---|---|---|---|---|
| supply at tt, 27 C, code 31 | 3.0953 | 2.1787 | 2.1787 | uA | goal 2.5 uA |
| gate area | 4996.1 | 5564.6 |  | um2 |  |
| I(31) at ff_rhigh, 27 C, mean of 8 | 1.1048 | 1.0891 | 1.0891 | uA |  |
| I(0) at ss_rlow, 27 C, mean of 8 | 0.89322 | 0.90024 | 0.90024 | uA |  |
| half an LSB at ss_rlow | 1.4295 | 1.4193 | 1.4193 | % of 1 uA | at most 1.5 % |
| line at sf, -40 C, code 16 | 1.6661 | 2.0732 | 2.0732 | %/V | at most 4 |
| line at ff_rhigh, 85 C, code 16 | 0.56513 | 0.8466 | 0.8466 | %/V | at most 4 |
| gm*R drift at ff_rhigh | 4.6798 | 3.9746 | 3.9746 | % | at most 4 |
| gm*R drift at ss_rhigh | 4.6856 | 3.8687 | 3.8687 | % | at most 4 |
| natives over M1 at ff_rhigh, 85 C, 1.4 V, code 0 | 4.9517e-08 | 5.3895e-08 | 5.3895e-08 |  | at most 0.001 |

The least VDS - VDSAT at ss and sf, -40 C, 1.1 V, code 31, over 17 saturated devices, against 30 mV and the two libraries' difference:

| corner | equations' sizes | refined | refined, batch |
|---|---|---|---|
| ss | 55.9 mV, XMU4_0B | 44.1 mV, XMU4_0B | 44.1 mV, XMU4_0B |
| sf | 45.0 mV, XM2_0 | 30.3 mV, XM2_0 | 30.3 mV, XM2_0 |

## Operating point at tt, 27 C, 1.2 V

| quantity | model | ngspice | unit | error % | verdict |
|---|---|---|---|---|---|
| core branch, M1 | 0.3825 | 0.3777 | uA | +1.3 | within goal |
| trim DAC at code 16 | 0.8047 | 0.7926 | uA | +1.5 | within goal |
| output, IOUT0 | 1.0494 | 1.0368 | uA | +1.2 | within goal |
| ncas bias, MBP2 | 0.2017 | 0.1980 | uA | +1.8 | within goal |
| pcas bias, MBN1 | 0.1383 | 0.1356 | uA | +1.9 | within goal |
| supply | 1.9095 | 1.9394 | uA | -1.5 | within goal |
| ng | 0.5701 | 0.5683 | V | +0.3 | within goal |
| pg | 0.6221 | 0.6239 | V | -0.3 | within goal |
| ncas | 0.7077 | 0.7043 | V | +0.5 | within goal |
| pcas | 0.5365 | 0.5391 | V | -0.5 | within goal |
| nd | 0.4899 | 0.4889 | V | +0.2 | within goal |
| resistor drop, nr | 128.77 | 127.15 | mV | +1.3 | within goal |
| gm of M1 | 4.6486 | 4.6536 | uS | -0.1 | within goal |
| gm of M2 (16 fingers) | 8.8745 | 8.8444 | uS | +0.3 | within goal |

## VDS - VDSAT at ss, -40 C, 1.1 V

Magnitudes for PMOS. A margin near zero makes a large relative error of a few mV.

| quantity | model | ngspice | unit | error % | verdict |
|---|---|---|---|---|---|
| ng | 0.5986 | 0.5966 | V | +0.4 | within goal |
| pg | 0.3269 | 0.3284 | V | -0.5 | within goal |
| ncas | 0.7201 | 0.7179 | V | +0.3 | within goal |
| pcas | 0.2842 | 0.2873 | V | -1.1 | within goal |
| nd | 0.5369 | 0.5354 | V | +0.3 | within goal |
| XM1 (core diode) | 103.0 | 102.1 | mV | +0.9 | within goal |
| XM1C (core cascode) | 360.1 | 359.9 | mV | +0.1 | within goal |
| XM2_0 (core, K side) | 52.3 | 52.5 | mV | -0.5 | within goal |
| XM2C_0 (core cascode) | 91.9 | 95.4 | mV | -3.6 | within goal |
| XM3 (core PMOS) | 105.2 | 104.3 | mV | +0.8 | within goal |
| XM3C (core PMOS cascode) | 547.8 | 547.9 | mV | -0.0 | within goal |
| XM4 (core PMOS) | 99.4 | 98.6 | mV | +0.7 | within goal |
| XM4C (core PMOS cascode) | 281.1 | 284.8 | mV | -1.3 | within goal |
| XMBN1 (pcas bias) | 189.6 | 194.0 | mV | -2.3 | within goal |
| XMBP2 (ncas bias) | 292.3 | 294.5 | mV | -0.7 | within goal |
| XMO_0 (DAC base) | 97.6 | 96.9 | mV | +0.7 | within goal |
| XMU4_0B (DAC unit, bit 4) | 53.4 | 54.7 | mV | -2.3 | within goal |
| XMOC_0 (DAC cascode) | 344.5 | 347.6 | mV | -0.9 | within goal |
| XMD_0 (output diode) | 136.0 | 135.1 | mV | +0.6 | within goal |
| XMDC_0 (diode cascode) | 301.1 | 301.6 | mV | -0.1 | within goal |
| XMS0_0 (sink) | 124.7 | 124.9 | mV | -0.1 | within goal |
| XMSC0_0 (sink cascode) | 134.3 | 137.8 | mV | -2.6 | within goal |

## VDS - VDSAT at sf, -40 C, 1.1 V

Magnitudes for PMOS. A margin near zero makes a large relative error of a few mV.

| quantity | model | ngspice | unit | error % | verdict |
|---|---|---|---|---|---|
| ng | 0.5483 | 0.5500 | V | -0.3 | within goal |
| pg | 0.2839 | 0.2853 | V | -0.5 | within goal |
| ncas | 0.6414 | 0.6410 | V | +0.0 | within goal |
| pcas | 0.2222 | 0.2197 | V | +1.2 | within goal |
| nd | 0.4907 | 0.4922 | V | -0.3 | within goal |
| XM1 (core diode) | 80.3 | 80.6 | mV | -0.4 | within goal |
| XM1C (core cascode) | 339.0 | 340.1 | mV | -0.3 | within goal |
| XM2_0 (core, K side) | 29.0 | 30.3 | mV | -4.4 | within goal |
| XM2C_0 (core cascode) | 78.2 | 79.2 | mV | -1.2 | within goal |
| XM3 (core PMOS) | 128.5 | 132.1 | mV | -2.7 | within goal |
| XM3C (core PMOS cascode) | 571.5 | 567.3 | mV | +0.7 | within goal |
| XM4 (core PMOS) | 122.9 | 126.4 | mV | -2.8 | within goal |
| XM4C (core PMOS cascode) | 312.1 | 307.7 | mV | +1.4 | within goal |
| XMBN1 (pcas bias) | 130.9 | 127.3 | mV | +2.8 | within goal |
| XMBP2 (ncas bias) | 374.9 | 375.2 | mV | -0.1 | within goal |
| XMO_0 (DAC base) | 120.8 | 124.6 | mV | -3.0 | within goal |
| XMU4_0B (DAC unit, bit 4) | 75.1 | 78.8 | mV | -4.7 | within goal |
| XMOC_0 (DAC cascode) | 371.4 | 367.2 | mV | +1.1 | within goal |
| XMD_0 (output diode) | 110.2 | 111.1 | mV | -0.8 | within goal |
| XMDC_0 (diode cascode) | 284.3 | 285.1 | mV | -0.3 | within goal |
| XMS0_0 (sink) | 101.0 | 100.3 | mV | +0.6 | within goal |
| XMSC0_0 (sink cascode) | 125.6 | 123.7 | mV | +1.5 | within goal |

## Mismatch at tt, 27 C

Targets: untrimmed output sigma at most 3 %, one branch at most 1 %. The equations size for the targets over 1.44, since a 40-sample estimate may read that much high. Branch sigma follows the matching rows' figure, sqrt(8/7) (I_k / mean - 1).

| figure | model % | ngspice % | target % | verdict |
|---|---|---|---|---|
| untrimmed, mean of the 8 outputs | 1.96 | 2.35 | 3 | met |
| untrimmed, IOUT0 | 2.07 | 2.46 | 3 | met |
| one branch | 0.68 | 0.71 | 1 | met |

The model's shares of the untrimmed sigma, in %: core loop 1.19 (pair offset 0.694 mV, PMOS mirror 1.180 mV, over a loop slope of 117.0 mV), feed mirror 1.34, output diode 0.77, sinks 0.68 over sqrt(8). Mean output over the samples 1.0315 uA.

| Pelgrom coefficient of VGS | in the spec | measured | unit | device and current |
|---|---|---|---|---|
| nfet_01v8_lvt | 5.2 | 5.26 | mV um | 2.985/20 um, 0.5 uA |
| pfet_01v8_lvt | 11.9 | 11.48 | mV um | 15.16/13.445 um, 0.5 uA |

## Trim DAC

The range, in uA of output at tt, 27 C, before the tables' error: I(0) at most 0.7114 and I(31) at least 1.3602, which cover the design spec's corner spreads 0.816 and 1.273 each widened by 7.2 % and by 3 % of model error. The unit's sigma comes from 40 units at the model's VSG and VSD of code 16, one run (seed 1); its bound is the upper 90 % limit of a 40-sample estimate.

| figure | value | limit or target |
|---|---|---|
| LSB, the unit's current by the model | 21.5 nA | half an LSB 1.47 % at the high corner, at most 1.5 % |
| base | 33 units in 2 fingers of 10.505/13.1 um | |
| I(0), I(31) by the model | 0.7133, 1.3616 uA | 0.7114, 1.3602 uA |
| unit, two in series | 1.5/19.95 um each, 59.8 um2, gm/ID 10.12 | sized for 1.56 % |
| unit sigma by the model | 1.56 % | |
| unit sigma, 40 units in ngspice | 1.69 % (mean 16.37 nA) | |
| its upper 90 % bound | 1.99 % | at most 2.25 %, met |
| sigma of DNL at the middle step, from the bound | 0.111 LSB | 0.125 LSB |
| switch 0.42/4 um, drop at sf, -40 C, 1.1 V, code 31 | 16.0 mV | at most 20 mV |
| unit's VDS - VDSAT there | 74.0 mV | |

## Budgets by the model

| figure | value | limit or goal |
|---|---|---|
| supply at tt, 27 C, code 16 | 1.910 uA | |
| supply at tt, 27 C, code 31, the largest | 2.151 uA | at most 5 uA, goal 2.5 uA |
| injection at the zero state, ss_rhigh, -40 C, 1.2 V | 39.41 uA | ng needs 574.4 nA (5038 fF), ncas 109.7 nA (775 fF) in 5 us |
| pull-down of pg at the zero state, ss_rhigh, -40 C, 1.2 V | 52.99 uA | pg needs 1066.0 nA (9223 fF) in 5 us |

## Misses

None.
