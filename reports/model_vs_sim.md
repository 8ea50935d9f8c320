# bias_core: the sizing model against ngspice

Written by `sentrim size specs/bias_1u.toml`. Every simulated figure is an ngspice run (ngspice-45) with the kit's ngspice library: an operating point at each condition below, 40 mismatch samples (seeds 1 to 40) of `benches/untrimmed.sp` at tt, 27 C, and one run of 100 diodes for each Pelgrom coefficient. The model solves the same circuit on the device tables (`sentrim tables`) and the resistor's model card. A quantity more than 15 % off is a miss; the goal is 5 %.

## Operating point at tt, 27 C, 1.2 V

| quantity | model | ngspice | unit | error % | verdict |
|---|---|---|---|---|---|
| core branch, M1 | 0.5000 | 0.4957 | uA | +0.9 | within goal |
| trim DAC at code 16 | 1.0546 | 1.0391 | uA | +1.5 | within goal |
| output, IOUT0 | 1.0549 | 1.0394 | uA | +1.5 | within goal |
| ncas bias, MBP2 | 0.5071 | 0.5000 | uA | +1.4 | within goal |
| pcas bias, MBN1 | 0.2214 | 0.2180 | uA | +1.5 | within goal |
| supply | 2.7831 | 2.7805 | uA | +0.1 | within goal |
| ng | 0.5564 | 0.5550 | V | +0.3 | within goal |
| pg | 0.5968 | 0.5983 | V | -0.2 | within goal |
| ncas | 0.7491 | 0.7463 | V | +0.4 | within goal |
| pcas | 0.4733 | 0.4756 | V | -0.5 | within goal |
| nd | 0.4899 | 0.4888 | V | +0.2 | within goal |
| resistor drop, nr | 122.40 | 121.33 | mV | +0.9 | within goal |
| gm of M1 | 6.6054 | 6.6068 | uS | -0.0 | within goal |
| gm of M2 (16 fingers) | 11.8818 | 11.8606 | uS | +0.2 | within goal |

## VDS - VDSAT at ss, -40 C, 1.1 V

Magnitudes for PMOS. A margin near zero makes a large relative error of a few mV.

| quantity | model | ngspice | unit | error % | verdict |
|---|---|---|---|---|---|
| ng | 0.5911 | 0.5890 | V | +0.4 | within goal |
| pg | 0.3069 | 0.3086 | V | -0.5 | within goal |
| ncas | 0.7472 | 0.7440 | V | +0.4 | within goal |
| pcas | 0.2355 | 0.2388 | V | -1.4 | within goal |
| nd | 0.5366 | 0.5357 | V | +0.2 | within goal |
| XM1 (core diode) | 123.7 | 122.6 | mV | +1.0 | within goal |
| XM1C (core cascode) | 336.8 | 337.4 | mV | -0.2 | within goal |
| XM2_0 (core, K side) | 70.5 | 70.2 | mV | +0.4 | within goal |
| XM2C_0 (core cascode) | 56.4 | 60.9 | mV | -7.4 | within limit |
| XM3 (core PMOS) | 122.9 | 121.8 | mV | +0.8 | within goal |
| XM3C (core PMOS cascode) | 537.5 | 537.9 | mV | -0.1 | within goal |
| XM4 (core PMOS) | 116.8 | 115.9 | mV | +0.8 | within goal |
| XM4C (core PMOS cascode) | 258.3 | 262.5 | mV | -1.6 | within goal |
| XMBN1 (pcas bias) | 147.4 | 152.2 | mV | -3.1 | within goal |
| XMBP2 (ncas bias) | 260.0 | 264.2 | mV | -1.6 | within goal |
| XMO_0 (DAC base) | 115.0 | 114.3 | mV | +0.7 | within goal |
| XMU4_0B (DAC unit, bit 4) | 65.3 | 66.1 | mV | -1.1 | within goal |
| XMOC_0 (DAC cascode) | 314.3 | 317.3 | mV | -1.0 | within goal |
| XMD_0 (output diode) | 150.1 | 148.8 | mV | +0.8 | within goal |
| XMDC_0 (diode cascode) | 284.8 | 286.7 | mV | -0.7 | within goal |
| XMS0_0 (sink) | 147.4 | 146.2 | mV | +0.9 | within goal |
| XMSC0_0 (sink cascode) | 111.4 | 115.2 | mV | -3.4 | within goal |

## VDS - VDSAT at sf, -40 C, 1.1 V

Magnitudes for PMOS. A margin near zero makes a large relative error of a few mV.

| quantity | model | ngspice | unit | error % | verdict |
|---|---|---|---|---|---|
| ng | 0.5395 | 0.5401 | V | -0.1 | within goal |
| pg | 0.2645 | 0.2661 | V | -0.6 | within goal |
| ncas | 0.6665 | 0.6631 | V | +0.5 | within goal |
| pcas | 0.1754 | 0.1736 | V | +1.1 | within goal |
| nd | 0.4926 | 0.4922 | V | +0.1 | within goal |
| XM1 (core diode) | 100.1 | 98.6 | mV | +1.5 | within goal |
| XM1C (core cascode) | 315.8 | 318.5 | mV | -0.8 | within goal |
| XM2_0 (core, K side) | 45.6 | 45.1 | mV | +1.1 | within goal |
| XM2C_0 (core cascode) | 45.0 | 48.7 | mV | -7.7 | within limit |
| XM3 (core PMOS) | 145.5 | 148.7 | mV | -2.1 | within goal |
| XM3C (core PMOS cascode) | 562.0 | 558.3 | mV | +0.7 | within goal |
| XM4 (core PMOS) | 139.7 | 142.9 | mV | -2.2 | within goal |
| XM4C (core PMOS cascode) | 292.1 | 289.5 | mV | +0.9 | within goal |
| XMBN1 (pcas bias) | 91.2 | 89.3 | mV | +2.2 | within goal |
| XMBP2 (ncas bias) | 345.5 | 349.9 | mV | -1.3 | within goal |
| XMO_0 (DAC base) | 137.7 | 141.1 | mV | -2.4 | within goal |
| XMU4_0B (DAC unit, bit 4) | 84.1 | 86.2 | mV | -2.5 | within goal |
| XMOC_0 (DAC cascode) | 340.7 | 339.0 | mV | +0.5 | within goal |
| XMD_0 (output diode) | 122.6 | 121.5 | mV | +0.9 | within goal |
| XMDC_0 (diode cascode) | 271.4 | 273.2 | mV | -0.7 | within goal |
| XMS0_0 (sink) | 119.9 | 118.8 | mV | +0.9 | within goal |
| XMSC0_0 (sink cascode) | 101.7 | 104.6 | mV | -2.7 | within goal |

## Mismatch at tt, 27 C

Targets: untrimmed output sigma at most 3 %, one branch at most 1 %. The equations size for the targets over 1.44, since a 40-sample estimate may read that much high. Branch sigma follows the matching rows' figure, sqrt(8/7) (I_k / mean - 1).

| figure | model % | ngspice % | target % | verdict |
|---|---|---|---|---|
| untrimmed, mean of the 8 outputs | 1.99 | 2.26 | 3 | met |
| untrimmed, IOUT0 | 2.09 | 2.35 | 3 | met |
| one branch | 0.68 | 0.71 | 1 | met |

The model's shares of the untrimmed sigma, in %: core loop 1.34 (pair offset 1.036 mV, PMOS mirror 1.041 mV, over a loop slope of 111.2 mV), feed mirror 1.27, output diode 0.68, sinks 0.68 over sqrt(8). Mean output over the samples 1.0337 uA.

| Pelgrom coefficient of VGS | in the spec | measured | unit | device and current |
|---|---|---|---|---|
| nfet_01v8_lvt | 5.2 | 5.23 | mV um | 2.55/10.5 um, 0.5 uA |
| pfet_01v8_lvt | 11.9 | 11.47 | mV um | 14.3/13.1 um, 0.5 uA |

## Trim DAC

The range, in uA of output at tt, 27 C, before the tables' error: I(0) at most 0.7114 and I(31) at least 1.3602, which cover the design spec's corner spreads 0.816 and 1.273 each widened by 7.2 % and by 3 % of model error. The unit's sigma comes from 40 units at the model's VSG and VSD of code 16, one run (seed 1); its bound is the upper 90 % limit of a 40-sample estimate.

| figure | value | limit or target |
|---|---|---|
| LSB, the unit's current by the model | 21.5 nA | half an LSB 1.47 % at the high corner, at most 1.5 % |
| base | 33 units in 2 fingers of 10.15/13.1 um | |
| I(0), I(31) by the model | 0.7112, 1.3759 uA | 0.7114, 1.3602 uA |
| unit, two in series | 1.5/19.95 um each, 59.8 um2, gm/ID 10.12 | sized for 1.56 % |
| unit sigma by the model | 1.56 % | |
| unit sigma, 40 units in ngspice | 1.55 % (mean 21.40 nA) | |
| its upper 90 % bound | 1.82 % | at most 2.25 %, met |
| sigma of DNL at the middle step, from the bound | 0.102 LSB | 0.125 LSB |
| switch 0.42/4 um, drop at sf, -40 C, 1.1 V, code 31 | 16.0 mV | at most 20 mV |
| unit's VDS - VDSAT there | 74.0 mV | |

## Budgets by the model

| figure | value | limit or goal |
|---|---|---|
| supply at tt, 27 C, code 16 | 2.783 uA | |
| supply at tt, 27 C, code 31, the largest | 3.104 uA | at most 5 uA, goal 2.5 uA |
| injection at the zero state, ss_rhigh, -40 C, 1.2 V | 39.41 uA | ng needs 240.1 nA (2158 fF), ncas 106.5 nA (711 fF) in 5 us |
| pull-down of pg at the zero state, ss_rhigh, -40 C, 1.2 V | 52.78 uA | pg needs 1183.9 nA (9814 fF) in 5 us |

## Misses

None.
