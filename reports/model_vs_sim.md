# bias_core: the sizing model against ngspice

Written by `sentrim size specs/bias_1u.toml`. Every simulated figure is an ngspice run (ngspice-45) with the kit's ngspice library: an operating point at each condition below, 40 mismatch samples (seeds 1 to 40) of `benches/untrimmed.sp` at tt, 27 C, and one run of 100 diodes for each Pelgrom coefficient. The model solves the same circuit on the device tables (`sentrim tables`) and the resistor's model card. A quantity more than 15 % off is a miss; the goal is 5 %.

## Operating point at tt, 27 C, 1.2 V

| quantity | model | ngspice | unit | error % | verdict |
|---|---|---|---|---|---|
| core branch, M1 | 0.5000 | 0.4957 | uA | +0.9 | within goal |
| feed mirror, MO | 1.0003 | 0.9915 | uA | +0.9 | within goal |
| output, IOUT0 | 1.0006 | 0.9918 | uA | +0.9 | within goal |
| ncas bias, MBP2 | 0.5071 | 0.5000 | uA | +1.4 | within goal |
| pcas bias, MBN1 | 0.2214 | 0.2180 | uA | +1.5 | within goal |
| supply | 2.7288 | 2.7329 | uA | -0.1 | within goal |
| ng | 0.5564 | 0.5550 | V | +0.3 | within goal |
| pg | 0.5968 | 0.5983 | V | -0.2 | within goal |
| ncas | 0.7491 | 0.7463 | V | +0.4 | within goal |
| pcas | 0.4733 | 0.4756 | V | -0.5 | within goal |
| nd | 0.4870 | 0.4861 | V | +0.2 | within goal |
| resistor drop, nr | 122.40 | 121.33 | mV | +0.9 | within goal |
| gm of M1 | 6.6054 | 6.6067 | uS | -0.0 | within goal |
| gm of M2 (16 fingers) | 11.8818 | 11.8605 | uS | +0.2 | within goal |

## VDS - VDSAT at ss, -40 C, 1.1 V

Magnitudes for PMOS. A margin near zero makes a large relative error of a few mV.

| quantity | model | ngspice | unit | error % | verdict |
|---|---|---|---|---|---|
| ng | 0.5911 | 0.5890 | V | +0.4 | within goal |
| pg | 0.3069 | 0.3086 | V | -0.5 | within goal |
| ncas | 0.7472 | 0.7440 | V | +0.4 | within goal |
| pcas | 0.2355 | 0.2388 | V | -1.4 | within goal |
| nd | 0.5330 | 0.5322 | V | +0.2 | within goal |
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
| XMO_0 (feed) | 118.2 | 117.2 | mV | +0.8 | within goal |
| XMOC_0 (feed cascode) | 315.3 | 318.3 | mV | -0.9 | within goal |
| XMD_0 (output diode) | 154.1 | 152.8 | mV | +0.9 | within goal |
| XMDC_0 (diode cascode) | 279.3 | 281.3 | mV | -0.7 | within goal |
| XMS0_0 (sink) | 151.6 | 150.2 | mV | +0.9 | within goal |
| XMSC0_0 (sink cascode) | 114.9 | 118.7 | mV | -3.2 | within goal |

## VDS - VDSAT at sf, -40 C, 1.1 V

Magnitudes for PMOS. A margin near zero makes a large relative error of a few mV.

| quantity | model | ngspice | unit | error % | verdict |
|---|---|---|---|---|---|
| ng | 0.5395 | 0.5401 | V | -0.1 | within goal |
| pg | 0.2645 | 0.2661 | V | -0.6 | within goal |
| ncas | 0.6665 | 0.6631 | V | +0.5 | within goal |
| pcas | 0.1754 | 0.1736 | V | +1.1 | within goal |
| nd | 0.4893 | 0.4889 | V | +0.1 | within goal |
| XM1 (core diode) | 100.1 | 98.7 | mV | +1.4 | within goal |
| XM1C (core cascode) | 315.8 | 318.5 | mV | -0.8 | within goal |
| XM2_0 (core, K side) | 45.6 | 45.1 | mV | +1.0 | within goal |
| XM2C_0 (core cascode) | 45.0 | 48.7 | mV | -7.6 | within limit |
| XM3 (core PMOS) | 145.5 | 148.7 | mV | -2.1 | within goal |
| XM3C (core PMOS cascode) | 562.0 | 558.3 | mV | +0.7 | within goal |
| XM4 (core PMOS) | 139.7 | 142.9 | mV | -2.2 | within goal |
| XM4C (core PMOS cascode) | 292.1 | 289.5 | mV | +0.9 | within goal |
| XMBN1 (pcas bias) | 91.2 | 89.2 | mV | +2.2 | within goal |
| XMBP2 (ncas bias) | 345.5 | 349.8 | mV | -1.2 | within goal |
| XMO_0 (feed) | 140.9 | 144.0 | mV | -2.2 | within goal |
| XMOC_0 (feed cascode) | 341.3 | 339.6 | mV | +0.5 | within goal |
| XMD_0 (output diode) | 126.3 | 125.3 | mV | +0.8 | within goal |
| XMDC_0 (diode cascode) | 266.1 | 267.9 | mV | -0.6 | within goal |
| XMS0_0 (sink) | 123.7 | 122.7 | mV | +0.8 | within goal |
| XMSC0_0 (sink cascode) | 105.1 | 107.8 | mV | -2.5 | within goal |

## Mismatch at tt, 27 C

Targets: untrimmed output sigma at most 3 %, one branch at most 1 %. The equations size for the targets over 1.44, since a 40-sample estimate may read that much high. Branch sigma follows the matching rows' figure, sqrt(8/7) (I_k / mean - 1).

| figure | model % | ngspice % | target % | verdict |
|---|---|---|---|---|
| untrimmed, mean of the 8 outputs | 1.94 | 2.38 | 3 | met |
| untrimmed, IOUT0 | 2.05 | 2.60 | 3 | met |
| one branch | 0.69 | 0.80 | 1 | met |

The model's shares of the untrimmed sigma, in %: core loop 1.34 (pair offset 1.036 mV, PMOS mirror 1.041 mV, over a loop slope of 111.2 mV), feed mirror 1.19, output diode 0.69, sinks 0.69 over sqrt(8). Mean output over the samples 0.9884 uA.

| Pelgrom coefficient of VGS | in the spec | measured | unit | device and current |
|---|---|---|---|---|
| nfet_01v8_lvt | 5.2 | 5.23 | mV um | 2.55/10.5 um, 0.5 uA |
| pfet_01v8_lvt | 11.9 | 11.47 | mV um | 14.3/13.1 um, 0.5 uA |

## Budgets by the model

| figure | value | limit or goal |
|---|---|---|
| supply at tt, 27 C | 2.729 uA | at most 5 uA, goal 2.5 uA |
| injection at the zero state, ss_rhigh, -40 C, 1.2 V | 39.41 uA | ng needs 240.1 nA (2158 fF), ncas 101.8 nA (680 fF) in 5 us |

## Misses

None.
