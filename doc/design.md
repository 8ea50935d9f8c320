# bias_core design notes

`bias_core` is the beta-multiplier core, its start-up, the cascode bias, a 5-bit PMOS trim DAC
and eight cascoded NMOS sinks. The netlist, `netlist/bias_core.spice`, is
the one source of every size. It is written by `sentrim size specs/bias_1u.toml` from gm/ID
tables of the kit's devices; section 2 gives the equations and the choices behind them. Every
figure below names the run that made it; the runs are listed at the end.

## 1. Topology

1. Core. NMOS M1 is the diode; M2 is sixteen parallel fingers of M1's size (K = 16) with R1, a
   res_xhigh_po 1.41 um wide, in its source. PMOS mirror M3/M4. The core runs in moderate
   inversion, so I is near n UT ln K / R and gm of M1 tracks 1/R.
2. Low-voltage cascodes on every mirror. NMOS cascodes M1C, M2C, MDC and MSCk (gate ncas) and
   PMOS cascodes M3C, M4C, MOC (gate pcas). M1's and the diode's gates sit at the top of their
   cascodes, so VDS of the mirror devices is set by ncas and pcas, not by VDD.
3. Cascode bias from two tracking branches. MBN1 (mirror of M1) into the PMOS diode MBP1 gives
   pcas. MBP2 (mirror of M3) into the NMOS diode MBN2 gives ncas. MBN2 is two devices in series,
   MBN2_0 and MBN2_1 (section 7 says why). Both branches count in the supply current.
4. Trim DAC (section 13). The base MO (two fingers) and 31 binary units MUk_j mirror M3 and feed
   the cascoded NMOS diode MD through the cascodes MOC. TRIMk, inverted per bit, switches bit k's
   2^k units by one PMOS switch each.
5. Eight sinks MSk, each four fingers drawn as separate parallel devices, with two cascode
   fingers MSCk. Each output sinks 1 uA from the receiving block's PMOS diode.
6. Start-up. Two natives, nfet_03v3_nvt 0.42/0.8 um, inject from VDD into ng (MST1) and into
   ncas (MST2) while the sense node sn is high. 0.42/0.8 um is the longest size that both the
   kit's combined library and its ngspice library model. MPU (pfet_01v8_lvt 1/4 um, gate
   ncas) pulls sn up. The series pair MSN (gate nd) and MSN2 (gate ncas), nfet_01v8_lvt 8/1 um
   each, pulls it to VSS once the outputs' diode carries current and the cascode bias is up.
   MSTP (nfet_01v8_lvt 1/1 um, gate sn) pulls pg, which carries the DAC's units, down while sn
   is high (section 6). Running, the natives sit at VGS = -ng (about -0.55 V) and -ncas (about
   -0.75 V) and are off, and MSTP's gate sits near VSS.
7. Power-up hold. MPH (pfet_01v8_lvt 4/1 um, gate hold) holds sn high after each rise of VDD
   until MHC (pfet_01v8_lvt 0.42/20 um, gate VSS) has charged hold and the cap MCH
   (nfet_01v8_lvt 8/18 um). The native MHD (0.42/0.8 um), a diode from
   hold to VDD, lets hold fall with VDD, so a short power-down empties it (section 6.2). In the
   normal state hold sits at VDD, MPH is off and the hold draws no current.

The start-up took its shape in six changes of the hand-sized first cut, each a failure of an
earlier cut:

1. A single native into ng left the core dead in the zero state at every corner (run A1). With
   ncas at 0 V the NMOS cascodes are off, so ng rises but nothing pulls pg down. MST2 now injects
   into ncas too.
2. MSN with its gate on ng let the 1 ms ramp stop half-way at -40 C (run A2). With its gate on
   nd, sn is released only when the PMOS side runs.
3. MSN alone let the 1 us ramp end in a dead state at ff_rhigh, 27 C (run A5): the ramp coupled
   nd high while ncas stayed at 0 V. MSN2 in series, gate ncas, keeps sn high until ncas is up.
4. A native of L 0.5 um leaked 19 nA at ff_rhigh, 85 C, 1.4 V (run A3). At 0.42/0.8 um the
   natives leak at most 3.81 pA in the normal state at 85 C and 1.4 V (run B2).
5. MBN2 was one 0.42/8 um diode, which the two libraries model up to 70 mV apart (section 7).
6. The 1 ms ramp run once ended with the outputs at 8.3 times I_op (section 6). That was the
   bench's time step, not the circuit.
7. After a short power-down the sense let go at once at sf, -40 C, and the core climbed alone
   from 3 % of I_op (section 6.2). The power-up hold now keeps the start-up on.

## 2. Sizing by equations

`sentrim tables` sweeps nfet_01v8_lvt and pfet_01v8_lvt (W 0.42 to 8 um, L 0.35 to 20 um) and
nfet_03v3_nvt (its nine modelled sizes) over VGS, VDS and VSB at the 9 corners and -40, 27 and
85 C, with the kit's ngspice library, into build/tables. `sentrim size` reads the design spec
`specs/bias_1u.toml` and solves the circuit on those tables.

The operating point. The model solves the core's loop VGS1(I) - VGS2(I, VSB = I R) = I R for the
branch current, with R from the resistor's model card (spread of the corner's r+c file, tc1 and
tc2 on body and heads). Around it a damped fixed point finds pg, both cascode biases (the stack
of MBN2 solved device by device), the feed current, nd, the sinks' current and every device's VDS.

The equations' sizes follow from the spec in this order. The refinement (section 2.4) then
moves twelve of them against ngspice.

1. Sinks and diode. One branch's sigma is (gm/ID) A_VT / sqrt(W L), with A_VT the VGS Pelgrom
   coefficient, 5.2 mV um for nfet_01v8_lvt and 11.9 mV um for pfet_01v8_lvt (run M0, 100 diodes
   a size). The target of 1 % over 1.44 at gm/ID 18 asks for 182 um2 a sink: four fingers of
   3.9/11.75 um.
2. Core pair. An offset dV in the loop moves the current by dV / S, where S = -I d/dI of the
   loop's error, 111 mV here. The core's share of the untrimmed variance (0.42) sets the offset;
   half goes to the NMOS pair, A_VT sqrt((1 + 1/K) / (W L)), and half to the PMOS mirror, whose
   current error counts as an offset over M1's gm/ID. At gm/ID 13 (section 2.1) M1 is 2.55/10.5 um.
3. PMOS mirror. M3 and M4 are 14.3/13.1 um at gm/ID 11, set by the larger of the core's offset
   share and the feed's own share (0.42).
4. Resistor. Its length solves the whole operating point for a 0.5 uA branch at tt, 27 C:
   1.41/165.695 um, one of the widths at which Magic draws res_xhigh_po.
5. Cascodes at L 1 um and gm/ID 24 (NMOS) or 18 (PMOS): 5.4/1 um and 20.7/1 um.
6. ncas. The equations pick the ncas that gives the NMOS current paths their largest least
   VDS - VDSAT at sf, -40 C, 1.1 V, then the width of MBN2 (two in series at L 12 um) that
   makes it: 1.15/12 um. MBP2 runs at M3's W/L: below 0.8 of it no MBN2 of L 12 um lifts ncas to
   that point.
7. pcas. MBN1 at half M1's W/L, no narrower than 1 um (1/8.25 um); MBP1 1/8 um.
8. Start-up. The natives' current at the zero state (ss_rhigh, -40 C) against
   C_gate dV / 5 us on ng and on ncas (section 5). The natives, MPU and the sense pair are
   the spec's own sizes.
9. Trim DAC (section 13). The LSB and the base from the corners' spread widened by 3 sigma; the
   base's two fingers at M3's L for 33 units; each unit's two series devices from the unit sigma
   at M3's gate voltage; the switch's width from its drop at sf, -40 C, 1.1 V and code 31. The
   inverters are the spec's own sizes.

The sizing is deterministic: CI runs it again into build/size, and signoff's [[rebuilt]] holds
the committed netlist equal to it.

### 2.1 Choices behind the spec

| choice | why | runs |
|---|---|---|
| K = 16 | At K = 8 the pair and the PMOS mirror needed more area than L 20 um allows at gm/ID 14.5; K = 16 lifts the loop slope S from 83 to 111 mV | D4, Z3 |
| M1 at gm/ID 13 | gm R of the IOUT0 load drifts more over -40 to 85 C the weaker the core's inversion (kit's ngspice library, fs): 7.04 % at gm/ID 19, 4.38 % at 15.7 and 2.41 % at 14.3 with K = 8; 4.79 % at 14.5 and 3.62 % at 13 with K = 16. The limit is 5 % | D1 to D5 |
| estimate factor 1.44 | A 40-sample sigma reads up to 1.2 times the true one at its upper 90 % bound, and the first sizing's samples read 1.19 to 1.23 times the equations' sigma | Z1 |
| MBN1 no wider than needed | MBN1 at 3/12 um coupled ng's rise into pcas through its gate-drain capacitance and lifted pcas 274 mV above VDD at the zero-state release; at 1/4 um 20 mV | Z0 |
| MBP1 1/8 um | Under a 0.42/8 um MBP1, MBN1 kept 1.3 mV of VDS - VDSAT at sf, -40 C, 1.1 V in a trial sizing at K = 16, gm/ID 14.5; with 1/8 um 89 mV in the committed sizing | Z2b, Z3 |
| resistor 1.41 um wide | The layout writer draws res_xhigh_po at Magic's fixed widths only; at 1.41 um its own mismatch is 0.2 % | Z3 |
| MSN, MSN2 8/1 um | With MPU at 1/4 um and the sense pair at 2/4 um each, sn rose to 0.88 V in the normal state as VDD passed 1.2 V at ff_rhigh, the natives came back on and line read 256 %/V (ff_rhigh, 85 C); at 4/1 um 1.05 %/V. With the DAC at code 0, 4/1 um let the natives bend the low codes at ff_rhigh, 1.4 V (section 13.4); 8/1 um | S7, U2, X6, X7 |
| MPU 1/4 um | With the 0.42/20 um pull-up of the first cut, sn reached only 0.76 V on the extracted layout after a 1 us ramp to 1.1 V at ss_rhigh, -40 C (1.24 V on the schematic), the natives injected little, and t90 took 18.1 us against 3.6 us on the schematic. At 1/8, 1/4 and 1/2 um: 11.3, 9.1 and 8.1 us, for 0.03 uA more supply at tt, 27 C at 1/4 um | U0, U1 |

### 2.2 The equations against ngspice

`reports/model_vs_sim.md` is written by the same run (Z3b). At tt, 27 C, 1.2 V every branch
current, gate voltage, the resistor's drop and gm of M1 and M2 agree with ngspice within 1.5 %,
the DAC's current at code 16 included (goal 5 %, limit 15 %). No quantity misses. Before the DAC
(run Z3) the margins at ss and sf, -40 C, 1.1 V agreed within 7.6 % (M2C).

### 2.3 Mismatch

| figure at tt, 27 C, code 16 | target | equations | kit's ngspice library, 40 samples (Z3b) | signoff's 40 samples (X3) |
|---|---|---|---|---|
| untrimmed, mean of the 8 outputs | <= 3 % | 1.99 % | 2.27 % | 1.70 % |
| untrimmed, IOUT0 | <= 3 % | 2.09 % | 2.47 % | not split out |
| one branch, sqrt(8/7) (I_k / mean - 1) | <= 1 % | 0.68 % | 0.73 % | not split out |

With the fixed mirror in place of the DAC, runs Z3 and M3 read 2.38 % and 1.75 % for the mean.

The hand-sized first cut read 14.06 % (mean) in the kit's ngspice library and 10.27 % in
signoff's samples, with 1.99 % and 1.73 % a branch (runs E0, E0s). Runs on scratch variants of it
showed where the spread came from: four times the area of M1 and M2 alone gave 13.1 %, four
times the area of the PMOS mirror alone 8.9 %, both 7.6 % (runs E1 to E3, ngspice library). So the
PMOS mirror, whose error the loop turns into an offset, weighed most; the equations now budget
it with the pair.

### 2.4 Refinement against ngspice

The equations solve one point, tt, 27 C, while the rows hold at nine corners, and they left the
supply at 3.095 uA (tt, 27 C, code 31). So `sentrim size` then moves 12 sizes against ngspice
(`src/sentrim/size/refine.py`). They are R1's length, M1's and M3's W and L, MBN1's L, MBP2's
and MBN2's W and L, the output diode's finger width and the DAC base's width. The sinks, the
DAC units, the cascodes, the natives, R1's width, K and every finger count stay. Each variable
lies within a factor of 2 of the equations' value, on the 5 nm grid, with lvt L at most 20 um,
no W under 0.84 um and the bias devices at least 1 um wide. A size on a bin edge of the kit's
models moves up one grid step. MBP2 at L 8 um ran another bin as a deck parameter than as a
literal, and I(0) at ss_rlow moved by 1.4e-5 of itself between the two.

Sessions. Each corner is one `ngspice -p` process in its own folder (`src/sentrim/session.py`),
which loads the models once and takes a candidate by `alterparam` of its sizes and `reset`.
Every point sets temperature, supply and code, solves through the shared false-root guard
(section 8), prints its corner mark and supply, and drops its plots. The session checks the
mark, the analysis temperature and that every value printed. A point whose nr stays outside the
rails marks the candidate a false root, and the optimiser never scores it by its figures.

| constraint | read at | limit |
|---|---|---|
| I(31), mean of 8 | ff_rhigh, 27 C | at least 1 uA widened by 3 sigma (7.2 %) plus one LSB |
| I(0), mean of 8 | ss_rlow, 27 C | at most 1 uA less 7.2 % and one LSB |
| half an LSB, widened by 7.2 % | ss_rlow, 27 C | at most 1.5 % of 1 uA |
| VDS - VDSAT of 17 saturated devices, code 31 | ss and sf, -40 C, 1.1 V | 30 mV plus the device's library difference where the kit's ngspice library reads more than the combined one (runs RF0, RF1) |
| line, IOUT0 at 1.1, 1.2 and 1.4 V, code 16 | sf, -40 C and ff_rhigh, 85 C | at most 4 %/V |
| gm*R drift of the IOUT0 load, between the two codes about the predicted trim code | ff_rhigh and ss_rhigh, -40, 27, 85 C | at most 4 % |
| natives' current over M1's, code 0 | ff_rhigh, 85 C, 1.4 V | at most 0.001 |
| core, feed and diode sigma by the equations | tables, tt, 27 C | each within its share of 3 % over 1.44 |
| start-up injection and pull-down over the gate charge's need | tables, ss_rhigh, -40 C | at least 1 |
| release time constants, C/gm of ng and pg, C dV/I of ncas from VDD | tables, tt, 27 C | at most 2 us |

The objective is the supply at tt, 27 C, code 31 over the design spec's goal of 2.5 uA, plus a
tenth of the gate area over the equations'. We read the gm*R figure at the two codes either side of the code that
the straight line from I(0) to I(31) predicts and interpolate, since at one rounded code the
figure jumps as the code changes and COBYLA stalled on the steps. The equations' own design
misses that constraint, 4.68 % at ff_rhigh and 4.69 % at ss_rhigh (run RF1, in line with run
C10's 4.69 and 4.67 % at the searched codes 25 and 21).

The optimiser. COBYLA from the equations' sizes alone stalled near the equations: at a first
trust radius of 0.05 (7 % of a size) no candidate of 67 met every constraint, at 0.15 the best
read 2.933 uA at evaluation 56 of 70, and started again from its best it stayed between 2.95
and 2.96 uA for 110 evaluations, when we stopped it (runs RF2a to RF2c). Started from the
equations' design scaled to 0.71 of its branch current (R1 longer by 1.41 times, M1's W/L and
the diode's width 0.71 times), it came to 2.050 uA within 0.003 of every constraint in 106
evaluations (run RF3). Optuna's TPE (multivariate, seed 7) found no candidate that met every
constraint in 200 trials, and its least short was the equations' own start (run RF4). So
`sentrim size` runs COBYLA with half its 150 evaluations from each of the two starts, starting
again from the best while the count lasts, and aims 0.01 inside each constraint, since COBYLA
ends on a constraint from either side.

The first refinement (run RF5) read 2.0388 uA, but its layout failed two project rows of the
start-up (run RF8): 15.35 % of settling after the 1 us ramp and 16.75 % after the zero state,
both at ff_rhigh, 85 C, against 10 %. The start-up bench is not in the loop, and the refinement
had halved MBP2's current and lengthened M1 to 20 um, so the gate nets came back from the
start-up's overshoot more slowly. We now hold three time constants by the equations at the
design point to 2 us: C/gm of ng (0.33 us for the equations' design, 1.10 us in RF5) and of pg
(1.75 and 2.54 us), and the slew of ncas from VDD through its bias branch (0.63 and 2.18 us).

| run | optimiser, count, seed | best supply at tt, 27 C, code 31 | gate area | evaluations to reach it |
|---|---|---|---|---|
| RF11, the committed netlist | COBYLA, 110, seed 7 (COBYLA draws nothing) | 2.1836 uA | 5564 um2 | 109 |
| RF9 | COBYLA, 150, seed 7 | 2.1787 uA | 5565 um2 | 142 |
| RF6 | TPE, 150, seed 7 | none met every constraint; least short was the equations' start, 3.0953 uA, shortfall 0.341 | 4996 um2 | 1 |

We keep COBYLA. One evaluation took 2.85 s on 2 cores (run RF7: six sessions and the equations
of one candidate, mean of ten), so the count is 110, which leaves `make size` within its 10
minutes there with the tables, the equations and the report's runs at about 210 s (run Y8).
RF11 lands within 0.005 uA of RF9's 150 evaluations. Its release time constants read 1.08, 1.98
and 1.90 us. A batch `ngspice -b` run a corner of the written netlist read the best candidate's
182 values equal to the sessions' (relative difference 0, on values of at least 1 nA or their
own size). `reports/model_vs_sim.md` shows the sizes and figures of the equations and the refinement side
by side.

## 3. Headroom at 1.1 V, -40 C (review finding R11)

Run H8: `signoff sim signoff/bias_core.toml headroom --schematic --corner ss,sf,fs --at temp=-40 --at vdd=1.1`,
combined library. The last column is the sf margin in the kit's ngspice library from the
sizing report (run Z3). margin = |VDS| - |VDSAT|, in mV.

| device | branch | ss | sf | fs | sf, ngspice library |
|---|---|---|---|---|---|
| M1 | core diode | 116 | 114 | 113 | 105 |
| M1C | core cascode | 348 | 303 | 359 | 295 |
| M2_0 | core, K side | 65 | 61 | 65 | 45 |
| M2C_0 | core cascode | 79 | 32 | 291 | 49 |
| M3 | core PMOS | 117 | 124 | 115 | |
| M4C | core PMOS cascode | 257 | 304 | 226 | |
| MBN1 | pcas bias | 147 | 88 | 354 | 89 |
| MO_0 | feed | 113 | 119 | 115 | |
| MD_0 | output diode | 147 | 144 | 144 | |
| MS0_0 | sink | 144 | 141 | 144 | |
| MSC0_0 | sink cascode | 117 | 66 | 350 | 108 |

The least margin of a current path is 32 mV, M2C at sf in the combined library, where ncas sits
higher than in the ngspice library. MSN is a switch and sits in triode by design.

## 4. Line sensitivity by stage (review finding R7)

Run L4: `signoff sim signoff/bias_core.toml line_stages --schematic --at temp=-40,27,85`, 9
corners x 3 temperatures, in %/V over VDD 1.1 to 1.4 V. Budget: core <= 3, DAC (here the fixed
mirror) <= 2.5, sinks <= 1 %/V.

| stage | figure | largest | where |
|---|---|---|---|
| core, I(M1) | core_line_pct_per_v | 0.94 | ss_rhigh, -40 C |
| fixed mirror, I(diode)/I(M1) | feed_line_pct_per_v | 0.03 | ss_rlow, 85 C |
| sinks, I(IOUT0)/I(diode) | sink_line_pct_per_v | 0.32 | sf, -40 C |
| whole chain, I(IOUT0) | out_line_pct_per_v | 1.25 | sf, -40 C |

### 4.1 Supply rejection at 1 MHz

The psrr bench puts 1 V of ac on VDD, with the TRIM inputs and the loads' sources riding on it,
and prints -20 log10(|i_ac| / I_dc) for each output at 1 MHz and at 10 Hz. At 10 Hz it reads
40.4 to 43.2 dB over the 9 corners, the line sensitivity's slope at 1.2 V (0.80 %/V at tt against
the line bench's 0.76 %/V, tests/test_psrr.py). At 1 MHz it reads 8.0 dB at worst (ff_rhigh) and
9.6 to 10.6 dB at tt, extracted (run PS1), far short of the stretch row's 22 dB. On the folded
sinks' layout the worst reads 7.8 dB (run DS1). The path that carries the ripple at 1 MHz is not
traced yet, so the row stays on signoff/pending.

## 5. Start-up injection budget (review finding R12)

Run B6: `signoff sim signoff/bias_core.toml startup_budget --schematic --corner ss_rhigh,tt,ff --at temp=-40,27,85`.
We budget I_inj >= C_gate dV / 5 us at ss_rhigh, -40 C. C_gate sums the devices' Cgg at the
operating point on each net; dV is the net's normal-state voltage.

| net | C_gate | dV | C_gate dV / 5 us | I_inj at the zero state | ratio |
|---|---|---|---|---|---|
| ng | 2283 fF | 586 mV | 268 nA | 47.8 uA | 178 |
| ncas | 624 fF | 727 mV | 91 nA | 47.8 uA | 527 |

The sizing model reads 2158 fF on ng and 39.4 uA of injection there (run Z3). The bench lists
M2's fingers by name, and a test holds that list to the netlist.

## 6. The start-up bench

The bench, `benches/startup.sp`, runs three transients: a 1 us ramp, a 1 ms ramp and a forced
zero state. It writes VDD, the five labelled gate nets and each output over its I_op to one file
per run, and `benches/startup_post.py` prints the figures from them. We changed three things
after the review's R15 and R20.

1. Integration. The deck sets `.options method=gear`. With the trapezoidal rule a settled
   output's current alternated 1.1 and 0.9 of I_op from point to point. The measure also takes
   the mean of neighbouring points before it looks for the 0.9 crossing or the settling error,
   which cancels such an alternation and moves a smooth waveform by less than one step.
2. Time step. Breakpoints force small steps where the circuit switches, and gear's error
   control runs under a loose maximum step elsewhere (section 6.1). The supply ramp of the 1 us
   run takes steps of 10 ns at most, 1/100 of the ramp. With 1 us steps in the 1 ms run, one
   166 ns step at VDD = 0.79 V landed on a state with ng at 2.11 V, pg at 1.76 V and ncas at
   1.72 V, and the outputs sat at 8.3 times I_op to the end (run G2, ss_rhigh, -15 C, 1.15 V, the
   first cut). So the 1 ms run finds where the core turns on in a first pass and runs again with
   steps of about 50 ns forced around that time.
3. Rail excursion. The post script prints rail_excursion_mv once per run, the largest excursion
   of ng, pg, ncas, pcas or nd above VDD or below VSS. The project row startup_rail_excursion
   holds it at 200 mV or less. Coupling at the release of the forced zero state lifts pcas
   57.4 mV above VDD 3.6 ns after the release in the first cut (tt, 27 C, run S3's waveforms),
   which is real. A
   junction passes under 1e-5 of its 0.6 V current at 200 mV and 85 C, so a net far beyond that
   is the integrator's, not the circuit's.

Runs on the grid of supply and temperature, extracted layout, 9 corners, VDD 1.1 to 1.4 V in
0.05 V steps, -40 to 85 C in 25 C steps (378 points each):

| run | bench and netlist | result |
|---|---|---|
| G0 | the old bench (100 ns in the 1 us runs, 1 us in the 1 ms run, trapezoidal), MBN2 0.42/8 um | settle_ramp1us_pct 919 % at ss_rhigh, -40 C, 1.15 V; the run at ss, -15 C, 1.25 V did not finish in 20 minutes |
| G1 | 10 ns, 1 us in the 1 ms run, gear, MBN2 0.42/8 um | all 378 met; t90_ramp1us_us at most 4.28 us (ss_rhigh, -40 C, 1.1 V), rail excursion at most 65 mV |
| G2 | as G1, MBN2 two 1/12 um | one miss: the 1 ms ramp at ss_rhigh, -15 C, 1.15 V settled at 772 % with a rail excursion of 1325 mV |
| G3 | 10 ns, 20 ns in the 1 ms run, gear, MBN2 two 1/12 um | all 378 met |

G0 to G3 ran on the first cut's netlist.

Run G3, the 10 ns bench on the first cut's netlist, met every start-up row at all 378
points: t90_ramp1us_us at most 4.61 us (ss_rhigh, -40 C, 1.1 V), t90_ramp1ms_us 0 everywhere,
t90_zero_us at most 0.85 us (ff_rhigh, 85 C, 1.4 V), settling within 0.0027 % (ff_rlow, 85 C,
1.2 V) and a rail excursion of at most 64 mV (fs, 10 C, 1.4 V). The grid holds the crossings of
slow and cold, fast and hot at low supply, and resistor against transistor corners.

On the sized netlist the start-up is slower, since the core's gate nets carry about ten times
the capacitance (section 5). Run G11 repeats the bench off the rows' points and at the crossings,
VDD 1.1, 1.15 and 1.4 V at -40, -15 and 60 C at the 9 corners (81 points). Every start-up row
is met at every point: t90_ramp1us_us at most 9.54 us (ss_rhigh, -40 C, 1.1 V), t90_ramp1ms_us 0,
t90_zero_us at most 4.81 us (fs, -40 C, 1.1 V), settling within 0.0048 % (ff_rhigh, 60 C,
1.15 V), a rail excursion of at most 46.4 mV (ff_rlow, 60 C, 1.4 V).

Run G8, the same at -15 and 60 C before MPU grew, read t90_ramp1us_us up to 12.24 us
(ss_rhigh, -15 C, 1.1 V), and run U0 18.08 us at ss_rhigh, -40 C, 1.1 V, both on the extracted
layout. That led to MPU's size (section 2.1).

With the trim DAC, pg carries 8633 fF of gate at ss_rhigh, -40 C (run B7), four times ng's,
and only M2's current pulled it down while the natives held ng near 0.55 V. After a 1 us ramp to 1.1 V at ss_rhigh, -40 C pg fell by about
46 mV/us and the smallest output reached 90 % only 21.9 us after the ramp (run G12, extracted,
limit 20 us). At the rows' 1.2 V the same point read 14.98 us (run S12). We added MSTP, an
NMOS of 1/1 um from pg to VSS with its gate on sn, so that pg is pulled down while the start-up
is on. We budget it like the natives. At the zero state at ss_rhigh, -40 C, 1.2 V it draws
57.4 uA against the 1.32 uA that pg needs to fall in 5 us (run B7; the sizing model reads
52.8 uA). In the normal state at ff, 85 C, 1.4 V sn sits 14.3 mV above VSS and MSTP draws
26 pA out of pg, 5e-5 of the core branch (run B7). Over all 32 codes at ff, ff_rhigh, ff_rlow
and fs, 27 and 85 C, 1.4 V, sn is highest at code 0, 31.6 mV at ff_rhigh, 85 C, and MSTP draws
40 pA there, 8e-5 of the core branch (run B8, schematic). The kit's ngspice library reads
34.5 mV at ff_rhigh, 27 C and 31 pA at most (run B9). The design review's bar for a circuit
change was 100 mV on sn.

MSTP has a cost at start-up. The start-up bench now also prints each run's overshoot, the largest
output over its I_op after the ramp's end. At ff_rhigh, 85 C, 1.4 V, code 31 the largest output
reads 1220 % over I_op after the 1 us ramp and 1409 % after the zero state's release, at ff
1022 % and 1184 %, at ss_rhigh, -40 C, 1.1 V 729 % and 754 % at most (runs B10 and B11, extracted).
On the schematic at ff_rhigh, 85 C, 1.4 V the same figures read 1065 % and 1342 % with MSTP and
45 % and 37 % without it (run B12). So MSTP pulls pg down hard enough that every mirror runs at
about 15 times its current for a moment, before the loop takes it back within the settle rows'
10 % by 20 us. No row bounds the peak. A weaker MSTP does not cure it. At 2/4 um and at 1/2 um
the peak at ff_rhigh, 85 C, 1.4 V fell only to 1034 % and 939 %, while t90 after the 1 us ramp
to 1.1 V at -40 C stayed within 8.5 us at ss_rhigh and sf (run B13, extracted). We read this
as the pull-down staying on until the sense has seen the core run up, so that how long MSTP
conducts matters more than its size. No run has tested that reading yet, and the review item
stays open on signoff/pending.

Run G13 compared three pull-downs and one other cure on scratch copies, laid out and extracted,
at -40 C and 1.1 V. The figures are the largest over codes 0, 16 and 31.

| change | t90 after the 1 us ramp, ss_rhigh / sf | t90 from the zero state, ss_rhigh |
|---|---|---|
| none (committed before MSTP) | 21.9 / 21.6 us | 13.3 us |
| MST1's drain on pg instead of VDD | 47.7 / 45.1 us | 45.1 us |
| MSTP 0.42/4 um | 7.1 / 13.3 us | 2.3 us |
| MSTP 2/4 um | 6.1 / 8.5 us | 0.93 us |
| MSTP 1/1 um (built) | 4.9 / 7.2 us | 0.83 us |

On the committed netlist run G14 repeats the start-up at 1.1 V at ss_rhigh, sf and ff_rlow,
-40 and 85 C, extracted. Every start-up row is met there: t90_ramp1us_us at most 7.23 us (sf,
-40 C), t90_zero_us at most 0.83 us, settling within 2.71 % and a rail excursion of at most
36.7 mV. Run N5 covers the full grid since MSTP, with the present bench (section 6.1).

The fault no_startup removed the two natives only until run Y1. There it failed
startup_zero_state at 69 of its 81 values (200 us, the run length), but at 85 C MSTP, held on by
the high sn, and the leakage of the fast NMOS corners lifted the faulted block out of the zero
state within 7.5 us (fs) to 13.8 us (ff, ff_rhigh, ff_rlow). With MSTP pulling pg to VSS, MBP2
lifts ncas and only pcas is left, which MBN1's off current seeds when hot (the fresh review of
MSTP, finding M2). The fault now removes MSTP with the natives, and the faulted block stays in
the zero state at all 9 corners at 85 C (run F1).

MSTP itself is held by a project row. Without it the start-up meets every row at the table's
1.2 V and misses 20 us only at 1.1 V. The row startup_ramp_1us_low_supply holds t90 after the
1 us ramp at 1.1 V and -40 C, at ss_rhigh and sf, to 20 us: 4.86 and 7.23 us on the committed
netlist (run N5). The planted fault no_pulldown removes MSTP, and the row then reads up to
22.01 us at ss_rhigh and 21.63 us at sf, 4 of its 6 values over 20 us (runs F2 and Y2). In run
Y2 no_startup read 200 us at all 27 points.

Supply and line on the grid of temperatures, extracted layout, committed netlist (run G10): the
supply at tt at most 3.54 uA (85 C, 1.4 V), at any corner at most 4.48 uA (ff_rlow, 85 C,
1.4 V), where MPU conducts more into the sense pair; line at most 1.25 %/V (sf, -40 C).


### 6.1 Time steps and their proof

Runs G0 to G14 and S10 to S13 ran the earlier bench: 10 ns steps in runs 1 and 3 and 20 ns in
run 2, at three codes, 300,300 timepoints a point. On the extracted layout one point (ss_rhigh,
-40 C, 1.2 V) took 302 s alone on a core here, 1.0 ms a timepoint (run N1); the review measured
725 s on a busy machine. The present bench spends its timepoints where the circuit switches.

Where the circuit switches. In the 1 ms ramp the mean output first passes 1 % of I_op between
253 us (0.30 V on the ramp, ff_rhigh, 85 C) and 746 us (0.90 V, sf, -40 C) (run N0, code 16, 9
corners at -40 and 85 C, 1.2 V). At -40 C it rises fastest within 0.1 us of that time, at up to
1.9 I_op a us; at 85 C it rises slowly, at 0.004 I_op a us at most. A window fixed in time would
have to span the ramp from 0.3 to 0.95 V at every corner, so the deck finds its own corner's
turn-on in a first pass with loose steps. With 1 us steps that pass ended in the normal state at
all 15 points of run N0 at 1.15 V, G2's point among them, in about 1,230 timepoints.

Breakpoints. After each breakpoint ngspice cuts its step to a tenth of the shorter of the last
step and the next interval, and then lets it double each step. A breakpoint every q costs about
4.5 timepoints a q and keeps the step near q/2 (run N1, on an RC circuit). The deck draws its
breakpoints with two PULSE sources on nodes of their own; delay, period and count place each
window.

| run | forced spacing and window | loose maximum step | timepoints, code 16 |
|---|---|---|---|
| 1, 1 us ramp | 18 ns from 0 to 1.44 us, 40 ns from 1.5 to 11 us | 400 ns | 1,911 |
| 2, 1 ms ramp, first pass | none | 2 us | 648 |
| 2, second pass | 100 ns over 40 us from 10 us before the first pass's turn-on, and again from 10 us before its last rise through 90 % | 2 us | 4,473 |
| 3, zero state | 40 ns from 0 to 5 us | 400 ns | 1,098 |

Over the three codes that is 23,832 timepoints a point, against 300,300, at ss_rhigh, -40 C,
1.2 V (run N3). The largest step in the 1 us ramp is 9.2 ns. One point takes 27 s alone on a
core here (run N1). KLU took 0.92 ms a timepoint against 1.30 ms for Sparse 1.3 on run 1's
first 20 us at fixed 10 ns steps and about a fifth off the whole present deck, but it lost two
operating points in sentrim's header (section 7), so the deck keeps Sparse 1.3. The study's runs
N2 to N6 ran on KLU; its figures and Sparse's agree within 1e-7 at ss_rhigh, -40 C (run N1).

A first candidate with 1 us loose steps in runs 1 and 3 damped the slow settling tail, whose time
constant is about 2.6 us: 10 us into the zero-state run the output read 1.062 of I_op against
1.071 for the 10 ns bench, and settle_zero_pct 0.62 % against 0.75 % (run N2). At 200 ns it read
0.75 %, and 400 ns holds within the tolerances below. The settling measure now interpolates its
window's first value at the window's start, since between loose steps the first point after the
start reads a decaying error up to one step late, and low.

The study, every run on the extracted layout of the committed netlist. Tolerances: t90 within
0.1 us or 3 %, whichever is larger, settling within 0.5 % points, rail excursion within 10 mV.

| run | what | points | largest difference | verdicts |
|---|---|---|---|---|
| N3 | every spacing and loose step halved | ss_rhigh and sf, -40 C, 1.1 V; ff_rlow, 85 C, 1.4 V; ss_rhigh, -40 C, 1.2 V | t90 0.0016 us, settle 0.020 % points, rail 0.07 mV, 1 ms ramp's peak 0.002 % of I_op | equal |
| N3r | the 10 ns bench | the same four points | t90 0.0039 us, settle 0.018 % points, rail 0 mV | equal |
| N4, N4r | the 10 ns bench | the rows' 27 points | t90 0.0018 us, settle 0.029 % points, rail 0.0001 mV, peak 0.0013 % of I_op | equal |
| N5 | the bench alone | 378: 9 corners, VDD 1.1 to 1.4 V by 0.05 V, -40 to 85 C by 25 C | | every start-up row met at every point |
| N6 | halved, and the 10 ns bench | ss_rhigh, -40 C, 1.4 V, the grid's largest peak | t90 0.0014 us, settle 0.017 % points, rail 0 mV; peak 0.47 and 0.78 % of I_op | equal |

On the grid (run N5) t90_ramp1us_us reads at most 7.23 us (sf, -40 C, 1.1 V), inside the forced
window, t90_ramp1ms_us 0 everywhere, t90_zero_us at most 0.83 us (ss_rlow, -40 C, 1.1 V), the
settling at most 4.03 % (ff_rhigh, 85 C, 1.4 V) and the rail excursion at most 38.7 mV
(ff_rhigh, 10 C, 1.35 V). One point took 29 s on average with eight runs on eight cores. This is
also the grid of supply and temperature for the start-up rows with MSTP, which run G14 left open.

The 1 ms run's t90 reads 0 at every row point, so it tests nothing of that run. The post script
also prints peak_ramp1ms_pct, the largest output over its I_op during the 1 ms ramp, which no
row reads. It reads 100.01 to 100.11 % at the rows' 27 points (run N4), equal within 0.002 % of
I_op when the steps are halved. On the grid it reaches 107.33 % at ss_rhigh, -40 C, 1.4 V, a
spike at the moment the core turns on (0.89 V on the ramp, codes 16 and 31). There the bench
reads it low: 107.80 % with the steps halved and 108.11 % with the 10 ns bench (run N6), 0.78 %
of I_op apart, while t90, settling and rail excursion agree within 0.001 us, 0.02 % points and
0 mV. Halving the second pass's spacing to 50 ns would cost about 45 % more timepoints a point,
and no row reads the peak, so we left it. We kept codes 0, 16 and 31 in every run; no 32-code
start-up run was made.

### 6.2 Restart after a power-down

A duty-cycled receiver turns its supply off and on, and the start-up rows name no least off
time. The bench `benches/restart.sp` starts from the normal state at VDD, lets the supply fall
to 0 V in 1 or 10 us, holds it off for 1 or 20 us and ramps it back in 1 us, at codes 0, 16 and
31. `benches/restart_post.py` prints t90 from the second ramp's end, the settling from 20 us
after it and the rail excursion from the ramp's end on. While the supply is off, nets that kept
charge stand above it, as they would in silicon, so the excursion is not read there. A run that
does not sit within 1 % of I_op before the fall fails. The project rows startup_restart,
startup_restart_low_supply (1.1 V, -40 C, ss_rhigh and sf), startup_settle_restart and
restart_rail_excursion read it.

When the supply falls, ncas falls with it and turns MDC off, so nd keeps about 0.35 V, its
only path to VSS cut. At sf, -40 C the outputs' diode carries 3 % of I_op at that voltage, and
MSN with MSN2 outpulls MPU there, so the sense let go within a microsecond of the ramp. The
core then climbed on its own loop through the large gate capacitance of pg. The power-up hold
(section 1) holds sn high after every rise of VDD whatever the gate nets kept, and MSTP and the
natives drive the core up as they do after the first ramp.

| run | netlist | points | t90, worst |
|---|---|---|---|
| SU0 | before the hold, extracted | sf, -40 C, 1.2 V | 38.53 us (fall 10 us, off 1 us) |
| SU0 | before the hold, extracted | sf and ss_rhigh, -40 C, 1.1 V | 87.03 us at sf, 38.32 us at ss_rhigh |
| SU1 | the hold, its cap 8/8 um, on the sizes of run RF11, schematic, an own deck with the same supply | 9 corners at -40, 27 and 85 C and the two 1.1 V points, codes 0 and 31, the first ramp, the zero state and four power-downs | 2.78 us (sf, 85 C, fall 10 us, off 1 us) |

SU1 also ran falls of 100 us, offs of 20 us and both at 1.1 V: at most 0.81 us. Before the hold
the same deck read 25.86 us at sf, -40 C, 1.2 V and 62.45 us at 1.1 V (run SU0s).

On the extracted layout a cap MCH of 8/8 um was too small. After a 10 us fall at sf, -40 C,
1.1 V, MPH's overdrive lost to MSN and MSN2 half a microsecond into the ramp, before the core
ran, and t90 read 35.98 us (run SU2a). At 8/18 um the hold lasts longer, and the sign-off run
SU2 reads startup_restart at most 0.296 us (ss_rlow, -40 C) over its 27 points and
startup_restart_low_supply at most 0.522 us (ss_rhigh), with the settling at most 5.45 %
(ff_rhigh, 85 C) and no gate net outside the rails after the ramp.

Time steps. The deck forces a breakpoint every 100 ns through the fall and the off time and every
40 ns over 6 us from the ramp's start, under a loose maximum of 400 ns, as the start-up bench's
first run does. With every spacing and the loose step halved, on the extracted layout at the
rows' 27 points and the two 1.1 V points, t90 moved by 0.0019 us at most and the settling by
0.045 % points, and the rail excursion read 0 mV in both, inside the tolerances of section 6.1
(run SU3).

## 7. Two model libraries

signoff's corner headers come from the kit's combined library; sentrim's from its ngspice
library (`src/sentrim/ngspice.py`), section by section as sky130.lib.spice writes them, with the
crossings of MOS and resistor corners composed from the same folder's corner and r+c files. The
tables and the sizing model use the ngspice library too. The two differ in three ways that
matter here.

1. The resistor's temperature coefficient. In the combined library the body of res_xhigh_po is a
   voltage-dependent expression whose model card tc1 ngspice 45 drops: 1 uA through 0.35/15.9 um
   reads 117.058, 117.064 and 117.048 mV at -40, 27 and 85 C (tt, run T1); the ngspice library
   reads 129.99, 117.07 and 108.15 mV. The two agree within 0.4 % at 27 C (tests/test_ngspice.py).
2. Magic extracts the core resistor as a fixed-width cell, now res_xhigh_po_1p41. The ngspice
   library maps such cells onto another model, res_xhigh_po__base, which read 22 % low at
   0.35 um (run P0). sentrim maps the cell back to res_xhigh_po at its width.
3. Narrow devices. At W 0.42 um the two libraries differ in VGS by up to 70 mV (run P2), which
   is why MBN2 is two devices of 1 um or more, and why MBP1 is now 1 um wide.

signoff's temperature rows miss the resistor's drift, so a 'tool:' row on signoff/pending names
it, and `sentrim corners` with the ngspice library stands in for the temperature rows on the
extracted netlist.

Run C10: `sentrim corners --corners tt,ff,ss,fs,sf,ss_rhigh,ss_rlow,ff_rhigh,ff_rlow --temps -40,27,85 --netlist extracted`
on the committed netlist with the trim bench and the benches gmr and tc holding the trimmed code
(results/corners.json). Side by side with signoff's run J6 at the same points:

| row | limit | signoff, combined library (J6) | sentrim, ngspice library (C10) |
|---|---|---|---|
| supply_current_all (stretch) | <= 5 uA | 4.520 uA, ff_rlow, 85 C | 4.938 uA, ss_rlow, 85 C |
| trimmed_output | 0.97 to 1.03 uA | 0.9942 to 1.0102 uA | 0.9902 to 1.0074 uA |
| trim_agree | 0 | 0 at 9 corners | 0 at 9 corners |
| dnl | <= 0.5 LSB | 0.0131 LSB, ss_rhigh, 27 C | 0.0059 LSB, fs, -40 C |
| line_sensitivity | <= 8 %/V | 1.550 %/V, sf, -40 C | 1.665 %/V, sf, -40 C |
| startup_ramp_1us | <= 20 us | 2.58 us, sf, -40 C | 2.30 us, ss_rhigh, -40 C |
| startup_ramp_1ms | <= 20 us | 0 us | 0 us |
| startup_zero_state | <= 20 us | 0.57 us, ss_rlow, -40 C | 0.69 us, ss_rlow, -40 C |
| startup_settle_* (project) | <= 10 % | 3.87 %, ff_rhigh, 85 C | 4.62 %, fs, 27 C |
| startup_rail_excursion (project) | <= 200 mV | 38.1 mV, sf, 85 C | 36.6 mV, ff_rhigh, 27 C |
| startup_zero_forced (project) | <= 10 % | 0.0070 %, ff_rhigh, 85 C | 0.0054 %, ff_rhigh, 85 C |
| gm_r_drift (project), trimmed code | <= 5 % | 3.42 %, ff_rhigh | 4.69 %, ff_rhigh |
| tc (stretch), trimmed code | <= 1000 ppm/C | 2641 ppm/C, ss_rlow | 4519 ppm/C, ss_rlow |

Every binding row C10 judges is met; the row on the start-up at 1.1 V is left to signoff, since
`sentrim corners` runs each corner at its own supply. The resistor's drift shows most in the
supply, 4.938 uA at ss_rlow, 85 C against the stretch row's 5 uA, in gm_r_drift, 4.69 % against
3.42 % without it, and in tc (section 13.6). Run C9, at -40 and 85 C before the trim search, read
the same supply and 3.99 % for gm_r_drift at code 16.

A first run of C9 with the start-up bench on KLU lost the operating point at ss and ss_rlow,
-40 C. Dynamic and true gmin stepping and source stepping failed there, and only ngspice's
transient operating point found a solution, which sentrim counts as a void run. With Sparse 1.3
the same decks converged by dynamic gmin stepping, and their figures agree with KLU's within
1e-7 at ss_rhigh, -40 C (run N1). So the deck keeps Sparse 1.3.

## 8. False DC solutions of the resistor (finding K2)

With the core's resistor inside the loop, ngspice took dynamic gmin stepping at nearly every
point of a DC sweep of VDD, in both libraries; with R1 replaced by a plain resistor it took
none. At a few points the stepping ended on a false root of res_xhigh_po's voltage-dependent
body, with nr near 3.7e8 V and the outputs near 30 pA. The line figure then read 332 to 334 %/V
at points of a 27-point run of a K = 8 cut (run E9, ff_rlow, 85 C) and of the supply and temperature
grid (ff, 10 C, run G6), and line_stages read 4629 %/V at tt, 85 C (run L2), while the rows' own
points passed. One of 40 mismatch samples of an operating point landed there too (run E5).

The line and line_stages benches now ramp VDD from 1.1 to 1.4 V over 300 ms in a transient
with 3 ms steps, after the operating point at 1.2 V; a transient point that does not converge
cuts its step instead of stepping gmin. At 1 V/s the gate charge moves no output by 1e-5. The
failing point of run G6 reads 0.54 %/V on the new bench. Fixed gmin steps
(`.options gminsteps=100`) were tried first and rejected: they cleared the sweeps but the
start-up bench's operating point then failed at tt, 27 C and went on with the failed iterate.
sentrim now fails a run whose DC solution missed every fallback ("source stepping failed"). That
caught three more cases of the start-up bench's operating point on the extracted layout in the
ngspice library, each with its last iterate within 1e-4 of the solution: at ss_rlow, -40 C with
nodesets on all five gate nets (run C4), at ss_rhigh and ss_rlow, -40 C with nodesets on ng and
pg and the sense pair at 2/4 um (run C5), and at ss_rhigh, -40 C on the final layout (run C7).
Nodesets alone did not cure it: which point failed moved with the set and the layout. Every bench
now sets `.options rshunt=1e12`, 1e12 ohm from every node to ground, 1 pA a volt against
branches of 0.5 uA; the operating point then converged at all 27 points, and the line bench met
1.36 %/V at worst (run O3). The nodesets stay on ng and pg.

The same body found false roots far sooner with R1 cut into eight segments of 20.68 um, a few
hundred volts across a segment, and that version was dropped (section 11, runs Z4 and AR4).
On the two-column layout with R1 whole, code 12 of the dac bench at sf, -40 C still landed on
a false root, nr at 9.6e7 V with every gate net inside the rails (runs AR6 and AR8). The layout
now labels nr, the dac and trim benches record it at every code, and their posts fail a table
with nr more than 0.2 V outside the rails. A point that lands there is solved again, first with
itl1 at 1000, then with gmin at 1e-15, and that code then met (run AR9).

We now solve every DC point through one control block, `benches/solve_op.inc`, which each deck
includes where it used to write `op`: supply, line, match, psrr, dac, trim, the start-up bench's
I_op, and the characterisation benches headroom, line_stages, startup_budget, untrimmed and
sense_sweep. It starts each point from ngspice's default itl1 and gmin. Where nr lies more than
0.2 V outside the rails it solves again with itl1 at 1000, then with gmin at 1e-15, and keeps the
options that solved it for the rest of the point, since a later ac or tran solves its own
operating point. A point still outside after both ends the run with an error line naming nr,
which voids it in signoff and in sentrim alike. The line bench's ramp and the tc bench's
temperature sweep fail the same way where nr leaves the rails, through `benches/nr_rails.inc`. The posts of dac, trim, match and start-up bound nr by the supply the run
was given, not by a column of their own table, and a table whose vdd column strays more than
1 mV from that supply fails as garbled. tests/test_dac.py repeats run AR9 on a fresh layout: code
12 at sf, -40 C lands at nr 9.59e7 V, is solved again twice and reads 0.78074 uA with nr at
0.1005 V, between codes 11 and 13 (run FR2). On the refined sizes (section 2.4) the same point lands
on no false root, so the test's check that the guard fires there stands as an expected failure,
and tests/test_session.py plants one in a small deck of its own. At tt and at -40, 27 and 85 C every bench printed
the same figures with the include as without it (run FR1). The guard found one more false root
that no row had seen. At sf, -40 C and 1.1 V the start-up bench's I_op at code 31 lay at nr
9.59e7 V, so the settling figures of that point read 14429 % on the layout before the guard
(run FR3). Only the 1 us ramp's t90 is a row there, and it read 3.11 us, so the sign-off passed.
With the guard the same point reads 3.16 us and settles within 0.13 % (run GR1).

## 9. Supply current

| corner | idd_ua | run |
|---|---|---|
| tt, 27 C, code 31, refined sizes (binding, limit 5 uA, goal 2.5 uA) | 2.183 | RF12, extracted layout |
| largest of 9 corners x 3 temperatures, refined sizes (stretch) | 3.323 at ff_rlow, 85 C | RF12 |
| tt, 27 C (binding, limit 5 uA, goal 2.5 uA) | 2.728 | S10, extracted layout |
| largest of 9 corners x 3 temperatures (stretch) | 4.006 at ff_rlow, 85 C | S10 |
| largest on the grid of 9 corners, VDD 1.1 to 1.4 V, -40 to 85 C | 4.484 at ff_rlow, 85 C, 1.4 V (3.536 at tt, 85 C, 1.4 V) | G10 |
| largest of 9 corners at -40, 27 and 85 C, ngspice library | 4.938 at ss_rlow, 85 C | C10 |

The current at tt, 27 C splits into the core (two branches of 0.496 uA), the diode (0.99 uA), the
ncas bias (0.50 uA, MBP2 at M3's W/L, section 2) and the pcas bias (0.22 uA), as ngspice reads
them in run Z3. The equations' sizes missed the goal of 2.5 uA, as MBP2's branch was raised
from half to all of M3's W/L so that ncas reaches the margin balance at sf, -40 C, 1.1 V. The
refinement (section 2.4) meets it, and the rows above the first two are the equations' sizes.

## 10. Untrimmed output current at 27 C

Run X9: `signoff sim signoff/bias_core.toml untrimmed --schematic --samples 0` (9 corners, 27 C,
1.2 V, code 16), the mean of the 8 outputs in uA:

| tt | ff | ss | fs | sf | ss_rhigh | ss_rlow | ff_rhigh | ff_rlow |
|---|---|---|---|---|---|---|---|---|
| 1.038 | 1.049 | 1.026 | 1.054 | 1.020 | 0.862 | 1.263 | 0.884 | 1.288 |

The spread, -17 % to +24 % around tt, is the resistor's. In signoff's combined library it is
narrower at ff_rhigh than in the kit's ngspice library, where code 16 reads 0.850 uA against
1.039 uA at tt (run X6). The trim DAC covers the wider of the two, widened by 3 sigma
(section 13.1). Before the DAC, with the fixed mirror, run H9 read IOUT0 0.990 uA at tt, 0.824
uA at ff_rhigh and 1.234 uA at ss_rlow.

## 11. Layout

`make design` draws the layout from the netlist and the plan `layout/bias_core_plan.toml`. The
kit's generators in Magic draw every device; the writer adds wires, vias, the arrays' guard rings
and the tap strips that join their rows to the ring, the n-wells and the labels. The block stands
in two columns with a band of metal3 tracks above them.

| column | rows from the bottom |
|---|---|
| 0 | the sinks array: four rows of nine sink and diode fingers and the row of their 18 cascodes in one p-tap ring; the core array: M2's sixteen fingers in rows of 6, 4 and 6 with M1 in the middle of the middle row, in a p-tap ring |
| 1 | the DAC array: eight rows of four units between two rows of dummies in one n-tap ring in one n-well; the 31 switches with the inverters' PMOS in two rows; one row of the core's PMOS, the DAC's base and cascodes, the trim inverters' NMOS, the core's cascodes, the bias, sense and pull-down devices and the two natives; the core resistor drawn straight |

A device of the sinks array sits in the same place in its first and fourth rows and in the
mirrored place in the second and third, so that its four fingers share one centroid in x and y,
and the diode takes the middle of every row. Each DAC unit is its A and B devices side by side.
The grid is point-symmetric by device: bit 4 fills rows 1, 2, 7 and 8, bit 3 rows 3 and 6, bits
2 and 1 take opposite slots of rows 4 and 5, bit 0's A and B sit in the two half slots about the
centre with dummies in the other two, and rows 5 to 8 run B before A. Every row of an array ends
in a dummy of its own cell, all terminals of a dummy on its body's rail.

Each row owns a channel of metal3 tracks above it. Nets whose spans do not overlap share a track.
Within an array the channels of each mirrored pair of rows take the larger count, so the rows
stand symmetric about the array's middle. A net in two channels of a column runs on a metal4
spine over the column, at the free place nearest the middle of its terminals, and a net in both
columns also takes a track of the band, which its spines reach. The band lies above the columns,
so no spine crosses an array on its way to it. Every port and the gate nets ng, pg, ncas, pcas and
nd are labelled on their spines. Magic writes the abstract from the same layout, each port's pin
on metal3 and metal4 and one obstruction on each metal layer (`lef write -hide`), committed as
views/bias_core.lef. The xschem symbol, views/bias_core.sym, comes from the netlist's port order.
It is a primitive to xschem, which writes the instance line and leaves the subcircuit to the
netlist.

![bias_core layout](bias_core_layout.png)

The picture is written by `make layout-png` (scripts/layout_png.py, KLayout with the kit's layer
colours, wells to metal4) from the layout of run AR6.

| layout | size | area by signoff's bounding box | run |
|---|---|---|---|
| sinks in one row of 36, every row across the block | 551.4 um x 185.5 um | 102370 um2 | X5 |
| sinks in two rows of 18 joined by a p-tap strip | 454.8 um x 202.2 um | 92032 um2 | L1 |
| two columns, the arrays in two dimensions, shared tracks | 365.9 um x 144.3 um | 52801 um2 | AR6, LA1 |

`make layout-areas` (scripts/layout_areas.py) measures the layout in its GDS (run LA1). The
netlist's 195 transistors hold 4996 um2 of gate, poly over diffusion, equal to their W L sums and
9.5 % of the block. The 52 dummies hold 1664 um2 more, and R1's body between its contacts
233.6 um2. The devices' own boxes with the arrays' rings and strips cover 12379 um2, of which
the dummies' boxes are 2713 um2. The three layouts are the three recorded attempts at the stretch
limit of 20000 um2, which stays unmet on signoff/pending. What is left is routing. The channels,
one track for each net that a row's terminals reach, take most of the block outside those
12379 um2. The DAC's rows are 2.5 um tall at a
pitch of 7.9 to 9.5 um, and the sinks' cascode row needs 19 tracks. Column 0 ends about 34 um
below column 1, and nothing of the small rows fits beside the core array without sending more
nets through the band.

Trials on the way, each built and measured by its bounding box (run AR1): the DAC in eight rows
without dummy rows and with the channels as they fell gave 45600 um2, but its bits 4 and 3 then
stood 0.8 um off the others' pitch, and a fresh review asked for the dummy rows and a symmetric
pitch. Uniform pitch in every array gave 54206 um2 (run AR3), the mirrored pitch 50660 um2 with
R1 in eight segments (run AR5).

R1 in eight series segments of 20.68 um, the count a key of the design spec, was built and
dropped. The resistor's body has a voltage term that turns negative at a few hundred volts across
a short segment, and ngspice found false DC solutions there. The mismatch sample 3 of `sentrim
size` read a mean output of 21.6 uA with nr1 at 268 V and pg at -0.67 V (run Z4), and on the
extracted layout the trim bench read pg at -0.706 V at sf, code 23, and at ss_rlow, sample 11,
code 12, the dac bench a DNL of 1631 LSB at ff_rhigh, -40 C, and the supply 123 uA at ff_rlow,
-40 C (run AR4), with nodesets on all eight taps. The design spec keeps `resistor_segments = 1`,
and the resistor is drawn straight, 171.4 um long, in a row of its own. Its segments stay on
signoff/pending. With the earlier layouts, folded into two rows without a strip, the sinks' upper
row lay more than 15 um from any p-tap and DRC failed rule LU.2 at 34 places (runs S5 to S8).
Resistor sizes are compared by signoff's LVS (run V1 of the first cut).

A fresh review read the proposal before it was built. It found the DAC's A devices half a slot
left of centre and the B devices half a slot right, so rows 5 to 8 now run B before A and the
centroid check holds each bit's A and B halves on their own as well. It found the rows of bits 4
and 3 off the others' pitch, now mended by the mirrored channel counts rather than its uniform
pitch, which cost 3546 um2 more (runs AR3 and AR5). It asked for dummy rows above and below the
DAC, now built, and for spines kept off the matched arrays. The band above the columns keeps the
spines of other nets off the arrays below it, but each array's own nets still run their spines
over it, the sinks' near the diode's column. That is open.

## 12. Results on the extracted layout

Run SU2 is the whole `signoff run` after the power-up hold (section 6.2), on the sizes that 110
evaluations of the refinement reach with the hold in its decks (run RF15). The hold moved the
optimiser's path, so the supply current rose from 2.183 to 2.598 uA. SU2 met every binding and
project row. Four of its five faults were caught: mirror_finger -15.29 % on matching_out3,
res_half_length 2.509 uA on trimmed_output at ss_rlow, no_hold 84.87 us on
startup_restart_low_supply at sf, and no_startup 200 us at all 27 points. no_pulldown read at
most 15.61 us, inside its row, since the hold now keeps the natives on; it stands on
signoff/pending, and SU2's verdict read SIGNOFF FAIL before that row was listed.

Run RF12 is the whole `signoff run` on the refined sizes (section 2.4) and their layout. Verdict
SIGNOFF PASS, with every binding and project row met and the four faults caught:
mirror_finger -15.14 % on matching_out3, res_half_length 2.501 uA on trimmed_output at ss_rlow,
no_pulldown 27.12 us at ss_rhigh, -40 C, 1.1 V (7.1 us past its limit, where GR1's was 0.59 us),
and no_startup 200 us at all 27 points. Before is the equations' sizes on the same two-column layout. The overshoot is the
largest output's peak over its I_op in the start-up bench's post, which no row reads. Run RF10,
on RF9's sizes from 150 evaluations, read the same within 0.01 uA and 0.1 %/V and passed too,
but for dnl_mc at 0.229 LSB, which moves with the mismatch draws of each netlist.

| figure | before | run | after, refined | run | with the power-up hold | run |
|---|---|---|---|---|---|---|
| supply_current at tt, 27 C, code 31 | 3.090 uA | K4 | 2.183 uA | RF12 | 2.598 uA | SU2 |
| supply_current_all (stretch), worst | 4.520 uA, ff_rlow, 85 C | K4 | 3.323 uA, ff_rlow, 85 C | RF12 | 3.915 uA, ff_rlow, 85 C | SU2 |
| line_sensitivity, worst | 1.550 %/V, sf, -40 C | GR1 | 1.910 %/V, sf, -40 C | RF12 | 1.411 %/V, sf, -40 C | SU2 |
| dnl, worst | 0.0159 LSB | GR1 | 0.0126 LSB, ss_rhigh, 85 C | RF12 | 0.0255 LSB, ss_rlow, -40 C | SU2 |
| dnl_mc, worst of 40 | 0.174 LSB | GR1 | 0.147 LSB | RF12 | 0.233 LSB | SU2 |
| matching_out0 to out7, mean +- 3 sigma, worst | -2.37 % | GR1 | +2.82 % (out1) | RF12 | -2.74 % (out2) | SU2 |
| startup_ramp_1us, worst t90 | 1.60 us, sf, -40 C | GR1 | 1.94 us, sf, -40 C | RF12 | 0.447 us, ss_rlow, -40 C | SU2 |
| startup_ramp_1us_low_supply (project) | 3.34 us | GR1 | 3.56 us, sf | RF12 | 0.743 us, ss_rhigh | SU2 |
| startup_restart (project), worst t90 | | | | | 0.296 us, ss_rlow, -40 C | SU2 |
| startup_restart_low_supply (project) | | | | | 0.522 us, ss_rhigh | SU2 |
| startup_settle_zero (project), worst | 3.87 % | K4 | 8.47 %, ff_rhigh, 85 C | RF12 | 5.40 %, ff_rhigh, 85 C | SU2 |
| overshoot over I_op, worst of the start-up grid | 1409 %, ff_rhigh, 85 C, 1.4 V (another grid) | B10 | 2379 %, ff_rhigh, -40 C | RF12 | 2274 %, ff_rhigh, -40 C | SU2 |
| gm_r_drift (project), combined library | 3.42 %, ff_rhigh | K4 | 2.83 %, ff_rhigh | RF12 | 2.79 %, ff_rhigh | SU2 |
| psrr at 1 MHz and trim code 16 (stretch), worst | 8.24 dB, ff_rhigh | GR1 | 8.53 dB, ff_rhigh | RF12 | 8.29 dB, ff_rhigh | SU2 |
| block area (stretch) | 52801 um2 | LA1 | 58559 um2, 405.8 x 144.3 um | LA3 | 60059 um2, 407.1 x 147.5 um | SU2 |

The supply fell by 0.91 uA, as the refinement runs the core at about 0.38 uA a branch by the equations and MBP2's
branch at 0.20 uA. The settling after the zero state's release now uses most of its 10 % at
ff_rhigh, 85 C, and the overshoot grew, which review finding M3 keeps open. R1 at 227.4 um is
longer than the DAC's column and reaches over the sinks' column, so the block grew by 11 %.

Run GR1 is the whole `signoff run` after the sizing's split into modules and the false-root
guard in every bench, on the committed netlist and the two-column layout. Verdict SIGNOFF PASS,
every binding and project row met and the four faults caught. The guard solved two points
again, both at sf, -40 C: code 12 of the dac bench, and the start-up bench's I_op at code 31 and
1.1 V, whose first solution lay at nr 9.59e7 V. Its worst figures where they differ from K4's
table below:

| row | worst | where |
|---|---|---|
| dnl | 0.0159 LSB | ff_rlow, 85 C |
| dnl_mc | 0.174 LSB | tt, sample 35 |
| line_sensitivity | 1.550 %/V | sf, -40 C |
| startup_ramp_1us | 1.60 us | sf, -40 C |
| startup_zero_state | 0.469 us | ss_rlow, 85 C |
| matching_out0 to matching_out7, mean +- 3 sigma | -2.37 % | out3 |
| startup_ramp_1us_low_supply (project) | 3.34 us | sf |
| startup_rail_excursion (project) | 49.6 mV | ff_rhigh, 27 C |
| trimmed_mean_mc_ends (project) | 0.9878 uA | ss_rlow, sample 11 |
| psrr (stretch) | 8.24 dB, missed | ff_rhigh |
| area (stretch) | 52801 um2, missed | |

The faults read mirror_finger -15.09 % on matching_out3, res_half_length 2.385 uA on
trimmed_output, no_pulldown 20.59 us at ss_rhigh, -40 C, 1.1 V, 0.59 us past its row's limit,
and no_startup 200 us at all 27 points.

Run K4, the whole `signoff run` on the committed netlist with the trim search and the match
bench, extracted layout (Magic, parasitics "c"), 9 corners, the T rows at -40, 27 and 85 C,
combined library. Verdict SIGNOFF PASS: every binding row met and the four planted faults
caught. What stays open is on signoff/pending, the stretch rows area, tc and psrr among it.

| row | limit | worst | where |
|---|---|---|---|
| supply_current, largest of 32 codes | <= 5 uA | 3.090 uA | tt, 27 C |
| trimmed_output | 0.97 to 1.03 uA | 1.0102 uA (lowest 0.9942 uA) | fs (ss_rlow) |
| trim_agree, trim_agree_mc | 0 | 0 | every corner and sample |
| dac_monotonic, dac_monotonic_mc | >= 31 | 31 | every point and sample |
| dnl | <= 0.5 LSB | 0.0131 LSB | ss_rhigh, 27 C |
| dnl_mc | <= 0.5 LSB | 0.175 LSB | tt, sample 21 |
| line_sensitivity, code 16 | <= 8 %/V | 1.550 %/V | sf, -40 C |
| startup_ramp_1us, codes 0, 16, 31 | <= 20 us | 2.58 us | sf, -40 C |
| startup_ramp_1ms | <= 20 us | 0 us | every point |
| startup_zero_state | <= 20 us | 0.57 us | ss_rlow, -40 C |
| matching_out0 to matching_out7, mean +- 3 sigma | within +-4.5 % | +2.53 % | out6, tt, 40 samples |
| startup_ramp_1us_low_supply (project), 1.1 V, -40 C | <= 20 us | 7.23 us | sf |
| startup_settle_ramp1us (project) | <= 10 % | 3.57 % | ff_rhigh, 85 C |
| startup_settle_ramp1ms (project) | <= 10 % | 0.0013 % | ff, 85 C |
| startup_settle_zero (project) | <= 10 % | 3.87 % | ff_rhigh, 85 C |
| startup_rail_excursion (project) | <= 200 mV | 38.1 mV | sf, 85 C |
| startup_zero_forced (project) | <= 10 % | 0.0070 % | ff_rhigh, 85 C |
| gm_r_drift (project), searched code | <= 5 % | 3.42 % | ff_rhigh |
| trimmed_mean_mc_ends (project) | 0.97 to 1.03 uA | 0.9878 uA | ss_rlow, sample 12 |
| trimmed_mean_mc (stretch) | 0.97 to 1.03 uA | 1.0103 uA | tt, sample 18 |
| supply_current_all (stretch) | <= 5 uA | 4.520 uA | ff_rlow, 85 C |
| tc (stretch) | <= 1000 ppm/C | 2641 ppm/C, missed | ss_rlow |
| area (stretch) | <= 20000 um2 | 102368 um2, missed | |

[[rebuilt]], DRC, LVS, extraction and the lock check passed. The faults: res_half_length read
1.487 to 2.385 uA at the searched code, no_startup 200 us at all 27 points, no_pulldown 22.01 us
at ss_rhigh, and mirror_finger -14.98 % on matching_out3. Run Y2 on d1bf5ad, before the trim
search, read the rows it had alike.

Run L1, the same on the sinks folded into two rows, met every row and caught the four faults.
It read alike except where the sinks' wiring moved: matching_out0 to matching_out7 at -2.59 %
(out5), dnl 0.0044 LSB (ss_rhigh, -40 C), dnl_mc 0.149 LSB, start-up within 0.01 us, and
mirror_finger -14.70 %. Its [[rebuilt]] item failed, as the worktree it ran in held no `make
size` output, and every other check passed.

Run S12, on the DAC before MSTP, read startup_ramp_1us 14.98 us and startup_zero_state 11.17 us
at ss_rhigh, -40 C, and settling up to 6.39 %; its fault no_startup ran out of its 60 minutes
with runs G12 and G13 on the machine, so S12's verdict was SIGNOFF FAIL. The table below is run
S10, before the DAC.

| row | limit | worst | where |
|---|---|---|---|
| supply_current | <= 5 uA | 2.728 uA | tt, 27 C |
| line_sensitivity | <= 8 %/V | 1.252 %/V | sf, -40 C |
| startup_ramp_1us | <= 20 us | 6.53 us | ss_rhigh, -40 C |
| startup_ramp_1ms | <= 20 us | 0 us | every point |
| startup_zero_state | <= 20 us | 4.12 us | ss_rhigh, -40 C |
| startup_settle_ramp1us, _ramp1ms, _zero (project) | <= 10 % | 0.0012 % | ff, 85 C |
| startup_rail_excursion (project) | <= 200 mV | 43.0 mV | ff_rlow, 85 C |
| startup_zero_forced (project) | <= 10 % | 0.0050 % | ff_rhigh, 85 C |
| gm_r_drift (project) | <= 5 % | 2.22 % | fs |
| area (stretch) | <= 20000 um2 | 57212 um2 | missed |
| supply_current_all (stretch) | <= 5 uA | 4.006 uA | ff_rlow, 85 C |

S10's verdict was SIGNOFF OPEN, with gm_r at 27 C from 1.211 (fs) to 1.367, and its fault
no_startup failed startup_zero_state at all 27 points (200 us, the run length).

## 13. Trim DAC

The DAC sets the diode's current, so every output is u (B + code), with u the unit's current
and B the base in units. Each unit is two pfet_01v8_lvt of 1.5/19.95 um in series (MUk_jA from
VDD, MUk_jB to the switch): the kit's combined library, which signoff simulates, models no lvt
device longer than 20.2 um, and a single 1.5/40 um unit stopped every signoff run. Bit k's units
share their middle node mk and their drain uk. Each unit has its own switch MSWk_j, 0.42/4 um,
between uk and po, gate tbk. The inverters MIPk and MINk, 0.42/4 um each, turn TRIMk at VDD into
tbk at VSS. The cascodes MOC (gate pcas) hold po about 0.27 V under VDD whatever the code.

Three choices came from runs on the first DAC (run X0, kit's ngspice library, fs, 85 C, 1.4 V):

1. One 1/1 um switch for each bit leaked about 6 nA when off and gave DNL 1.0. Leakage that
   scales with the bit's weight bends no step, so each unit now has its own switch.
2. 1/0.5 um inverters drew about 0.3 uA a bit through the off device. At 0.42/4 um the block
   draws 3.1 uA at tt, 27 C at its largest code.
3. An NMOS pass switch (R18) was not tried again. The PMOS switch sits between the unit and the
   cascode, where its gate sees almost the whole supply.

### 13.1 Range and LSB

`sentrim size` takes the corners' spread from the design spec and widens it by 3 sigma of the
untrimmed mean (2.4 %, run Z3) and by 3 % for the tables' error. I(0) must then reach 1 uA at
ss_rlow and I(31) at ff_rhigh. The spreads are the first sized DAC's output at code 16 over tt,
0.816 at ff_rhigh and 1.273 at ss_rlow (run X1), wider than the fixed mirror's 0.832 and 1.246
(run H9). The equations give an LSB of 21.5 nA and a base of 33 units, and half an LSB at the
widened high corner is 1.47 % of 1 uA.

| figure | tt | ss_rlow | ff_rhigh | run |
|---|---|---|---|---|
| I(0), uA | 0.701 | 0.872 | 0.586 | X2, combined library |
| I(31), uA | 1.352 | 1.628 | 1.163 | X2 |
| LSB, % of 1 uA | 2.10 | 2.44 | 1.86 | X2 |
| I(0), I(31), uA | 0.703, 1.354 | 0.893, 1.720 | 0.577, 1.105 | X6, kit's ngspice library |

A die at ss_rlow 3 sigma high (3 x 2.27 %, run Z3b) reads I(0) = 0.893 x 1.068 = 0.954 uA in
the kit's ngspice library, under 1 uA, and a die at ff_rhigh 3 sigma low reads I(31) = 1.105 x
0.932 = 1.030 uA, over it. So the range covers both corners widened by 3 sigma, by 4.6 % at
ss_rlow and by 3.0 % at ff_rhigh. signoff's samples read a smaller sigma, 1.70 % (run X3).

### 13.2 Unit matching and DNL

The middle step, 15 to 16, swaps 15 units for 16 others, so sigma(DNL) there is sqrt(31) times
the unit's sigma. We budget 0.125 LSB, a unit sigma of 2.25 % at the upper 90 % bound of a
40-sample estimate. The equations size the unit for 1.56 % (the budget over 1.44) at the unit's
gm/ID of 10.1, which needs 59.8 um2 of gate in the two devices.

| figure | value | run |
|---|---|---|
| unit sigma, 40 units at code 16's bias, kit's ngspice library | 1.55 % | Z3b |
| its upper 90 % bound | 1.82 %, within 2.25 % | Z3b |
| sigma of DNL at the middle step, from the bound | 0.102 LSB | Z3b |
| dnl_mc, worst of signoff's 40 samples, tt, 27 C | 0.157 LSB | X2 |
| dnl, worst of 9 corners at -40, 27, 85 C | 0.0049 LSB (fs, 27 C) | X2 |
| dac_monotonic, dac_monotonic_mc | 31 of 31 at every point and sample | X2 |

### 13.3 Headroom, line and supply

The switch drops 16.0 mV at sf, -40 C, 1.1 V at code 31, and the unit keeps 74 mV of VDS - VDSAT
there by the model (reports/model_vs_sim.md). At tt, 27 C and code 16 the line sensitivity splits
into core 0.496, DAC 0.096 and sinks 0.171 %/V, 0.763 %/V in all (run X4), so the DAC uses a
twenty-fifth of its 2.5 %/V share. Over the 9 corners at -40, 27 and 85 C the line bench reads at
most 1.549 %/V (sf, -40 C, run X4). The supply at tt, 27 C is largest at code 31, 3.090 uA (run
X4), within 5 uA and over the 2.5 uA goal; over the 9 corners and 3 temperatures it reaches
4.519 uA (ff_rlow, 85 C).

### 13.4 Found off the rows' grid

The DAC's 32-code sweep in the kit's ngspice library over VDD 1.1, 1.2 and 1.4 V, -40, 27 and
85 C at the 9 corners (run X6) found two things that no row sees.

1. With the sense pair at 4/1 um, the low codes at ff_rhigh and 1.4 V stepped by about half an
   LSB (DNL -0.46 at 27 C, 0.38 to 0.40 at -40 and 85 C). At code 0 nd sits lowest, MSN pulled sn
   less firmly against MPU, and the natives passed a little current: I(0) read 0.631 uA at 1.4 V
   against 0.577 uA at 1.2 V. MSN and MSN2 are now 8/1 um, and the same sweep reads DNL 0.002
   there (run X7). On the schematic, start-up at ss_rhigh, ff_rhigh and sf, -40 and 85 C, 1.1 and
   1.4 V took t90 at most 12.9 us after the 1 us ramp with the wider pair (run X8). A weaker MPU
   (1/8 um) also cured the steps but took 14.1 us there.
2. Some operating points land on a second DC solution with the PMOS side off and the natives
   holding ng up. Run X6 found one code in 864 at 1.2 V (ss_rlow, 27 C, code 9) and one at ss,
   -40 C, 1.1 V; on the committed netlist run X7 found none in 864 at 1.2 V and two at 1.1 V (ss,
   27 C and tt, -40 C). A transient from that state returns to the normal state within 50 us, so
   it is no state of the circuit. A nodeset on pcas moved which point failed. The dac bench would
   read such a code as a falling step and fail its rows, never pass them. signoff's library
   showed none in the 27 points and 40 samples of run X2. Runs X6 and X7 came before MSTP.
   With MSTP a high sn pulls pg down, which should keep the PMOS side from staying off there.
   That is the fresh review's reasoning, and we have not run the sweep again.

### 13.5 The trim search

A die is trimmed once, at 27 C. The search sets TRIM4 first and keeps each bit while the mean of
the eight outputs stays at or below 1.00 uA, then takes the nearer of the code c it ends on and
c + 1, the lower on an exact tie. It reads five codes, or six when it ends at c = 0, since c + 1
is always a trial it turned down. The exhaustive sweep takes the code nearest 1.00 uA of all 32
by the same tie rule. code_diff is the search's code less the sweep's. Both are pure functions in
src/sentrim/trim.py, which `sentrim trim` and the post script of the signoff bench share, so the
code that signoff judges is the code the tool prints.

One ngspice process reads a whole die. benches/trim.sp loads the models and the netlist once and
steps the code by `alter` of the E sources that drive TRIM0 to TRIM4, 33 operating points with
code 0 again at the end. In signoff's trim bench the search then reads its points from that table,
and on silicon it would measure only its five or six. We left `alterparam` and `reset`, the method
the plan names, since a reset loads the circuit again and doubled the time for equal currents (run
J4 below). A run is void when the second reading of code 0 differs from the first by more than a
part in 1e9, which would be another die, or when a gate net lies more than 200 mV outside the
rails at any code.

| one die, 33 points, tt, seed 1, one core | seconds | run |
|---|---|---|
| one process, `alter` | 5.67, of which 2.34 loading and 2.90 the points | J4 |
| one process, `alterparam` and `reset` | 10.92 | J4 |
| a process a point | 90.58 | J4 |
| speed-up of one process, `alter` | 16.0 (14.9 at ss_rhigh, nominal, run J5) | J4 |

The three agree to the eleven digits that the table holds. The plan's goal of 50 is out of reach
by this route. A process a point pays the load 33 times, so the ratio stays below 33 however fast
the points become.

`sentrim trim` now searches as a tester would. It starts one ngspice session for the die
(src/sentrim/session.py), loads the models once, and reads one code at a time. Each point's eight
outputs and nr come back before the search picks its next code, and it may take six points at
most. The 32-code sweep then runs in the same session, and every code the search read must read
the same in the sweep to a part in 1e9. In run TS1, `sentrim trim --target 1.0u --corner ss` on
the schematic, the models loaded in 2.27 s, the search took code 13 after five points (16, 8, 12,
14, 13) in 0.38 s, and the sweep agreed after 32 points in 3.35 s. That is run J7's code and its
1.0075 uA. The command took 17.3 s while other jobs kept all 8 cores busy, 7.0 s in a repeat.
tests/test_trim.py holds the session's code to the table's on one die, tt with seed 11. On that
die the two runs' means differ by up to 2 parts in 1e6 at codes 8, 12 and 15, within the solver's
tolerance, and by less than 1e-10 at the others.

Run J6, the whole `signoff run` on the extracted layout, combined library, 27 C:

| corner | code | I(0), uA | I(31), uA | LSB, % of 1 uA | trimmed mean, uA | residual, LSB |
|---|---|---|---|---|---|---|
| tt | 14 | 0.701 | 1.352 | 2.10 | 0.9956 | -0.21 |
| ff | 14 | 0.700 | 1.376 | 2.18 | 1.0055 | +0.25 |
| ss | 15 | 0.703 | 1.327 | 2.01 | 1.0058 | +0.29 |
| fs | 14 | 0.705 | 1.379 | 2.17 | 1.0102 | +0.47 |
| sf | 15 | 0.698 | 1.321 | 2.01 | 0.9999 | -0.01 |
| ss_rhigh | 24 | 0.588 | 1.119 | 1.71 | 0.9993 | -0.04 |
| ss_rlow | 5 | 0.872 | 1.628 | 2.44 | 0.9942 | -0.24 |
| ff_rhigh | 22 | 0.586 | 1.163 | 1.86 | 0.9956 | -0.24 |
| ff_rlow | 5 | 0.865 | 1.683 | 2.64 | 0.9975 | -0.10 |

| 40 mismatch samples, J6 | codes | trimmed mean, uA | single outputs at that code, uA |
|---|---|---|---|
| tt | 12 to 16 | 0.9898 to 1.0103 | 0.9748 to 1.0221 |
| ff_rhigh | 20 to 25 | 0.9913 to 1.0082 | 0.9777 to 1.0191 |
| ss_rlow | 3 to 7 | 0.9878 to 1.0115 | 0.9766 to 1.0233 |

code_diff read 0 in all 129 runs. trimmed_output holds 0.9942 to 1.0102 uA, and the project row
trimmed_mean_mc_ends holds the mean within 0.9878 to 1.0115 uA at the two ends of the spread. No
sample came within two codes of code 0 or code 31. The residual never passes half an LSB on a
monotonic curve, so the trimmed mean sits within 1.3 % of 1 uA at every corner. A single output
adds its own mismatch on top, up to 2.3 % in these samples, which the matching rows hold.

In the kit's ngspice library (run C10, extracted) the codes move by up to three at the resistor
corners, 21 at ss_rhigh and 25 at ff_rhigh, and trimmed_output reads 0.9902 to 1.0074 uA.
`sentrim trim --target 1.0u --corner ss` picks code 13 on the schematic, 1.0075 uA, where signoff
picks 15 (run J7).

The planted fault res_half_length halves XR1 to 82.85 um. In run J6 its outputs read 1.487 to
2.385 uA at code 0 at all nine corners, far above the range, and trimmed_output failed.

### 13.6 The code held over temperature

The benches gmr and tc first run the trim search at 27 C, one ngspice process, then hold its
code. gmr runs -40, 27 and 85 C in a process each. tc sweeps the temperature from -40 to 85 C in
5 C steps in one process and adds a point at 27 C. At tt and ss_rlow, in both libraries, the
sweep agreed with separate processes at -40, 27 and 85 C to the ten digits printed (run W1), and
every curve rose steadily, so its ends are its extremes.

| corner | code, combined | code, ngspice | gm_r_drift, combined (J6) | gm_r_drift, ngspice (C10) | tc, combined (J6) | tc, ngspice (C10) |
|---|---|---|---|---|---|---|
| tt | 14 | 14 | 2.28 % | 3.48 % | 2442 ppm/C | 4206 ppm/C |
| ff | 14 | 15 | 2.67 % | 3.89 % | 2415 ppm/C | 4251 ppm/C |
| ss | 15 | 13 | 1.94 % | 3.31 % | 2491 ppm/C | 4186 ppm/C |
| fs | 14 | 13 | 3.09 % | 3.70 % | 2473 ppm/C | 4467 ppm/C |
| sf | 15 | 15 | 1.38 % | 3.57 % | 2496 ppm/C | 4023 ppm/C |
| ss_rhigh | 24 | 21 | 2.58 % | 4.67 % | 2390 ppm/C | 3960 ppm/C |
| ss_rlow | 5 | 4 | 0.98 % | 1.26 % | 2641 ppm/C | 4519 ppm/C |
| ff_rhigh | 22 | 25 | 3.42 % | 4.69 % | 2285 ppm/C | 4110 ppm/C |
| ff_rlow | 5 | 6 | 1.56 % | 2.90 % | 2603 ppm/C | 4443 ppm/C |

gm_r_drift holds its 5 % everywhere, with 0.31 % to spare at ff_rhigh in the ngspice library.
The eight outputs agree within a part in 1e9 in tc, so the worst output is any of them. The tc
stretch row misses by 2.3 to 4.5 times. That is the constant-gm design, not a fault. For gm*R
to hold, the current must rise as the mobility falls, and the resistor's own fall in the ngspice
library adds to it. A flat 1.00 uA moves gm*R by 16.6 % (the design review's case 2), so a
current within 1000 ppm/C would still move it by about 11 % in the combined library at tt, by
interpolation between the two. We keep the binding row, and tc stays on signoff/pending as
unmet.

## 14. Matching of the outputs

Each output is four 3.9/11.75 um fingers of nfet_01v8_lvt, mirrored from the diode's four of
3.11/11.75 um (the refinement narrowed the diode, section 2.4), in one row inside the array's p-tap guard ring with a dummy at each end (section 11). The match
bench reads the eight outputs at code 16, each loaded by its diode pfet, and prints for each
dev_k = 100 sqrt(8/7) (I_k / mean of the 8 - 1). The factor undoes the k-th output's own share
of the mean, so a sample's dev_k has one branch's sigma. The rows matching_out0 to
matching_out7 hold mean +- 3 sigma of 40 samples within +-4.5 %, so 1.5 % a branch, offset
included. The measure is `match_devs` and `three_sigma` in src/sentrim/measure.py, which
signoff's post script and `sentrim mc` share. signoff's 3 sigma ends come from the sample sigma
over 40, and ours read the same to 1e-4 % on run K2's dev7_pct (tests/test_match.py).

| 40 samples at tt, 27 C | largest branch sigma | pooled over the 8 | widest end of mean +- 3 sigma | run |
|---|---|---|---|---|
| signoff, combined library, extracted | 0.834 % (out6) | 0.716 % | +2.53 % (out6) | K4 |
| signoff, combined library, schematic | 0.842 % (out6) | 0.731 % | -2.67 % (out7) | K2 |
| sentrim mc, ngspice library, extracted, seeds 11 to 50 | 0.881 % (out2) | 0.806 % | -2.77 % (out2) | K3 |
| sentrim mc, ngspice library, schematic, seeds 11 to 50 | 0.768 % (out5) | 0.718 % | +2.34 % (out3) | K1 |

Both libraries give about half of the 1.5 % a branch that the rows allow. The sizing aimed at
1 % over a factor of 1.44 for the estimate's spread (section 2.3), and the sizing report's own
40 samples read 0.82 %. Extraction adds a little in the ngspice library and nothing in the
combined one, within what 40 samples can tell apart. The two libraries draw different dice
from one seed, so only their statistics compare.

The planted fault mirror_finger draws XMS3_0 at half width, 1.95 um. In run K4 output 3 read a
mean dev of -12.97 % with a sigma of 0.67 %, so mean - 3 sigma = -14.98 %, and matching_out3
failed. The plan expects near 12 %. With current in proportion to width, output 3 would keep
7/8 of its current against a mean of 0.984, and dev3 would read 100 sqrt(8/7) (0.875 / 0.984 -
1) = -11.9 %. The other 1.1 % we have not traced. A narrow finger that carries less than half of
a wide one's current would give it.

`sentrim mc --runs 40 --seed 11` ran the match, dac, untrimmed and trim benches on 40 samples in
284 s on 4 cores (run K1, results/mc.json). Besides the matching rows it read dnl_mc 0.259 LSB at
worst, trim_agree_mc 0 in every sample, trimmed single outputs 0.972 to 1.020 uA, the untrimmed
mean 1.031 uA with a sigma of 0.020 uA, and trim codes 13 to 17.

### 14.1 Layout checks

R/C extraction cannot see a guard ring that is open or a finger off its array's centre, so
src/sentrim/layout/checks.py reads the GDS with KLayout, and `make test` runs it on the layout
of the committed netlist and plan (`make layout-checks` alone). Magic writes each instance's
name as GDS property 61, so the checks find every finger in the GDS itself. Each check runs on
each array of the plan, the sinks, the core pair and the DAC.

1. Guard ring. Tap and local interconnect must each cover the ring's outer 0.17 um band, the
   width of one licon, along all four sides, and a tap strip must lie between each two rows of
   the array and run unbroken from the ring's left side to its right, 0.17 um high from its
   lowest edge. A gap of one contact pitch, 0.34 um, cut in any side or strip fails, in the
   p-tap rings and in the DAC's n-tap ring alike, and so do a missing ring, a missing strip and
   a strip thinned to 0.05 um.
2. Centroids. The fingers of each device of a size (the diode and the sinks, their cascodes, M1
   and M2, the DAC's bits) must share the size's centroid in x and in y within half of a
   finger's extent over the device's finger count, 1.5725 um in x and 0.6025 um in y for the
   sinks. A DAC bit is held as its A and B devices together and, from bit 1 up, each half on its
   own as well, as XMU4A and XMU4B. A finger moved onto another's place shifts its device's
   centroid by a whole pitch over the count, at least twice that, so any misplaced finger fails
   and grid rounding passes.
3. Dummies at both ends of every row that names one, of the row's own cell and within the row's
   spacing of its end devices, and in every dummy slot of the plan by name.

On the committed layout (`make layout-checks` on the code of run AR8) the rings are closed, the
sinks' 146.32 x 61.82 um with 4 strips, the core's 96.78 x 24.69 um with 2 and the DAC's 216.24 x
80.17 um with 9, every device of every size sits 0.000 um from its size's centroid in x and y,
and the 17 rows that name a dummy carry theirs. tests/test_layout_checks.py holds 178 cases, among
them a sink finger swapped within a row and between rows, a bit-4 unit's A swapped with a bit-3
unit's A (XMU4, XMU4A, XMU3 and XMU3A fail, the others hold), M1 swapped with an M2 finger, and
one finger moved just inside and just outside its tolerance in x and in y. Three of its cases
first failed on the reworked checks, a strip thinned to 0.05 um, an end dummy taken out of a row
of dummies, and an empty dummy slot. The checks were mended for all three. The checks read tap
and li, not the contacts or metal1 over them, and do not check a finger's orientation.

## 15. CI budget

CI, `.ci/run`, must finish within 60 minutes on 2 cores; CI's own limit is 120 minutes. Run Y2
is `taskset -c 0,1 bash .ci/run` on a clean clone of d1bf5ad with an empty HOME, the machine
otherwise idle. It passed in 1997 s (33.3 min), SIGNOFF OPEN, with no_startup and no_pulldown
caught. Run Y3, the same on all 8 cores, passed in 943 s (15.7 min). Run Y1, on fa7f873 before
the start-up row at 1.1 V, the fault no_pulldown and the return to Sparse 1.3, ran while run N5
kept six other cores busy. Run Y4 is Y2's command on a clean clone of 077f705, with the trim
bench, gmr and tc on the searched code and the fault res_half_length, while helper runs kept
cores 2 to 7 partly busy. It passed in 2683 s (44.7 min), SIGNOFF OPEN, with res_half_length,
no_startup and no_pulldown caught. Run Y5, the same on 719c6d7 with the match bench and
mirror_finger, passed in 2443 s (40.7 min), SIGNOFF PASS, while run L1 kept cores 2 to 7 busy.
Run Y6 on 9d90207, with the folded sinks and the psrr bench, passed in 2714 s (45.2 min), SIGNOFF
PASS, while a whole signoff run and runs B10 to B13 kept cores 2 to 7 busy. Run Y7 on b9c16f0,
with the LEF, the symbol and the datasheet, the machine otherwise idle, passed in 2636 s
(43.9 min), SIGNOFF PASS: tests 360 s (724 and 5 expected failures), spec 1496 s, faults 491 s.
Run Y8 on 9d3e307, with the sizing split into modules, the deck runner, the judge and the
false-root guard in every DC bench, the machine otherwise idle but for a short test run on two
other cores, passed in 2445 s (40.7 min), SIGNOFF PASS: tests 354 s (1038 and 5 expected
failures), spec 1353 s, faults 481 s. Its tests hold one `signoff sim` of the dac bench at sf,
-40 C on a fresh layout, the repeat of run AR9, 27 s on 2 cores (run TD1).

Run Y9 is the same command on a clean clone of bf73cec, with the refinement in `make size`,
while run RF12 kept the other six cores busy for its first 15 minutes and run Y10 for the rest.
It passed in 3300 s (55.0 min), SIGNOFF PASS: tests 694 s (1147 and 7 expected failures), spec
1519 s, faults 490 s. Its `make size` refined in 351 s, 3.2 s an evaluation, and took about 500 s
in all. The tests had built its eight tables already, for their small refinement, which `make
size` alone builds in about 70 s (run Q2), so it stays within its 10 minutes there. Run Y10, on
1463fda on cores 2 to 7 beside Y9, passed in 1885 s, SIGNOFF PASS, its tests 532 s. The tests
grew by about 340 s over Y8 on the busy machine: two small refinements of 14 evaluations, the
sessions' and the refinement's own tests, and eight more extreme layouts.
Run Y11, the same on 1463fda on cores 2 and 3 with the machine otherwise idle, ran its tests in
601 s and its refinement in 385 s, 3.5 s an evaluation against RF7's 2.85 s, and `make size`
took about 558 s with the tables already built. Built from nothing its tables add about 70 s, so
`make size` alone on a fresh machine would take about 630 s, past its 10 minutes. The count
should come down to about 90; that and a re-run of the sign-off on the sizes it lands on are
not done, and the budget stands on signoff/pending.

| stage | Y9, 2 cores, machine busy | Y8, 2 cores | Y6, 2 cores, machine busy | Y5, 2 cores, machine busy | Y4, 2 cores, machine partly busy | Y2, 2 cores | Y3, 8 cores | Y1, 2 cores, machine busy |
|---|---|---|---|---|---|---|---|---|
| tools, kit, `make venv` | about 60 s | about 17 s | about 17 s | about 17 s | about 17 s | 17 s | 16 s | 14 s |
| `make test` | 694 s, 1147 tests and 7 expected failures | 354 s, 1038 tests and 5 expected failures | 354 s, 691 tests and 5 expected failures | 297 s, 673 tests and 5 expected failures | 375 s, 567 tests and 5 expected failures | 259 s, 484 tests and 5 expected failures | 259 s | 206 s, 363 tests |
| `make size`, 8 tables, the equations, the refinement (from Y9) and the report's 46 runs | about 500 s, the tables built by the tests | about 210 s | about 240 s | about 240 s | about 310 s | 278 s | 173 s | 326 s |
| `make design` | about 4 s | about 4 s | about 4 s | about 4 s | about 4 s | 4 s | 3 s | 3 s |
| signoff: lock, rebuilt, extraction, LVS, DRC | 34 s | 28 s | 25 s | 31 s | 32 s | 23 s | 12 s | 37 s |
| signoff: spec | 1519 s | 1353 s | 1612 s | 1441 s | 1536 s | 978 s | 242 s | 1183 s |
| signoff: faults | 490 s | 481 s | 457 s | 412 s | 411 s | 459 s | 237 s | 595 s |
| all | 3300 s | 2445 s | 2714 s | 2443 s | 2683 s | 1997 s | 943 s | 2329 s |

The logs of Y4 to Y6 and Y8 time only the tests and signoff's checks, so their first rows are the rest
of the total split as in Y2.

`make size` builds its eight device tables in one pool, about 20 s less on 2 cores than the five
pools it used before (run Q2). Of its 258 to 295 s there, the tables took 62 to 76 s, the
equations 137 to 155 s in one Python process and the report's runs 56 to 69 s. We kept the
table grids. Against direct operating points at the off-grid points of tests/test_tables.py and
over the region where the circuit works (run Q1), a VGS step of 50 mV read id_w 2.66 % off, the
fine VDS step at 50 mV 2.13 %, a VSB point dropped 1.8 to 4.2 %, a W line dropped up to 14.8 %;
only the L line at 12 um could go (0.53 %). A thinner grid would also re-size the netlist.

Each bench's runs in the sign-off, with the seconds of one run on 2 busy cores from the times
of its run folder's files (runs Y2 and Y4). A bench's minutes are three times its longest run
in Y1, Y2 or Y4, rounded up, with patience = 1, so one hung run fails within 4 minutes and
leaves CI its verdict. The trim bench keeps 2 minutes, as the dac bench does, whose longest run
doubled on the busy machine of Y1.

| bench | runs in spec | runs in faults | seconds a run, mean and longest | core-seconds in all | longest in Y1 | minutes |
|---|---|---|---|---|---|---|
| startup | 27, 9 corners at -40, 27, 85 C, and 2 at 1.1 V, -40 C | 27, no_startup, and 2, no_pulldown | 29.4 and 35.5 (spec), 33.1 and 51.3 (no_startup), 69.7 and 69.9 (no_pulldown), Y2 | 852, 895 and 139 (Y2) | 71.7 | 4 |
| restart | 29, 9 corners at -40, 27, 85 C, and 2 at 1.1 V, -40 C | 2, no_hold | 36 and 40 (SU2, 8 cores busy) | 1048 (SU2) | | 6 |
| dac | 67, 27 points and 40 samples | 0 | 10.9 and 25.0 (Y2) | 733 (Y2) | 37.8 | 2 |
| supply | 28, tt and the stretch row's 27 points | 0 | 11.0 and 27.0 (Y2) | 307 (Y2) | 44.0 | 3 |
| line | 27 | 0 | 1.0 and 1.3 (Y2) | 26 (Y2) | 2.7 | 1 |
| trim | 129, 9 corners, 40 samples at tt and 40 at each of ff_rhigh and ss_rlow | 9, res_half_length | 6.5 and 18.4 (spec, Y4) | 836 (spec, Y4) | | 2 |
| match | 40 samples at tt | 40, mirror_finger | 0.9 and 1.2 (spec, Y5) | 35 (spec, Y5) | | 1 |
| psrr, an operating point and two ac points | 9 | 0 | 1.0 and 1.7 (Y6) | 9 (Y6) | | 1 |
| gmr, each a search and three temperatures | 9 | 0 | 8.3 and 10.1 (Y4) | 75 (Y4) | | 1 |
| tc, each a search and a temperature sweep | 9 | 0 | 11.9 and 13.4 (Y4) | 107 (Y4) | | 1 |
| headroom, line_stages, startup_budget, untrimmed | none, no row reads them | 0 | 0.6 to 0.8 and 1.2, schematic, `--samples 40` | | | 1 |
| sense_sweep, 32 operating points | none, no row reads it, so `signoff run` skips it | 0 | not timed in CI, run B8 | | | 1 |
| the refinement in `make size`, six `ngspice -p` sessions, no signoff bench | 110 evaluations of 27 points and six resets each | 0 | 2.85 s an evaluation on 2 cores (RF7) | about 630 (RF7) | | none, `make size` itself |

In the fault stage signoff keeps two runs going at once, on 2 cores and on 8 alike: 895
core-seconds of no_startup took 448 s in Y2, and 430 core-seconds took 223 s in Y3. So the
faults do not speed up with more cores, and on 8 cores they take as long as the whole spec stage. no_pulldown's two runs are the slowest of all, about 70 s each,
against 31 and 34 s for the good block at the same points, with as many timepoints (about
21,500 written). We have not looked into why. In Y1 the faulted
copy of no_startup, MSTP kept, still turned on during the ramps at most points and took about as
many timepoints as the good block.

The start-up deck holds 23,832 timepoints a point (section 6.1), against 300,300 in the earlier
bench, whose one point took 302 s alone on a core (run N1) and 650 to 725 s on a busy 8-core
machine. The largest minutes times patience, 4 minutes, plus the rest of CI is far inside
CI's 120 minutes.

Room for the work to come. Y6 leaves 15 minutes of the 60 on a busy machine, and Y5 19. The spec stage
grew by 463 s over Y2, about 1,000 core-seconds of trim, gmr and tc on 2 cores, and the match
bench added 35. The search's cost went down before it went in (section 13.5): one die is 33
operating points in one process, 5.7 s alone on a core, where `reset` between codes took 10.9 s.

## Runs

On 2026-12-21 (the first cut), 2026-12-22 (the sizing and the DAC), 2026-12-22 and 23 (runs N0 to
N7, F1, F2, Q1, Q2 and Y1 to Y3, the CI budget) and 2026-12-23 (runs J1 to J7, W1, C10 and Y4, the
trim search, K1 to K4 and Y5 to Y7, the matching, L1, the folded sinks, PS1, B8 to B13 and DS1, and
SP1, FR1 to FR3, LA1, GR1, TD1 and Y8, the sizing split and the false-root guard), ngspice 45, on
this machine, an 8-core one. signoff's runs use the kit's combined library; runs C2, C8 to C10, D1
to D5, M0, E0 to E11, J4, J5, J7, K1, K3 and Z1 to Z3 the kit's ngspice library through sentrim's
header.

- A1 to A7, B2, P0, P2, T1, V1: the first cut's runs, as listed in the design notes of
  2026-12-21 (git history of this file). Their figures describe the hand-sized netlist.
- B6, H8, H9, L4, M3: the `signoff sim` commands above on the committed netlist. M3 is
  `signoff sim signoff/bias_core.toml untrimmed --schematic --samples 40`.
- C8: the `sentrim corners` command of section 7 on the netlist of the fixed mirror.
- C9: the same at -40 and 85 C on the committed netlist and the present start-up bench, before
  the trim search; a first try with the bench on KLU lost two operating points (section 7).
- J1: `signoff sim signoff/bias_core.toml trim --schematic`, 9 corners and 40 samples at tt.
  J2 and J3: the same with `--corner ff_rhigh --samples 40` and `--corner ss_rlow --samples 40`.
  Every trim row met in all three.
- J4: `make trim-speed` (scripts/trim_speed.py at tt, seed 1, on one core), J5 the same with
  `--corner ss_rhigh --nominal`.
- J6: `signoff run signoff/bias_core.toml` with the trim bench, gmr and tc on the trimmed code and
  res_half_length, extracted layout, 596 s on 8 cores, SIGNOFF OPEN with only the match rows and
  mirror_finger failing.
- J7: `sentrim trim --target 1.0u --corner ss` on the committed netlist.
- W1: benches/tc.py against separate ngspice processes at -40, 27 and 85 C, at tt and ss_rlow,
  in signoff's header and in sentrim's.
- C10: the command of section 7 at -40, 27 and 85 C with the trim, gmr and tc benches,
  results/corners.json, 153 jobs in 241 s on 8 cores.
- D1 to D5: benches/gmr.py through sentrim's header at fs, tt and ff on scratch netlists whose
  core pair was changed and whose resistor was solved again by the sizing model. D1: K = 8,
  6.7/8.1 um (gm/ID 19). D2: K = 8, 6.4/16 um (15.7). D3: K = 8, 4.8/16 um (14.3). D4: K = 16,
  3/9.3 um (14.5), with MBP1 0.42/8 um. D5: K = 16, 2.55/10.55 um (13).
- G6, G7: `signoff sim signoff/bias_core.toml supply --at vdd=1.1,1.15,1.2,1.25,1.3,1.35,1.4 --at temp=-40,-15,10,35,60,85`
  and `signoff sim signoff/bias_core.toml line --at temp=-40,-15,10,35,60,85`, extracted layout.
  G6 ran the K = 8 sizing with the DC-sweep line bench; G7 the sized netlist and the ramp bench,
  MPU 0.42/20 um.
- G8: `signoff sim signoff/bias_core.toml startup --at vdd=1.1,1.15,1.4 --at temp=-15,60`,
  extracted layout, the sized netlist with MPU at 0.42/20 um. G11: the same with
  `--at temp=-40,-15,60` on the committed netlist.
- G10: run G7's two commands on the committed netlist.
- O3: the start-up bench's operating point and the line bench through sentrim's header at the
  9 corners and -40, 27 and 85 C on the committed extracted layout, with and without
  `.options rshunt=1e12`: one failed operating point (ss_rhigh, -40 C) without, none with; line at
  most 1.36 %/V.
- O2: the start-up bench's operating point and the line bench, through sentrim's header, at the
  9 corners and -40, 27 and 85 C on the extracted layout of a scratch copy with the sense pair at
  4/1 um: no failed run with nodesets on ng and pg or on all five gate nets; line at most
  1.36 %/V (sf, -40 C).
- U2: `signoff sim ... line --corner ff_rhigh,ff,ff_rlow,fs,tt --at temp=-40,27,85` and
  `signoff sim ... startup --corner ss_rhigh,ff_rhigh --at temp=-40,85 --at vdd=1.1,1.4` on that
  copy: line at most 1.05 %/V, t90_ramp1us_us at most 9.54 us (ss_rhigh, -40 C, 1.1 V).
- U0: `signoff sim signoff/bias_core.toml startup --corner ss_rhigh,ss,sf --at temp=-40 --at vdd=1.1`,
  extracted layout, MPU 0.42/20 um (18.08 us at ss_rhigh); with `--schematic` 3.62 us; sentrim's
  header 4.39 us (schematic) and 14.55 us (extracted). U1: the first command on scratch copies
  with MPU 1/8, 1/4 and 1/2 um, each laid out and extracted again, with
  `signoff sim ... supply --corner tt,ff_rlow,ss_rlow --at temp=27,85`.
- L2: `signoff sim signoff/bias_core.toml line_stages --schematic --at temp=-40,27,85` on the
  K = 8 sizing with the DC-sweep bench.
- M0: one deck per size with 100 diode-connected devices at 0.5 or 0.25 uA, tt, 27 C, seed 1:
  nfet_01v8_lvt 4/8, 2/4, 2.5/9 and 2.5/4 um; pfet_01v8_lvt 32/8, 8/2 and 16/4 um. The sizing
  report measures the coefficients again at M1's and M3's sizes (5.23 and 11.47 mV um, run Z3).
- S10: `signoff run signoff/bias_core.toml` on the committed netlist, extracted layout.
- E0 to E11: 40 mismatch samples of benches/untrimmed.sp at tt, 27 C, seeds 1 to 40, through
  sentrim's header, and `signoff sim ... untrimmed --schematic --samples 40` (E0s), on scratch
  variants of the first cut (E0): E1 M1 and M2 4/8 um; E2 M3, M4, MO 16/4 um; E3 both; E4 M1 and
  M2 8/16 um; E5 PMOS 32/8 and NMOS 4/8 um; E6 as E5 with K = 8; E7 as E5 with a 1 um wide
  resistor; E8 and E9 K = 8 with a 1 um wide resistor, E9 with sinks of 2.5/9 um; E10 and E11
  the hand-sized forerunners of the equations' design (E11 with small bias devices). Run E5
  found the false operating point of section 8 in one signoff sample.
- Z0: `signoff sim ... startup --schematic` on E10 (9 corners) and E11 (tt, ff_rlow, ss_rhigh),
  -40, 27 and 85 C, on scratch copies.
- Z1: `sentrim size` with an estimate factor of 1.2, K = 8, M1 at gm/ID 17 and a 1 um wide
  resistor (report in build/ only): 2.67 %, 2.85 % and 0.99 % over 40 samples against 2.17 %,
  2.30 % and 0.83 % by the equations.
- Z2: `sentrim size` with the factor of 1.44, K = 8, gm/ID 19, resistor 1.41 um, the netlist of
  runs S4, C2, G6 and L2.
- S4 and C2: runs S10 and C8 on the Z2 netlist (K = 8, one sink row). S4 met every binding row
  and DRC (gm_r_drift 4.54 %); C2 missed gm_r_drift at 7 of 9 corners, up to 7.04 % at fs, which
  led to runs D1 to D5.
- S5 and C3: runs S10 and C8 on the Z3 sizing with MPU at 0.42/20 um, the sense pair at 2/4 um,
  nodesets on five gate nets and the sinks in two rows. Every spec row met in both; S5 failed DRC
  (LU.2). C4: run C8 with MPU at 1/4 um; one failed job (section 8).
- S7 and C5 (S6 was stopped unfinished): MPU at 1/4 um, the sense pair at 2/4 um, nodesets on
  ng and pg, two sink rows. S7
  failed line_sensitivity (256 %/V at ff_rhigh, 85 C), two settle rows and DRC; C5 missed line at
  5 points and lost two start-up operating points.
- S9 and C7: runs S10 and C8 before the benches' rshunt. C7 lost the start-up operating point at
  ss_rhigh, -40 C (section 8). S9 passed DRC and LVS, met every spec row and was stopped during
  its fault runs.
- S8 and C6: the committed netlist with the sinks in two rows. S8 failed DRC (LU.2, 34 places)
  and met every spec row; C6 met every binding row.
- Z2b: `sentrim size` at K = 16 with M1 at gm/ID 14.5 (report in build/ only).
- Z3: `sentrim size specs/bias_1u.toml` before the DAC, the netlist of runs S10 and C8.
- Z3b: `sentrim size specs/bias_1u.toml` with the DAC, the committed netlist and
  reports/model_vs_sim.md.
- X0: 32-code sweeps (alterparam, reset, op per code) through sentrim's header on a hand-drawn
  first DAC (units 1.3/37 um, one 1/1 um switch a bit, 1/0.5 um inverters) at the 9 corners and
  fs, ff_rlow at 85 C, 1.4 V; the same after one 0.42/4 um switch a unit and 0.42/4 um inverters.
- X1: the same sweep at tt, ss_rlow, ff_rhigh, sf and fs, 27 C, on the first DAC that the
  equations sized (single units of 1.4/42.2 um, spreads of run H9), and on two later sizings
  whose units the kit's ngspice library models to L 100 um but the combined library does not.
- X2: `signoff sim signoff/bias_core.toml dac --schematic` (9 corners at -40, 27 and 85 C, and
  40 samples at tt) on the committed netlist.
- X3: `signoff sim signoff/bias_core.toml untrimmed --schematic --samples 40` on the committed
  netlist.
- X4: `signoff sim signoff/bias_core.toml BENCH --schematic` for supply, line, line_stages,
  headroom, startup_budget and gmr on the committed netlist (gm_r_drift at most 3.25 %, fs).
- X5: `signoff run signoff/bias_core.toml --only drc,lvs,pex` on the committed netlist: all
  pass, 551.4 um x 185.5 um.
- Runs X2 to X4 ran on commit e6bd437, whose netlist differs from the committed one in the sense
  pair only (4/1 um). At 1.2 V that moves nothing we print: the dac sweep at tt, 27 C agrees to
  1e-9 (tests/fixtures/dac_tt_codes.txt, written again on the committed netlist).
- X6: the X0 sweep on the netlist of commit e6bd437 (sense pair 4/1 um, otherwise the committed
  one) at the 9 corners, -40, 27 and 85 C, VDD 1.1, 1.2 and
  1.4 V, with nodesets on ng, pg, ncas, nd and pcas, and at 1.2 V without pcas.
- X7: the X6 sweep with nodesets on ng, pg, ncas and nd, on the committed netlist (sense pair
  8/1 um), and the same at ff_rhigh, ff, ff_rlow, fs and ss_rlow, 27 C, 1.4 V with pcas too.
- X8: `signoff sim signoff/bias_core.toml startup --schematic --corner ss_rhigh,ff_rhigh,sf
  --at temp=-40,85 --at vdd=1.1,1.4` on scratch copies with the sense pair at 8/1 um and with
  MPU at 1/8 um. Two of the 24 runs were killed by the machine's memory before the bench saved
  only the post's vectors (ss_rhigh, -40 C, 1.4 V and ff_rhigh, 85 C, 1.4 V).
- X9: `signoff sim signoff/bias_core.toml untrimmed --schematic --samples 0` on the committed
  netlist.
- S12: `signoff run signoff/bias_core.toml` on commit 6a4c27d (the DAC, sense pair 8/1 um,
  before MSTP). Lock, [[rebuilt]], DRC, LVS and extraction passed and every built spec row was
  met. The fault no_startup ran out of its 60 minutes with runs G12 and G13 on the machine, so
  the verdict read SIGNOFF FAIL. Run Y1 is the first whole run after MSTP.
- G12: `signoff sim signoff/bias_core.toml startup --corner ss_rhigh,ss,sf,tt --at temp=-40
  --at vdd=1.1,1.15`, extracted layout, commit 6a4c27d.
- G13: the first command of G12 at 1.1 V on scratch copies of commit 6a4c27d, each laid out and
  extracted again (DRC, LVS and extraction passed in each), with MST1's drain on pg, or with
  MSTP of 0.42/4, 2/4 or 1/1 um.
- S13: `signoff run signoff/bias_core.toml --only spec,rebuilt,drc,lvs,pex` on commit efd5197,
  in a scratch clone: rebuilt, DRC, LVS and extraction passed, verdict SIGNOFF PARTIAL.
- G14: `signoff sim signoff/bias_core.toml startup --corner ss_rhigh,sf,ff_rlow --at temp=-40,85
  --at vdd=1.1`, extracted layout, commit efd5197.
- B7: `signoff sim signoff/bias_core.toml startup_budget --schematic --corner ff,ss_rhigh
  --at temp=-40,85 --at vdd=1.2,1.4` on the committed netlist.
- B8: `signoff sim signoff/bias_core.toml sense_sweep --schematic --corner ff,ff_rhigh,ff_rlow,fs
  --at temp=27,85 --at vdd=1.4` on the committed netlist.
- B9: `PYTHONPATH=src .venv/bin/python scripts/sense_sweep_kit.py`, the same at 1.4 V through
  sentrim's header.
- B10: `signoff sim signoff/bias_core.toml startup --corner ff,ff_rhigh --at temp=85 --at vdd=1.4`,
  extracted layout. B11: the same with `--corner ss_rhigh --at temp=-40 --at vdd=1.1`.
- B12: `signoff sim signoff/bias_core.toml startup --schematic --corner ff_rhigh --at temp=85
  --at vdd=1.4` on the committed netlist and on a copy with tests/faults/no_pulldown.patch applied.
- B13: runs B10 and B11's commands at ff_rhigh and at ss_rhigh and sf, on scratch copies with
  MSTP at 2/4 um and at 1/2 um, each laid out and extracted again.
- Z3c: `sentrim size specs/bias_1u.toml` with MSTP, the committed netlist and
  reports/model_vs_sim.md.
- X10: `signoff sim signoff/bias_core.toml dac --schematic --corner tt --samples 0` on the
  committed netlist, tests/fixtures/dac_tt_codes.txt; within 5.3e-6 of run X2's curve.
- U4: 40 units of candidate sizes (1.3/37, 1.5/42, 1.2/34 um and others) at M3's gate voltage,
  four seeds, through sentrim's header: 1.3/37 um read 1.62 to 2.04 %.
- N0: start-up probes of the 1 ms run at code 16, extracted layout: `signoff sim` of a probe
  deck with 20 ns steps at the 9 corners, -40 and 85 C, 1.2 V (turn-on times and, at six corners
  and three temperatures, waveforms), and with 1 us steps at ss_rhigh, ss, sf, tt and ff_rlow,
  -40, -15 and 85 C, 1.15 V.
- N1: timepoints and time of the 10 ns bench at ss_rhigh, -40 C, 1.2 V, extracted, alone on a
  core (302 s); run 1's first 20 us at code 16 with Sparse 1.3 and with KLU (2,018 timepoints,
  2.62 and 1.86 s); the present deck there with KLU and with Sparse 1.3 (31 and 35 s beside one
  other run, 27 s alone with Sparse 1.3); the breakpoint pattern of a PULSE source on an RC
  circuit.
- N2: first candidates at ss_rhigh, -40 C, 1.2 V: loose steps of 1 us in all runs, with trtol 1,
  2 and 7, and of 200 ns in runs 1 and 3.
- N3: `signoff sim signoff/bias_core.toml startup` at ss_rhigh and sf, -40 C, 1.1 V, ff_rlow,
  85 C, 1.4 V and ss_rhigh, -40 C, 1.2 V, extracted, with the present bench, with every spacing
  and loose step halved, and (N3r) with the 10 ns bench; a copy printing its timepoints.
- N4: `signoff sim signoff/bias_core.toml startup`, the rows' 27 points, extracted. N4r: the
  10 ns bench at the same points.
- N5: `signoff sim signoff/bias_core.toml startup --at vdd=1.1,1.15,1.2,1.25,1.3,1.35,1.4
  --at temp=-40,-15,10,35,60,85`, 9 corners, 378 points, extracted, commit c180633.
- N6: the present bench at ss_rhigh, -40 C, 1.4 V with every step halved and with the 10 ns
  bench, the grid's largest peak of the 1 ms run.
- N7: the dac bench's 32 codes at ss_rhigh, -40 C, extracted, by `reset` and `op` and by a DC
  sweep of a code voltage through B-source trim inputs, each alone on a core.
- Q1: tables of the three devices at tt, 27 C with grid lines dropped, against one direct
  operating point a device at the 59 off-grid points of tests/test_tables.py and over the
  working region (gm/ID 4 to 20 /V, VDS 50 mV over VDSAT to 1.2 V, W 1 to 8 um, L 1 to 16 um).
- Q2: `taskset -c 0,1 make size` in fresh clones with no build/, twice with the tables built in
  five pools and twice in one; netlist and report equal to the committed ones each time.
- F1: `signoff sim signoff/bias_core.toml startup --at temp=85` at the 9 corners on a copy
  with tests/faults/no_startup.patch applied (natives and MSTP removed), laid out and extracted.
- F2: `signoff sim signoff/bias_core.toml startup --corner ss_rhigh,sf --at temp=-40 --at vdd=1.1`
  on a copy with tests/faults/no_pulldown.patch applied, laid out and extracted.
- K1: `sentrim mc --runs 40 --seed 11 --jobs 4` on the committed netlist, results/mc.json. K3:
  the same with `--netlist extracted`.
- K2: `signoff sim signoff/bias_core.toml match --schematic --samples 40`.
- K4: `signoff run signoff/bias_core.toml` with the match bench and mirror_finger, extracted
  layout, 602 s on 8 cores: SIGNOFF PASS, every binding row met and the four faults caught.
- Y5: `taskset -c 0,1 bash .ci/run` on a clean clone of 719c6d7 with an empty HOME, while run
  L1 used cores 2 to 7: passed in 2443 s, SIGNOFF PASS.
- PS1: `signoff sim signoff/bias_core.toml psrr`, extracted layout, 9 corners.
- DS1: `signoff run signoff/bias_core.toml` on b84fcb8 with the LEF and the symbol, 8 cores
  shared with run Y6: SIGNOFF PASS, doc/datasheet.md (`make datasheet RUN=DS1`).
- Y6: `taskset -c 0,1 bash .ci/run` on a clean clone of 9d90207 with an empty HOME, while run
  DS1 and runs B10 to B13 used cores 2 to 7: passed in 2714 s, SIGNOFF PASS.
- Y7: `taskset -c 0,1 bash .ci/run` on a clean clone of b9c16f0 with an empty HOME, the
  machine otherwise idle: passed in 2636 s, SIGNOFF PASS.
- L1: `signoff run signoff/bias_core.toml` on the layout of cf1be7f, the sinks in two rows with a p-tap strip,
  in a worktree without `make size` output, on 6 cores: every spec row met and the four faults
  caught, 92032 um2.
- Y1: `taskset -c 0,1 bash .ci/run` on a clean clone of fa7f873 with an empty HOME, while run N5
  used six other cores: passed in 2329 s, SIGNOFF OPEN, no_startup caught.
- Y2: `taskset -c 0,1 bash .ci/run` on a clean clone of d1bf5ad with an empty HOME, the machine
  otherwise idle: passed in 1997 s, SIGNOFF OPEN, no_startup and no_pulldown caught.
- Y3: `bash .ci/run` on a clean clone of d1bf5ad with an empty HOME on all 8 cores: passed in
  943 s, SIGNOFF OPEN, no_startup and no_pulldown caught.
- Y4: `taskset -c 0,1 bash .ci/run` on a clean clone of 077f705 with an empty HOME, while
  helper runs used cores 2 to 7: passed in 2683 s, SIGNOFF OPEN.- Z4: `sentrim size specs/bias_1u.toml` with R1 in eight segments of 20.68 um: mismatch
  sample 3 read a mean output of 21.6 uA, nr1 at 268 V and pg at -0.67 V, a false root of the
  resistor's body. With nodesets on every tap the untrimmed sigma read 2.48 % (run Z5).
- AR1: the two-column layout writer on plan variants, areas by bounding box from 45600 um2 (DAC
  without dummy rows, channels as they fell) to 67608 um2.
- AR2, AR3: `signoff run signoff/bias_core.toml --only drc,lvs,pex` on the first two-column
  layout. AR2 failed licon.2 at 16 places where strips met the ring's sides and met3.6 at two
  short tracks. Mended (strip contacts 0.6 um in, tracks at least 1 um), AR3 passed, 54206 um2.
- AR4: the whole `signoff run` on that layout with R1 in eight segments: false DC solutions of
  R1's body at sf, at ss_rlow sample 11 and at ff_rhigh, -40 C, so R1 went back to one piece.
- AR5: the mirrored channel counts, 50660 um2 with R1 in segments.
- AR6: the whole `signoff run` on the committed two-column layout, R1 in one piece, 52801 um2.
  Every row met but dac_monotonic and dnl at sf, -40 C (code 12 on a false root of R1's body,
  nr at 9.6e7 V, the outputs near 22 nA). The four faults caught.
- AR7: `signoff sim signoff/bias_core.toml dac --schematic --corner tt --samples 0` with the code
  stepped by alter: I(0) 0.70139 uA and I(31) 1.3518 uA, equal to run X10 with alterparam and
  reset, three runs in 5.2 s.
- AR8: the whole `signoff run` with the dac bench's table holding nr: code 12 at sf, -40 C again
  on the false root, now failed by dac_post.py as a false DC solution.
- AR9: `signoff sim signoff/bias_core.toml dac --corner sf` on the extracted layout with the
  re-solve of a point whose nr lies outside the rails: code 12 at -40 C solved again twice, then
  met, dnl 0.0036 LSB, and the 40 samples met.
- SP1: `make size` on the sizing split into modules (src/sentrim/size/), 8 cores, 147 s: netlist
  and report equal to the committed ones, the netlist's header apart, which now names the folder.
- FR1: `signoff sim signoff/bias_core.toml BENCH --schematic --corner tt` for supply, line, match,
  psrr, dac, trim, startup, gmr and tc, on 87c507d and with benches/solve_op.inc: every printed
  figure and every table equal.
- FR2: tests/test_dac.py's repeat of run AR9, `signoff sim signoff/bias_core.toml dac --corner sf
  --at temp=-40 --samples 0` on a fresh layout with the guard.
- FR3: `signoff sim signoff/bias_core.toml startup --corner sf --at temp=-40 --at vdd=1.1`,
  extracted layout, on a clean clone of 87c507d, before the guard.
- LA1: `make layout-areas` on the committed netlist and plan.
- GR1: `signoff run signoff/bias_core.toml` with the sizing split, the deck runner, the judge
  and the guard, extracted layout, 601 s on 8 cores: SIGNOFF PASS.
- Y8: `taskset -c 0,1 bash .ci/run` on a clean clone of 9d3e307 with an empty HOME: passed in
  2445 s, SIGNOFF PASS.
- TD1: `taskset -c 2,3 pytest tests/test_dac.py tests/test_layout_areas.py tests/test_benches.py
  --durations=6` on 9d3e307.
- RF0: `signoff sim signoff/bias_core.toml headroom --schematic --corner ss,sf --at temp=-40 --at
  vdd=1.1` on the equations' netlist (d433c9b), combined library.
- RF1: the refinement's six sessions at the equations' sizes (src/sentrim/size/refine.py), kit's
  ngspice library: the margins against RF0 that the design spec holds as the libraries'
  difference, gm*R drift 4.68 % at ff_rhigh and 4.69 % at ss_rhigh.
- RF2a to RF2c: COBYLA from the equations' sizes alone, first trust radius 0.05, then 0.15, then
  0.15 started again from its best, on a scratch script over the sessions.
- RF3: COBYLA from the equations' design scaled to 0.71 of its branch current, first trust
  radius 0.1, 106 evaluations.
- RF4: Optuna's TPE, multivariate, seed 7, 200 trials from the equations' sizes, before the
  sessions dropped their plots (3999 s).
- RF5: `sentrim size specs/bias_1u.toml` with COBYLA from both starts, 150 evaluations.
- RF6: `make refine-compare` with TPE, 150 trials, seed 7, on the committed spec.
- RF8: `signoff run signoff/bias_core.toml` on RF5's netlist and layout: SIGNOFF FAIL on
  startup_settle_ramp1us and startup_settle_zero, 27 of 29 spec items met.
- RF9: `sentrim size specs/bias_1u.toml` with the release time constants, the committed netlist.
- TS1: `sentrim trim --target 1.0u --corner ss`, schematic, in one session: code 13 after the
  search's 5 points and the 32-code sweep, as run J7.
- RF10: `signoff run signoff/bias_core.toml` on RF9's netlist and layout (983fb52).
- LA2: `make layout-areas` on RF9's netlist and the plan.
- LA3: `make layout-areas` on RF11's netlist, the committed one, and the plan.
- RF7: ten evaluations of the refinement from the equations' sizes, `taskset -c 6,7`, another
  test run on the machine: 2.85 s each on the mean, the sessions' load 7.9 s.
- RF11: `sentrim size specs/bias_1u.toml` with 110 evaluations, the committed netlist.
- RF12: `signoff run signoff/bias_core.toml` on RF11's netlist and layout (bf73cec).
- Y9: `taskset -c 0,1 bash .ci/run` on a clean clone of bf73cec with an empty HOME, the other
  cores busy: passed in 3300 s, SIGNOFF PASS.
- Y10: `taskset -c 2-7 bash .ci/run` on a clean clone of 1463fda with an empty HOME, beside Y9:
  passed in 1885 s, SIGNOFF PASS.
- Y11: `taskset -c 2,3 bash .ci/run` on a clean clone of 1463fda with an empty HOME: passed in
  3193 s, SIGNOFF PASS, the machine
  otherwise idle.
- On 2026-12-24 (runs SU0 to SU3 and RF13 to RF15, the power-up hold):
- SU0: `signoff sim signoff/bias_core.toml restart --corner sf --at temp=-40` and the same at
  sf and ss_rhigh with `--at vdd=1.1`, on the netlist of RF11 and its layout before the hold,
  extracted. SU0s: an own deck of the same supply waveform on that netlist's schematic, the 9
  corners at -40, 27 and 85 C and the two 1.1 V points, codes 0 and 31.
- SU1: SU0s's deck with the hold, cap 8/8 um, on RF11's sizes, and falls of 100 us and offs of
  20 us at code 0.
- RF13: `sentrim size specs/bias_1u.toml` with the hold and 90 evaluations: 2.808 uA, best at 45.
- RF14: the same with 110 evaluations: 2.596 uA, best at 108.
- RF15: the same with the cap at 8/18 um, the committed netlist: 2.610 uA, best at 110.
- SU2a: `signoff run signoff/bias_core.toml` on RF14's netlist and layout: startup_restart_low_supply
  35.98 us at sf, the only row missed.
- SU2: `signoff run signoff/bias_core.toml` on RF15's netlist and layout.
- SU3: `signoff sim signoff/bias_core.toml restart --at temp=-40,27,85`, the same at sf and
  ss_rhigh with `--at temp=-40 --at vdd=1.1`, and both again with build/study/restart_half.sp,
  the deck with every spacing and the loose step halved, on RF15's netlist and layout.
- SU4: `signoff run signoff/bias_core.toml` on c152294, the netlist and layout of SU2 with
  no_pulldown on signoff/pending; doc/datasheet.md is written from it.
- Y12: `taskset -c 0,1 bash .ci/run` on a clean clone of c152294 with an empty HOME while Y13 ran
  on the other cores: passed in 4346 s, SIGNOFF OPEN (no_pulldown on signoff/pending), spec 2329 s,
  faults 513 s, past the 60 minutes.
- Y13: `taskset -c 2-7 bash .ci/run` on a clean clone of 648ad67 with an empty HOME: passed in
  2395 s, SIGNOFF OPEN.
