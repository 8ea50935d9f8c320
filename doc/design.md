# bias_core design notes

`bias_core` is the beta-multiplier core, its start-up, the cascode bias, a fixed PMOS mirror in
place of the trim DAC and eight cascoded NMOS sinks. The netlist, `netlist/bias_core.spice`, is
hand-sized and is the one source of every size. Every figure below names the run that made it;
the runs are listed at the end.

## 1. Topology

1. Core. NMOS M1 (nfet_01v8_lvt 2/4 um) is the diode; M2 is four parallel 2/4 um devices (K = 4)
   with R1 in its source, res_xhigh_po 0.35 um wide and 15.9 um long (about 45 squares,
   90 kohm at 2000 ohm/sq). PMOS mirror M3/M4, pfet_01v8_lvt 8/2 um. The core runs in weak to
   moderate inversion, so I = n UT ln K / R and gm of M1 tracks 1/R.
2. Low-voltage cascodes on every mirror. NMOS cascodes M1C, M2C, MDC and MSCk (4/1 um, gate
   ncas) and PMOS cascodes M3C, M4C, MOC (8/1 um, gate pcas). M1's and the diode's gates sit at
   the top of their cascodes, so VDS of the mirror devices is set by ncas and pcas, not by VDD.
3. Cascode bias from two tracking branches. MBN1 (1/4 um, mirror of M1) into the PMOS diode MBP1
   (0.42/8 um) gives pcas. MBP2 (4/2 um, mirror of M3) into the NMOS diode MBN2 gives ncas. MBN2
   is two 1/12 um devices in series, MBN2_0 and MBN2_1 (section 6 says why). Both branches count
   in the supply current.
4. Fixed PMOS mirror MO (two 8/2 um fingers, 2x M3) with cascodes MOC feeds the cascoded NMOS
   diode MD (four 2.5/4 um fingers). The trim DAC will replace MO.
5. Eight sinks MSk, each four 2.5/4 um fingers drawn as separate parallel devices, with two 4/1 um
   cascode fingers MSCk. Each output sinks 1 uA from the receiving block's PMOS diode.
6. Start-up. Two natives, nfet_03v3_nvt 0.42/0.8 um, inject from VDD into ng (MST1) and into
   ncas (MST2) while the sense node sn is high. 0.42/0.8 um is the longest size that both the
   kit's combined library and its ngspice library model. MPU (pfet_01v8_lvt 0.42/20 um, gate
   ncas) pulls sn up. The series pair MSN (gate nd) and MSN2 (gate ncas), nfet_01v8_lvt 2/4 um
   each, pulls it to VSS once the outputs' diode carries current and the cascode bias is up.
   Running, the natives sit at VGS = -ng (about -0.5 V) and -ncas (about -0.7 V) and are off.

Six changes came from runs, each a failure of an earlier cut:

1. A single native into ng left the core dead in the zero state at every corner (run A1:
   t90_zero_us = 200 us, the run length, at tt, 27 C). With ncas at 0 V the NMOS cascodes are
   off, so ng rises but nothing pulls pg down. MST2 now injects into ncas too.
2. MSN with its gate on ng let the 1 ms ramp stop half-way at -40 C (run A2: t90_ramp1ms_us =
   200 us at ss, ss_rhigh and ss_rlow, -40 C). ng rose from the natives alone, MSN released sn,
   and the core had not yet closed its loop. With its gate on nd, sn is released only when the
   PMOS side runs.
3. MSN alone, gate on nd, let the 1 us ramp end in a dead state at ff_rhigh, 27 C on the
   schematic (run A5: t90_ramp1us_us = 200 us). The ramp coupled nd high while ncas stayed at
   0 V, so MSN held sn low and the natives off. MSN2 in series, gate ncas, keeps sn high until
   ncas is up.
4. A native of L = 0.5 um leaked 19 nA at ff_rhigh, 85 C, 1.4 V with its gate at 14 mV and its
   source on ng (run A3), which gave line_pct_per_v = 7.8 %/V there. At L = 0.9 um it leaked
   0.6 pA (run A3). The ngspice library has no 0.42/0.9 um bin ("could not find a valid
   modelname"), so the natives are now 0.42/0.8 um. They leak at most 3.81 pA in the normal
   state at 85 C and 1.4 V over the 9 corners (sf; 3.34 pA at ff_rhigh), 5 ppm of the core
   current (run B2).
5. MBN2 was one 0.42/8 um diode. In the kit's ngspice library the line figure then read 8.41 %/V
   at sf, -40 C on the extracted layout, against 8 %/V (run C0), with M2_0 8 mV from saturation
   at 1.1 V (run P1). At W = 0.42 um the two libraries disagree: a 0.42/8 um diode at 0.22 to
   0.3 uA reads 22 to 70 mV lower VGS in the ngspice library than in the combined one at tt, sf
   and ff, and up to 23 mV higher at fs and ss, -40 C. A stack of two 1/12 um devices reads within
   19 mV in both libraries at every one of those points (run P2). In the combined library it
   gives the old ncas within 15 mV at sf and ss, -40 C and at tt, 27 C (31 mV higher at ff,
   85 C), and the line figure in the ngspice library falls to 2.75 %/V at sf, -40 C (run C1).
6. The 1 ms ramp run once ended with the outputs at 8.3 times I_op (section 5). That was the
   bench's time step, not the circuit.

## 2. Headroom at 1.1 V, -40 C (review finding R11)

Run H1: `signoff sim signoff/bias_core.toml headroom --schematic --corner ss,sf --at temp=-40 --at vdd=1.1`,
schematic netlist, combined library. The last column is the sf margin in the kit's ngspice
library (run H3). VGS is VSG for PMOS; margin = |VDS| - |VDSAT|; all in mV.

| device | branch | ss VGS | ss VDS | ss margin | sf VGS | sf VDS | sf margin | sf margin, ngspice library |
|---|---|---|---|---|---|---|---|---|
| M1 | core diode | 568 | 200 | 128 | 517 | 199 | 128 | 74 |
| M1C | core cascode | 549 | 368 | 328 | 495 | 318 | 278 | 334 |
| M2_0 | core, K side | 519 | 148 | 102 | 469 | 147 | 102 | 47 |
| M2C_0 | core cascode | 551 | 200 | 159 | 498 | 146 | 105 | 174 |
| M3 | core PMOS | 703 | 269 | 204 | 758 | 258 | 195 | 216 |
| M3C | core PMOS cascode | 717 | 434 | 386 | 769 | 500 | 453 | 424 |
| M4 | core PMOS | 703 | 265 | 201 | 758 | 254 | 192 | 213 |
| M4C | core PMOS cascode | 720 | 267 | 217 | 772 | 328 | 281 | 265 |
| MBN1 | pcas bias | 568 | 115 | 46 | 517 | 74 | 4 | 7 |
| MBP1 | pcas diode | 985 | 985 | 709 | 1026 | 1026 | 777 | 752 |
| MBP2 | ncas bias | 703 | 351 | 276 | 758 | 406 | 334 | 419 |
| MBN2_0 | ncas diode, upper | 685 | 685 | 542 | 632 | 632 | 490 | 473 |
| MO_0 | feed | 703 | 266 | 201 | 758 | 255 | 193 | 214 |
| MOC_0 | feed cascode | 719 | 308 | 259 | 771 | 369 | 321 | 302 |
| MD_0 | output diode | 525 | 199 | 147 | 476 | 198 | 147 | 90 |
| MDC_0 | diode cascode | 549 | 326 | 286 | 496 | 278 | 237 | 296 |
| MS0_0 | sink | 525 | 197 | 145 | 476 | 195 | 144 | 88 |
| MSC0_0 | sink cascode | 552 | 164 | 123 | 499 | 111 | 70 | 151 |

ncas sits at 749 mV (ss) and 694 mV (sf) in the combined library and at 711 and 623 mV in the
ngspice library, where the core current is lower at -40 C (run H3). IOUT0 sits at 361 mV (ss)
and 306 mV (sf) under its load and carries 836 and 831 nA (run H1). In the combined library
every device of a current path keeps at least 70 mV of margin (MSC0_0 at sf); in the ngspice
library at least 47 mV (M2_0 at sf). MBN1, which only sets pcas, is at the edge of saturation at
sf (4 mV): a lower current in it lifts pcas a little and costs no current accuracy. A shorter
MBP1 (0.42/4 or 0.42/2 um) raised pcas and made the line figure worse (run A4: 2.3 %/V and
4.8 %/V at the worst corner against 1.9 %/V), so MBP1 stays 0.42/8 um. MSN is a switch and sits
in triode by design.

## 3. Line sensitivity by stage (review finding R7)

Run L1: `signoff sim signoff/bias_core.toml line_stages --schematic --at temp=-40,27,85`, 9
corners x 3 temperatures, each figure in %/V over VDD 1.1 to 1.4 V. Budget: core <= 3, DAC (here
the fixed mirror) <= 2.5, sinks <= 1 %/V.

| stage | figure | largest | where |
|---|---|---|---|
| core, I(M1) | core_line_pct_per_v | 1.44 | ss_rhigh, -40 C |
| fixed mirror, I(diode)/I(M1) | feed_line_pct_per_v | 0.68 | ff_rlow, 85 C |
| sinks, I(IOUT0)/I(diode) | sink_line_pct_per_v | 0.74 | ff_rlow, 85 C |
| whole chain, I(IOUT0) | out_line_pct_per_v | 1.80 | ss_rhigh, -40 C |

## 4. Start-up injection budget (review finding R12)

Run B1: `signoff sim signoff/bias_core.toml startup_budget --schematic --corner ss_rhigh,tt,ff --at temp=-40,27,85`.
We budget I_inj >= C_gate dV / 5 us at ss_rhigh, -40 C. C_gate is the sum of the gate
capacitances (Cgg at the operating point) on each net; dV is the net's normal-state voltage.

| net | C_gate | dV | C_gate dV / 5 us | I_inj at the zero state | ratio |
|---|---|---|---|---|---|
| ng | 218 fF | 560 mV | 24 nA | 47.8 uA | 1960 |
| ncas | 500 fF | 733 mV | 73 nA | 47.8 uA | 650 |

I_inj is the native's current at the first point of the zero-state run, with its gate on sn at
VDD and its source at 0 V. It falls as the net rises; the start-up rows show the whole
transient. The wiring's own capacitance is not in C_gate.

## 5. The start-up bench

The bench, `benches/startup.sp`, runs three transients: a 1 us ramp, a 1 ms ramp and a forced
zero state. It writes VDD, the five labelled gate nets and each output over its I_op to one file
per run, and `benches/startup_post.py` prints the figures from them. We changed three things
after the review's R15 and R20.

1. Integration. The deck sets `.options method=gear`. With the trapezoidal rule a settled
   output's current alternated 1.1 and 0.9 of I_op from point to point. The measure also takes
   the mean of neighbouring points before it looks for the 0.9 crossing or the settling error,
   which cancels such an alternation and moves a smooth waveform by less than one step.
2. Time step. The maximum step is 10 ns in the 1 us ramp run and the zero-state run, 1/100 of
   the ramp, and 20 ns in the 1 ms ramp run. With 1 us in the 1 ms run, one 166 ns step at
   VDD = 0.79 V landed on a state with ng at 2.11 V, pg at 1.76 V and ncas at 1.72 V; the
   outputs then sat at 8.3 times I_op to the end (run G2, ss_rhigh, -15 C, 1.15 V). There the
   core turns on within about 80 ns (10 to 90 %), and with 20 ns the same point settles within
   2.4e-5 % (run G4).
3. Rail excursion. The post script prints rail_excursion_mv once per run, the largest excursion
   of ng, pg, ncas, pcas or nd above VDD or below VSS. The project row startup_rail_excursion
   holds it at 200 mV or less. Coupling at the release of the forced zero state lifts pcas
   57.4 mV above VDD 3.6 ns after the release (tt, 27 C, run S3's waveforms), which is real. A
   junction passes under 1e-5 of its 0.6 V current at 200 mV and 85 C, so a net far beyond that
   is the integrator's, not the circuit's.

Runs on the grid of supply and temperature, extracted layout, 9 corners, VDD 1.1 to 1.4 V in
0.05 V steps, -40 to 85 C in 25 C steps (378 points each):

| run | bench and netlist | result |
|---|---|---|
| G0 | the old bench (100 ns in the 1 us runs, 1 us in the 1 ms run, trapezoidal), MBN2 0.42/8 um | settle_ramp1us_pct 919 % at ss_rhigh, -40 C, 1.15 V; the run at ss, -15 C, 1.25 V did not finish in 20 minutes |
| G1 | 10 ns, 1 us in the 1 ms run, gear, MBN2 0.42/8 um | all 378 met; t90_ramp1us_us at most 4.28 us (ss_rhigh, -40 C, 1.1 V), rail excursion at most 65 mV |
| G2 | as G1, MBN2 two 1/12 um | one miss: the 1 ms ramp at ss_rhigh, -15 C, 1.15 V settled at 772 % with a rail excursion of 1325 mV |
| G3 | the committed bench (10 ns, 20 ns in the 1 ms run, gear), MBN2 two 1/12 um | all 378 met |

Run G3, the committed bench on the committed netlist, meets every start-up row at all 378
points: t90_ramp1us_us at most 4.61 us (ss_rhigh, -40 C, 1.1 V), t90_ramp1ms_us 0 everywhere,
t90_zero_us at most 0.85 us (ff_rhigh, 85 C, 1.4 V), settling within 0.0027 % (ff_rlow, 85 C,
1.2 V) and a rail excursion of at most 64 mV (fs, 10 C, 1.4 V). The grid holds the crossings of
slow and cold, fast and hot at low supply, and resistor against transistor corners.

Supply and line on the same grid of temperatures, extracted layout (run G5): supply_current at
tt at most 2.99 uA (85 C, 1.4 V); at any corner at most 3.75 uA (ff_rlow, 85 C, 1.4 V); line at
most 1.80 %/V (ss_rhigh, -40 C).

## 6. Two model libraries

signoff's corner headers come from the kit's combined library; sentrim's from its ngspice
library (`src/sentrim/ngspice.py`), section by section as sky130.lib.spice writes them, with the
crossings of MOS and resistor corners composed from the same folder's corner and r+c files. The
two differ in three ways that matter here.

1. The resistor's temperature coefficient. In the combined library the body of res_xhigh_po is a
   voltage-dependent expression whose model card tc1 ngspice 45 drops: 1 uA through 0.35/15.9 um
   reads 117.058, 117.064 and 117.048 mV at -40, 27 and 85 C (tt, run T1). The ngspice library
   puts tc1 on the instance line and the same resistor reads 129.99, 117.07 and 108.15 mV (run
   C1, gmr bench). IOUT0 at tt then drifts from 0.737 to 1.280 uA over -40 to 85 C (run C1)
   instead of 0.834 to 1.149 uA (run S3), both on the extracted layout. The two libraries agree
   within 0.4 % at 27 C: IOUT0 at tt reads 999.1 nA in sentrim's header (run H3) and 995.4 nA in
   signoff's (tests/fixtures/signoff_tt_headroom.txt), which tests/test_ngspice.py holds within
   1 %.
2. Magic extracts the core resistor as the fixed-width cell res_xhigh_po_0p35. The combined
   library maps that cell onto res_xhigh_po at w 0.35 um; the ngspice library onto another
   model, res_xhigh_po__base, which reads 91.44 mV at 1 uA against 117.07 mV (tt, 27 C, run P0).
   sentrim maps the cell back to res_xhigh_po at its width before it simulates an extracted
   netlist, so schematic and layout use one model in both tools.
3. Narrow devices. At W = 0.42 um the two libraries differ in VGS by up to 70 mV (run P2), which
   moved MBN2 (section 1, change 5). MBP1, MPU and the natives stay at 0.42 um: MBP1 sets only
   pcas, where the PMOS keep more margin in the ngspice library than in the combined one (run
   H3), and the natives have no wider size in both libraries that leaks as little.

signoff's temperature rows miss the resistor's drift, so a 'tool:' row on signoff/pending names
it, and `sentrim corners` with the ngspice library stands in for the temperature rows on the
extracted netlist.

Run C1: `sentrim corners --corners tt,ff,ss,fs,sf,ss_rhigh,ss_rlow,ff_rhigh,ff_rlow --temps -40,85 --netlist extracted`.
Every binding row it judges is met. Side by side with signoff's run S3 at the same corners and
-40 and 85 C:

| row | limit | signoff, combined library (S3) | sentrim, ngspice library (C1) |
|---|---|---|---|
| supply_current_all (stretch) | <= 5 uA | 3.68 uA, ff_rlow, 85 C | 4.13 uA, ff_rlow, 85 C |
| line_sensitivity | <= 8 %/V | 1.80 %/V, ss_rhigh, -40 C | 2.75 %/V, sf, -40 C |
| startup_ramp_1us | <= 20 us | 2.24 us, ss_rhigh, -40 C | 2.13 us, sf, -40 C |
| startup_ramp_1ms | <= 20 us | 0 us | 0 us |
| startup_zero_state | <= 20 us | 0.80 us, fs, 85 C | 0.72 us, ff_rhigh, 85 C |
| startup_settle_* (project) | <= 10 % | 0.0027 %, ff_rlow, 85 C | 0.0017 %, ff_rlow, 85 C |
| startup_rail_excursion (project) | <= 200 mV | 59.7 mV, fs, -40 C | 61.6 mV, ff_rlow, -40 C |
| startup_zero_forced (project) | <= 10 % | 0.0054 %, sf, 85 C | 0.0041 %, ff_rhigh, 85 C |
| gm_r_drift (project) | <= 5 % | 2.42 %, tt | 4.40 %, ff |

The resistor's drift shows most in gm_r_drift: with it, gm R of the IOUT0 load moves up to
4.40 % over -40 to 85 C (ff) against 2.42 % without it, inside the 5 % limit but with less
margin. At tt IOUT0 reads 0.737, 0.999 and 1.280 uA at -40, 27 and 85 C (run C1, gmr bench).
The supply current rises to 4.13 uA at ff_rlow, 85 C, under the 5 uA of the stretch row.

## 7. The sinks' area (review findings R13 and R19)

Each sink is four fingers of 2.5/4 um, W L = 40 um2; the diode is the same. The review's 120-die
run read 1.77 % per branch at this size, over the 1.5 % that the matching rows allow, and four
2.5/9 um fingers read 0.95 %. We have not resized the sinks: the match bench, the
common-centroid array and the sink size come together (signoff/pending).

## 8. Supply current

| corner | idd_ua | run |
|---|---|---|
| tt, 27 C (binding, limit 5 uA, goal 2.5 uA) | 2.573 | S3, extracted layout |
| largest of 9 corners x 3 temperatures (stretch) | 3.681 at ff_rlow, 85 C | S3 |
| largest of 9 corners at -40 and 85 C, ngspice library | 4.13 at ff_rlow, 85 C | C1 |

The current at tt, 27 C splits into the core (two branches of about 0.5 uA), the diode (1.0 uA),
the two cascode-bias branches (about 0.25 uA each, from their ratios to M1 and M3) and the sense
pull-up. The goal of 2.5 uA is missed. Halving both bias branches gave 2.28 uA, but after a 1 us
ramp at ss_rlow, -40 C the outputs ended at 7 times I_op (run A7: settle_ramp1us_pct = 607 %),
so the bias branches stay as they are. Run A7 used the old start-up bench, whose time step G0
and G2 show can land on such a state by itself, so a halved bias branch deserves another try on
the committed bench.

## 9. Untrimmed output current at 27 C

Run H2: `signoff sim signoff/bias_core.toml headroom --schematic` (9 corners, 27 C, 1.2 V),
IOUT0 in uA:

| tt | ff | ss | fs | sf | ss_rhigh | ss_rlow | ff_rhigh | ff_rlow |
|---|---|---|---|---|---|---|---|---|
| 0.995 | 0.993 | 1.001 | 1.010 | 0.993 | 0.841 | 1.233 | 0.835 | 1.221 |

The spread, -16 % to +24 % around tt, is the resistor's: the trim DAC must cover it.

## 10. Layout

`make design` draws the layout from the netlist and the plan `layout/bias_core_plan.toml`. The
kit's generators in Magic draw every device; the writer adds wires, vias, the array's p-tap
guard ring, the PMOS row's n-well and the labels. Rows from the bottom: the 36 sink and diode
fingers with a dummy at each end, their 18 cascodes (both inside one p-tap ring), the core NMOS
with MBN2's two devices and the resistor, the two natives, the PMOS. Each row's terminals rise on
metal2 to metal3 tracks in the channel above; nets that span channels run on metal4 spines at the
left, where every port and the gate nets ng, pg, ncas, pcas and nd are labelled. Size 233.9 um x
80.9 um; signoff reads 18956 um2 from the bounding box (run S3; the stretch limit is 20000 um2). Resistor sizes are compared by
signoff's LVS: a layout drawn with L 17.49 um against the netlist's 15.9 um fails with "XR1 is
res_xhigh_po W=0.35 L=15.9 in the schematic and W=0.35 L=17.49 in the layout" (run V1).

## 11. Results on the extracted layout

Run S3, `signoff run signoff/bias_core.toml`, extracted layout (Magic, parasitics "c"), 9
corners; the T rows at -40, 27 and 85 C, combined library.

| row | limit | worst | where |
|---|---|---|---|
| supply_current | <= 5 uA | 2.573 uA | tt, 27 C |
| line_sensitivity | <= 8 %/V | 1.798 %/V | ss_rhigh, -40 C |
| startup_ramp_1us | <= 20 us | 2.24 us | ss_rhigh, -40 C |
| startup_ramp_1ms | <= 20 us | 0 us | every point |
| startup_zero_state | <= 20 us | 0.80 us | fs, 85 C |
| startup_settle_ramp1us, _ramp1ms, _zero (project) | <= 10 % | 0.0087 % | ff, 27 C |
| startup_rail_excursion (project) | <= 200 mV | 59.8 mV | fs, 27 C |
| startup_zero_forced (project) | <= 10 % | 0.0054 % | sf, 85 C |
| gm_r_drift (project) | <= 5 % | 2.42 % | tt |
| area (stretch) | <= 20000 um2 | 18956 um2 | |
| supply_current_all (stretch) | <= 5 uA | 3.68 uA | ff_rlow, 85 C |

Verdict SIGNOFF OPEN: every failure is on signoff/pending (rows and faults with no bench yet).
The planted fault no_startup (both natives removed from netlist and plan) fails
startup_zero_state at 26 of 27 points (200 us, the run length; one point starts by leakage in
17.6 us). gm_r at 27 C reads 1.227 (fs) to 1.372 (sf). DRC, LVS and extraction pass.

## Runs

All on 2026-12-21, ngspice 45, on this machine. signoff's runs use the kit's combined library;
runs C0, C1, H3, P0 and P2 the kit's ngspice library through sentrim's header.

- A1 to A7: earlier cuts of the netlist in a scratch folder, with the line and startup decks of
  the time and the corners composed from the kit's files; the figures quoted above are from their
  printed output. The scratch cuts themselves are not kept.
- B1, B2, H1, H2, L1: the `signoff sim` commands above on the committed netlist. B2 is
  `signoff sim signoff/bias_core.toml startup_budget --schematic --at temp=85 --at vdd=1.4`.
- C0: run C1's command on the cut with MBN2 0.42/8 um.
- C1: the `sentrim corners` command of section 6 on the committed netlist, results/corners.json.
- G0 to G3: `signoff sim signoff/bias_core.toml startup --at vdd=1.1,1.15,1.2,1.25,1.3,1.35,1.4 --at temp=-40,-15,10,35,60,85`,
  with the bench and netlist of the table in section 5. G0 ran on a scratch copy with the old bench.
- G4: the G3 bench at ss_rhigh, -15 C, 1.15 V alone, maximum steps of 100, 20 and 10 ns in the
  1 ms run, on a scratch copy (all three settle within 2.4e-5 %).
- G5: `signoff sim signoff/bias_core.toml supply --at vdd=1.1,1.15,1.2,1.25,1.3,1.35,1.4 --at temp=-40,-15,10,35,60,85`
  and `signoff sim signoff/bias_core.toml line --at temp=-40,-15,10,35,60,85`.
- H3: the headroom bench through sentrim's header at ss and sf, -40 C, 1.1 V and at tt, 27 C,
  1.2 V, schematic.
- P0: one deck, the kit's ngspice library, tt, 27 C, 1 uA into res_xhigh_po w 0.35 l 15.9 um and
  into res_xhigh_po_0p35 l 15.9 um.
- P1: the headroom bench through sentrim's header at sf, -40 C, 1.1 V on the cut with MBN2
  0.42/8 um.
- P2: one deck per library and corner with lone nfet_01v8_lvt diodes at 0.22 to 0.3 uA, W 0.42,
  1, 2, 2.5 and 4 um, and two-device stacks of 1/10 to 1/16 um, at sf, -40 C; tt, 27 C; ss,
  -40 C; ff, 85 C; fs, -40 C and sf, 85 C.
- S3: `signoff run signoff/bias_core.toml` on the committed netlist, extracted layout.
- T1: one scratch deck per temperature (-40, 27, 85 C), combined library, tt, with a lone
  res_xhigh_po 0.35/15.9 um fed 1 uA.
- V1: `signoff run signoff/bias_core.toml --only lvs` on a scratch copy whose layout was written
  from a netlist with XR1 at L 17.49 um.
