# bias_core, first cut: the hand sizing and the runs behind it

This is the first cut of `bias_core`: the beta-multiplier core, its start-up, the cascode bias,
a fixed PMOS mirror (no trim DAC yet) and eight cascoded NMOS sinks. The netlist,
`netlist/bias_core.spice`, is the one source of every size. Every figure below names the run
that made it; the runs are listed at the end.

## 1. Topology

1. Core. NMOS M1 (nfet_01v8_lvt 2/4 um) is the diode; M2 is four parallel 2/4 um devices (K = 4)
   with R1 in its source, res_xhigh_po 0.35 um wide and 15.9 um long (about 45 squares,
   90 kohm at 2000 ohm/sq). PMOS mirror M3/M4, pfet_01v8_lvt 8/2 um. The core runs in weak to
   moderate inversion, so I = n UT ln K / R: gm of M1 tracks 1/R.
2. Low-voltage cascodes on every mirror. NMOS cascodes M1C, M2C, MDC and MSCk (4/1 um, gate
   ncas) and PMOS cascodes M3C, M4C, MOC (8/1 um, gate pcas). M1's and the diode's gates sit at
   the top of their cascodes, so VDS of the mirror devices is set by ncas and pcas, not by VDD.
3. Cascode bias from two tracking branches: MBN1 (1/4 um, mirror of M1) into the PMOS diode MBP1
   (0.42/8 um) gives pcas; MBP2 (4/2 um, mirror of M3) into the NMOS diode MBN2 (0.42/8 um)
   gives ncas. Both count in the supply current.
4. Fixed PMOS mirror MO (two 8/2 um fingers, 2x M3) with cascodes MOC feeds the cascoded NMOS
   diode MD (four 2.5/4 um fingers). The trim DAC replaces MO in the trim issue.
5. Eight sinks MSk, each four 2.5/4 um fingers drawn as separate parallel devices, with two 4/1 um
   cascode fingers MSCk. Each output sinks 1 uA from the receiving block's PMOS diode.
6. Start-up. Two natives, nfet_03v3_nvt 0.42/0.9 um (the longest modelled L, for the lowest
   leakage), inject from VDD into ng (MST1) and into ncas (MST2) while the sense node sn is high.
   MPU (pfet_01v8_lvt 0.42/20 um, gate ncas) pulls sn up; the series pair MSN (gate nd) and
   MSN2 (gate ncas), nfet_01v8_lvt 2/4 um each, pulls it to VSS once the outputs' diode carries
   current and the cascode bias is up. Running, the natives sit at VGS = -ng (about -0.5 V) and
   -ncas (about -0.7 V): off.

Four changes came from runs, each a failure of an earlier cut:

1. A single native into ng left the core dead in the zero state at every corner (run A1:
   t90_zero_us = 200 us, the run length, at tt, 27 C): with ncas at 0 V the NMOS cascodes are
   off, so ng rises but nothing pulls pg down. MST2 now injects into ncas too.
2. MSN with its gate on ng let the 1 ms ramp stop half-way at -40 C (run A2: t90_ramp1ms_us =
   200 us at ss, ss_rhigh and ss_rlow, -40 C; t90_ramp1us_us = 53 us at sf and 54 us at ss_rlow,
   -40 C): ng rose from the natives alone, MSN released sn, and the core had not yet closed its
   loop. With its gate on nd, sn is released only when the PMOS side runs.
3. MSN alone, gate on nd, let the 1 us ramp end in a dead state at ff_rhigh, 27 C on the
   schematic (run A5: t90_ramp1us_us = 200 us, settle_ramp1us_pct = 100 %). The ramp coupled nd
   high while ncas stayed at 0 V; with MDC off, nothing discharged nd, so MSN held sn low and the
   natives off. The same netlist had passed on the extracted layout (run S1), so the race is
   narrow but real. MSN2 in series, gate ncas, keeps sn high until ncas is up; on the schematic
   t90_ramp1us_us is then at most 1.17 us and settle_ramp1us_pct at most 5.6 % over 9 corners x
   3 temperatures (run A6).
4. A native of L = 0.5 um leaked 19 nA at ff_rhigh, 85 C, 1.4 V with its gate at 14 mV and its
   source on ng (run A3), which gave line_pct_per_v = 7.8 %/V there. L = 0.9 um leaks 0.6 pA
   at the same point (run A3), and the line figure fell to 1.5 %/V.

## 2. Headroom at 1.1 V, -40 C (review finding R11)

Run H1: `signoff sim signoff/bias_core.toml headroom --schematic --corner ss,sf --at temp=-40 --at vdd=1.1`
(schematic netlist). VGS is VSG for PMOS; margin = |VDS| - |VDSAT|; all in mV.

| device | branch | ss VGS | ss VDS | ss margin | sf VGS | sf VDS | sf margin |
|---|---|---|---|---|---|---|---|
| M1 | core diode | 568 | 199 | 128 | 517 | 183 | 113 |
| M1C | core cascode | 549 | 369 | 328 | 493 | 334 | 294 |
| M2_0 | core, K side | 519 | 148 | 102 | 469 | 132 | 86 |
| M2C_0 | core cascode | 551 | 200 | 159 | 495 | 162 | 121 |
| M3 | core PMOS | 703 | 269 | 204 | 758 | 258 | 195 |
| M3C | core PMOS cascode | 717 | 434 | 386 | 769 | 500 | 453 |
| M4 | core PMOS | 703 | 265 | 201 | 758 | 255 | 192 |
| M4C | core PMOS cascode | 720 | 267 | 217 | 772 | 328 | 280 |
| MBN1 | pcas bias | 568 | 114 | 46 | 517 | 74 | 4 |
| MBP1 | pcas diode | 985 | 985 | 709 | 1026 | 1026 | 777 |
| MBP2 | ncas bias | 703 | 352 | 277 | 757 | 424 | 352 |
| MBN2 | ncas diode | 748 | 748 | 559 | 676 | 676 | 496 |
| MO_0 | feed | 703 | 266 | 201 | 758 | 255 | 193 |
| MOC_0 | feed cascode | 719 | 308 | 259 | 771 | 369 | 321 |
| MD_0 | output diode | 525 | 199 | 147 | 476 | 183 | 131 |
| MDC_0 | diode cascode | 549 | 327 | 286 | 493 | 293 | 253 |
| MS0_0 | sink | 525 | 196 | 144 | 476 | 180 | 128 |
| MSC0_0 | sink cascode | 552 | 165 | 124 | 496 | 126 | 86 |

At these two corners IOUT0 sits at 361 mV (ss) and 307 mV (sf) under its load, and carries
836 nA and 830 nA (run H1). Every device of a current path keeps at least 86 mV of margin.
MBN1, which only sets pcas, is at the edge of saturation at sf (4 mV): a lower current in it
lifts pcas a little and costs no current accuracy. A shorter MBP1 (0.42/4 or 0.42/2 um) raised
pcas and made the line figure worse (run A4: 2.3 %/V and 4.8 %/V at the worst corner against
1.9 %/V), so MBP1 stays 0.42/8 um. MSN is a switch and sits in triode by design.

## 3. Line sensitivity by stage (review finding R7)

Run L1: `signoff sim signoff/bias_core.toml line_stages --schematic --at temp=-40,27,85`, 9
corners x 3 temperatures, each figure in %/V over VDD 1.1 to 1.4 V. Budget: core <= 3, DAC (here
the fixed mirror) <= 2.5, sinks <= 1 %/V.

| stage | figure | largest | where |
|---|---|---|---|
| core, I(M1) | core_line_pct_per_v | 1.48 | sf, -40 C |
| fixed mirror, I(diode)/I(M1) | feed_line_pct_per_v | 0.20 | fs, 27 C |
| sinks, I(IOUT0)/I(diode) | sink_line_pct_per_v | 0.41 | sf, -40 C |
| whole chain, I(IOUT0) | out_line_pct_per_v | 1.87 | sf, -40 C |

On the extracted layout the line row gives at most 1.868 %/V at sf, -40 C (run S2), against a
limit of 8 %/V.

## 4. Start-up injection budget (review finding R12)

Run B1: `signoff sim signoff/bias_core.toml startup_budget --schematic --corner ss_rhigh,tt,ff --at temp=-40,27,85`.
The plan asks I_inj >= C_gate dV / 5 us at ss_rhigh, -40 C. C_gate is the sum of the gate
capacitances (Cgg at the operating point) on each net; dV is the net's normal-state voltage.

| net | C_gate | dV | C_gate dV / 5 us | I_inj at the zero state | ratio |
|---|---|---|---|---|---|
| ng | 218 fF | 560 mV | 24 nA | 41.8 uA | 1700 |
| ncas | 372 fF | 733 mV | 55 nA | 41.8 uA | 760 |

I_inj is the native's current at the first point of the zero-state run, with its gate on sn at
VDD and its source at 0 V. It falls as the net rises; the start-up rows below show the whole
transient. The wiring's own capacitance is not in C_gate; on the extracted layout the zero-state
t90 is at most 1.0 us (run S2).

## 5. The sinks' area (review finding R13)

Each sink is four fingers of 2.5/4 um: W L = 40 um2, the size the plan asks for ("near 40 um2 or
more"). The diode is the same. The mismatch of one branch is not simulated yet: the match bench
and its rows come with the common-centroid array (signoff/pending). The sink row is already
placed with each device's four fingers on one centroid in x and a dummy at each end.

## 6. Supply current

| corner | idd_ua | run |
|---|---|---|
| tt, 27 C (binding, limit 5 uA, goal 2.5 uA) | 2.573 | S2, extracted layout |
| largest of 9 corners x 3 temperatures (stretch) | 3.690 at ff_rlow, 85 C | S2 |

The 2.573 uA at tt, 27 C splits into the core (two branches of about 0.5 uA), the diode (1.0 uA),
the two cascode-bias branches (about 0.25 uA each, from their ratios to M1 and M3) and the sense
pull-up. The goal of 2.5 uA is missed by 0.07 uA. Halving both bias branches (MBN1 0.42/4,
MBP1 0.42/16, MBP2 2/2, MBN2 0.42/16 um) gave 2.28 uA, but after a 1 us ramp at ss_rlow, -40 C
the outputs ended at 7 times I_op (run A7: settle_ramp1us_pct = 607 %, t90_ramp1us_us = 38.5 us),
so the bias branches stay as they are.

## 7. Untrimmed output current at 27 C

Run H2: `signoff sim signoff/bias_core.toml headroom --schematic` (9 corners, 27 C, 1.2 V),
IOUT0:

| tt | ff | ss | fs | sf | ss_rhigh | ss_rlow | ff_rhigh | ff_rlow |
|---|---|---|---|---|---|---|---|---|
| 0.995 | 0.992 | 1.001 | 1.010 | 0.993 | 0.841 | 1.233 | 0.834 | 1.220 |

All in uA. The spread, -16 % to +24 % around tt, is the resistor's: the trim DAC must cover it.

## 8. Layout

`make design` draws the layout from the netlist and the plan `layout/bias_core_plan.toml`. The
kit's generators in Magic draw every device; the writer adds wires, vias, the array's p-tap
guard ring, the PMOS row's n-well and the labels. Rows from the bottom: the 36 sink and diode
fingers with a dummy at each end, their 18 cascodes (both inside one p-tap ring), the core NMOS
and the resistor, the two natives, the PMOS. Each row's terminals rise on metal2 to metal3
tracks in the channel above; nets that span channels run on metal4 spines at the left, where
every port and the gate nets ng, pg, ncas, pcas and nd are labelled. Size 233.9 um x 80.1 um,
18768 um2 (run S2; the stretch limit is 20000 um2). DRC (KLayout's deck and Magic's full rules),
LVS and extraction pass (run S2).

## 9. Results on the extracted layout

Run S2, `signoff run signoff/bias_core.toml`, extracted layout (Magic, parasitics "c"), 9
corners; the T rows at -40, 27 and 85 C. Verdict SIGNOFF OPEN: every failure is on
signoff/pending (rows and faults with no bench yet).

| row | limit | worst | where |
|---|---|---|---|
| supply_current | <= 5 uA | 2.573 uA | tt, 27 C |
| line_sensitivity | <= 8 %/V | 1.868 %/V | sf, -40 C |
| startup_ramp_1us | <= 20 us | 2.19 us | sf, -40 C |
| startup_ramp_1ms | <= 20 us | 0 us | every point |
| startup_zero_state | <= 20 us | 1.00 us | ff_rhigh, -40 C |
| startup_settle_ramp1us (project) | <= 10 % | 1.27 % | ff, -40 C |
| startup_settle_ramp1ms (project) | <= 10 % | 0.022 % | ss_rlow, -40 C |
| startup_settle_zero (project) | <= 10 % | 0.009 % | ff_rlow, -40 C |
| startup_zero_forced (project) | <= 10 % | 0.005 % | sf, 85 C |
| gm_r_drift (project) | <= 5 % | 2.41 % | tt |

The planted fault no_startup (both natives removed from netlist and plan) fails
startup_zero_state in the same run. gm_r at 27 C reads 1.227 (fs) to 1.371 (sf).

## Runs

All on 2026-12-21, ngspice 45 with the kit's combined library, on this machine.

- A1 to A7: earlier cuts of the netlist in a scratch folder, with the line and startup decks of
  `benches/` and the corners composed from the kit's files (A5: `signoff sim
  signoff/bias_core.toml startup --schematic` on the cut before MSN2; A6: the same on the
  committed netlist); the figures quoted above are from their printed output. The scratch cuts
  themselves are not kept.
- H1, H2, L1, B1: the `signoff sim` commands above, on the committed netlist (each run again
  after MSN2 was added; the figures above are from those runs).
- T1: one scratch deck per temperature (-40, 27, 85 C, `.temp`, tt) with a lone res_xhigh_po
  0.35/15.9 um fed 1 uA: 117.058, 117.064 and 117.048 mV. It shows that ngspice 45 applies no
  temperature coefficient to this resistor (second-round review notes, case 2).
- S1: `signoff run signoff/bias_core.toml` on the cut before MSN2, extracted layout.
- S2: `signoff run signoff/bias_core.toml` on the committed netlist, extracted layout.
