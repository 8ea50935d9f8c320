Design review table
===================

One row per finding of the plan's reviews (R1 to R29), of the project's second round (Case 1 and
Case 2), of the work since (K1 to K4) and of the fresh review of the start-up pull-down MSTP,
made by reading after MSTP was built (M1 to M8). A finding is closed only by the test or run in its last
column. Runs are named as in the design notes (section Runs). Severity: high, a row could pass on
a broken block or fail on a good one; medium, a figure is wrong but no row turns; low, cost or
clarity.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, result
   * - R1
     - The trim search rounds down and misses the nearest code (code_diff = -1 at ff_rlow).
     - high
     - The search ends by taking c or c + 1, whichever is nearer, the lower on a tie, in
       src/sentrim/trim.py, which signoff's trim bench and ``sentrim trim`` share.
     - tests/test_trim.py: targets 0.1 LSB either side of a midpoint, below I(0), above I(31), an
       exact tie, 1000 random monotonic curves, a non-monotonic curve whose code_diff is printed,
       and the residual of one run against a hand calculation. Run J6: trim_agree 0 at 9
       corners, trim_agree_mc 0 on 40 samples, and 0 on the 80 samples of ff_rhigh and ss_rlow.
       Closed.
   * - R2
     - A fault copy with a stale build, or a check inside ``make design``, hides a fault.
     - high
     - ``make design`` is phony and holds no check; the layout writer reads every size from the
       netlist. Resistor sizes are compared by signoff's LVS, so the project builds no resistor
       check of its own.
     - tests/test_layout.py (plan and netlist refused apart). Run V1: a layout drawn with L 17.49 um
       against the netlist's 15.9 um fails signoff's LVS with "XR1 is res_xhigh_po W=0.35 L=15.9
       in the schematic and W=0.35 L=17.49 in the layout" (first cut). Fault no_startup caught in
       runs S3 and S10; tests/test_faults.py holds each patch applicable to the committed files,
       changing only the devices its header names (XR1's length halved, the natives and MSTP
       gone, MSTP gone, XMS3_0 at half width), the layout writer drawing each patched copy, and
       one patch for each fault of the configuration.
   * - R3
     - ngspice redraws mismatch at every reset unless the seed is in the netlist.
     - high
     - sentrim's header writes ``.option seed=N`` for a mismatch sample; the sizing report's 40
       samples (seeds 1 to 40) and its Pelgrom runs use it.
     - tests/test_ngspice.py: one device of an ss_rhigh sample reads equal currents across a reset
       with the seed line and different ones without it. The trim deck steps the code by
       ``alter`` with no reset (run J4, half the time) and reads code 0 again at its end, and a
       run whose two readings differ by more than a part in 1e9 is void (tests/test_trim.py).
       Closed.
   * - R4
     - dev_k counted I_k in the mean, so its sigma read sqrt(7/8) of one branch's.
     - high
     - The locked figure carries sqrt(8/7). ``match_devs`` in src/sentrim/measure.py computes it
       for signoff's match bench and for ``sentrim mc``.
     - tests/test_match.py: sqrt(8/7) against a hand calculation (5.345 % for one output 5 %
       above a mean of 1.00 uA, where 5.000 % or 10.69 % would fail), unequal outputs in both
       orders, mean + 3 sigma and mean - 3 sigma just past 4.5 %, an offset with no spread, and
       signoff's own 3 sigma ends of run K2 read back. Run K4: matching_out0 to matching_out7
       met, widest end +2.53 %. Closed.
   * - R5
     - nfet_03v3_nvt outside its modelled sizes stops every bench.
     - high
     - The natives are 0.42/0.8 um, a size both libraries model. The tables sweep the native in its
       nine bins only, and look-up and the design spec refuse any other size.
     - tests/test_tables.py (W/L 10/0.8 um and L 0.3 um on an lvt device raise a clear error) and
       tests/test_size.py (a spec with a native of 10/0.8 um exits 2 and writes nothing). Runs S10
       and C8 load the natives at every corner. Closed.
   * - R6
     - The resistor corners in the table were not the current's extremes.
     - medium
     - Table holds ss_rlow and ff_rhigh (9 corners).
     - Every row of run S10 at 9 corners. Untrimmed IOUT0 0.824 uA (ff_rhigh) to 1.234 uA (ss_rlow)
       at 27 C, run H9.
   * - R7
     - Each sink and DAC unit takes the whole VDD step on its drain.
     - high
     - Cascoded sinks, diode and trim DAC (cascodes MOC); line budget split by stage.
     - line_sensitivity at code 16 in run S12, at most 1.549 %/V (sf, -40 C). Per-stage shares at code 16 in run X4: core 0.496,
       DAC 0.096, sinks 0.171 %/V at tt, 27 C; run L4 gave the fixed mirror's shares.
   * - R8
     - dnl and dac_monotonic ran without mismatch.
     - high
     - Rows dnl_mc and dac_monotonic_mc on 40 samples, with the dac bench (benches/dac.sp, one
       process, alterparam and reset over 32 codes).
     - Run X2 (schematic): dnl_mc at most 0.157 LSB, dac_monotonic_mc 31 at every sample. Run S12
       on the extracted layout: dnl_mc at most 0.152 LSB, dnl 0.0044 LSB, both monotonic rows 31. tests/test_dac.py holds the measures.
   * - R9
     - The Verilog-A view was fitted to results CI never makes.
     - medium
     - ``make design`` fits it to the extracted netlist's 32-code sweep.
     - Owed with the views. Open, on signoff/pending.
   * - R10
     - No library section joins ss or ff devices with high or low R.
     - high
     - sentrim composes the crossings from the ngspice library's own corner and r+c files, and the
       sizing model reads the resistor's spread from the r+c file of the corner's header.
     - tests/test_ngspice.py: N squares at ss_rhigh read 2300 N ohm plus the heads by hand, and a
       header with typical R fails that comparison. tests/test_size.py: the sizing model's
       resistor, 1.41/103.785 um at res_high, equals 176352.8 ohm by hand. Closed.
   * - R11
     - Headroom planned on 0.4 V and 0.5 V; the kit gives 0.90 to 0.95 V VSG at ss and sf, -40 C.
     - high
     - Low-voltage cascodes with tracking bias; budget from simulated values.
     - Run H8 (combined library): every current-path device keeps 32 mV or more of VDS - VDSAT
       at ss, sf and fs, -40 C, 1.1 V (M2C at sf); the sizing report (run Z3) holds the equations'
       margins against the ngspice library's within 7.6 % at ss and sf.
   * - R12
     - A native with its gate at VSS leaves the core at 0.65 fA.
     - high
     - Two natives inject into ng and ncas while the sense node is high. Since the DAC, MSTP
       also pulls pg down then.
     - Run B6 (injection budget, at least 178 times the need on ng); run B7 (MSTP 43 times the
       need on pg at ss_rhigh, -40 C); the start-up rows in runs S10, S12 (before MSTP), G8, G12,
       G13, C8 and, with MSTP, N5 (378 points) and Y1; fault no_startup caught in runs S10 and
       Y1 (33 of 45 values fail, 200 us at tt, -40 C), not finished in run S12.
   * - R13
     - Sinks of several um2 and DAC units of 0.84/4 um mismatch too much.
     - high
     - Sinks of four 3.9/11.75 um fingers, sized by ``sentrim size`` for one branch's sigma (R19).
       DAC units of two 1.5/19.95 um devices in series, sized for 1.56 % (R17).
     - One branch reads 0.73 % over 40 samples (run Z3b) and 0.68 % over signoff's 40 (run M3).
       Unit sigma 1.55 % over 40 units (run Z3b). trim_agree_mc met, 0 on 40 samples (run J6).
       Run K4 on the extracted layout: branch sigma 0.834 % at most and matching_out0 to
       matching_out7 met, dnl_mc 0.175 LSB. Closed.
   * - R14
     - signoff's combined library drops res_xhigh_po's tc1, so its -40 and 85 C figures miss about
       12 % of current drift.
     - high
     - sentrim's header, its device tables and its sizing model come from the kit's ngspice
       library, with the resistor's tc1 and tc2 on the instance; ``sentrim corners`` on the
       extracted netlist stands in for the temperature rows; a 'tool:' row on signoff/pending.
     - tests/test_ngspice.py: R at 85 C below R at 27 C; header IOUT0 within 1 % of signoff's at
       tt, 27 C. tests/test_size.py: the model's resistor at -40 C is 1.1106 of its 27 C value by
       hand. Run C8: gm_r_drift, which signoff's library cannot see, decided the core pair's
       inversion level (runs D1 to D5).
   * - R15
     - One 98 ns step at the end of the 1 us ramp left ng, pg, ncas at 2.1 to 2.5 V on a 1.15 V
       supply.
     - high
     - Breakpoints hold the 1 us ramp's step to 10 ns (9.2 ns at most) and force steps near
       20 ns through the turn-on after it and near 50 ns around the 1 ms run's turn-on, which a
       first pass finds; the bench prints rail_excursion_mv, held at 200 mV or less by a project
       row.
     - tests/test_benches.py (1 V above VDD fails, 20 mV passes). Run G0: the old bench fails
       one grid point (919 %) and hangs on another. Run G2 found the same fault in the 1 ms run at
       1 us steps (772 %, 1325 mV excursion). Run G3: all 378 points met on the first cut with
       10 and 20 ns steps. Run N5, the present bench on the sized netlist with MSTP: all 378
       points met, rail excursion at most 38.7 mV.
   * - R16
     - The untrimmed output varies 9.5 % die to die at tt.
     - high
     - ``sentrim size`` sizes the core pair, K (now 16), the PMOS mirror and the feed mirror for
       3 % over a factor of 1.44, the upper bound of a 40-sample estimate times the equations'
       measured underestimate. A project row holds the trimmed mean at ff_rhigh and ss_rlow.
     - Run Z3 (kit's ngspice library, seeds 1 to 40): 2.38 % for the mean of the 8 outputs and
       2.60 % for IOUT0 at tt, 27 C, against 1.94 % and 2.05 % by the equations. Run M3
       (signoff's 40 samples): 1.75 % and 1.92 %. With the DAC at code 16: 2.27 % and 2.47 % (run
       Z3b), 1.70 % for the mean in signoff's samples (run X3). The range covers ff_rhigh and
       ss_rlow widened by 3 sigma, by 3.0 % and 4.6 % (run X6, design notes section 13.1). The
       project row trimmed_mean_mc_ends, 40 samples each at ff_rhigh and ss_rlow, read 0.9878 to
       1.0115 uA, codes 20 to 25 and 3 to 7 (run J6). Closed.
   * - R17
     - A unit sigma of 3 % gives one failing die in nine on dnl_mc.
     - high
     - ``sentrim size`` sizes the unit for sqrt(31) sigma_unit <= 0.125 LSB, sigma_unit 2.25 % at
       the upper 90 % bound of a 40-sample estimate, over the factor of 1.44.
     - Run Z3b: 1.55 % over 40 units, upper 90 % bound 1.82 %, so 0.102 LSB at the middle step;
       tests/test_size.py holds the bound by hand. dnl_mc at most 0.157 LSB (run X2).
   * - R18
     - An NMOS pass switch in the DAC collapses at ss and fs, -40 C, 1.1 V.
     - high
     - PMOS switches, one a unit, between the unit and the cascode, gate from an inverter per
       bit; the switch's width from its drop at sf, -40 C, 1.1 V (16.0 mV at code 31, run Z3b).
     - line_sensitivity at code 16 in runs X4 (schematic) and S12 (extracted), at most 1.549 %/V
       over 9 corners and 3 temperatures. Run X0 found the per-bit switch's leakage.
   * - R19
     - Sinks of four 2.5/4 um fingers read 1.77 % per branch against 1.5 %.
     - high
     - ``sentrim size`` sizes the sinks for 1 % over 1.44: four 3.9/11.75 um fingers.
     - Run Z3: one branch 0.80 % over 40 samples (0.69 % by the equations); run M3: 0.68 %. The
       sinks' longer L raises nd; the least VDS - VDSAT of the sinks and their cascodes at sf, -40 C,
       1.1 V is 66 mV (run H8). On the match bench, 40 samples at tt: 0.834 % at most, 0.716 %
       pooled (signoff, extracted, run K4), 0.881 % and 0.806 % (``sentrim mc``, ngspice
       library, extracted, run K3). The fault mirror_finger reads -14.98 % on matching_out3
       (run K4). Closed.
   * - R20
     - With a fixed 10 ns step and the trapezoidal rule an output's current alternates 1.1 and 0.9
       of I_op, which read t90 = 19 and 60 us on settled runs.
     - high
     - ``.options method=gear`` in the start-up bench, and the measure takes means of neighbouring
       points, which cancel such an alternation.
     - tests/test_measure.py: a settled run with a +-10 % alternation reads t90 = 0 and settles
       under 1 %, also at +-12 %, where a raw point falls below 0.9.
   * - R21
     - The start-up deck holds 300,300 timepoints a point, 725 s on a busy machine, and CI runs
       54 points of it; CI did not finish in 117 minutes on 8 cores.
     - high
     - Breakpoints force small steps only where the circuit switches, and gear's error control
       runs under a loose step elsewhere. The deck is budgeted in timepoints in the CI budget of
       the design notes, with each bench's runs and core-seconds.
     - Run N3: 23,832 timepoints a point, 27 s alone on a core against 302 s for the 10 ns bench
       (run N1). Run Y2: ``taskset -c 0,1 bash .ci/run`` on a clean clone passed in 33.3 min,
       and in 38.8 min with six other cores busy (run Y1). Closed.
   * - R22
     - A study against the reference at the rows' 27 points only would catch a deck with G2's
       rate of false states one time in four, and run 2's t90 reads 0 there.
     - high
     - Each step proved by halving at the worst points, the candidate alone on the 378-point
       grid, and the 1 ms run's peak printed as peak_ramp1ms_pct.
     - Run N3: halving moved t90 by 0.0016 us, settling by 0.020 % points, the rail excursion by
       0.07 mV and the peak by 0.002 % of I_op at ss_rhigh and sf, -40 C, 1.1 V, ff_rlow, 85 C,
       1.4 V and ss_rhigh, -40 C, 1.2 V. Runs N4 and N4r: equal verdicts at the 27 points, t90
       within 0.0018 us. Run N5: all 378 points met. Run N6: the grid's largest peak, 107.3 % at
       ss_rhigh, -40 C, 1.4 V, reads 0.78 % of I_op under the 10 ns bench; no row reads it.
       Closed.
   * - R23
     - patience = 3 and 50 minutes let one hung start-up run hold CI 150 minutes, past CI's limit.
     - high
     - patience = 1; each bench's minutes three times its longest run on 2 busy cores.
     - The CI budget of the design notes (runs Y1, Y2 and Y4): startup 4 minutes (longest run
       71.7 s, in a fault), dac and trim 2, supply 3, line, gmr and tc 1. Closed.
   * - R24
     - Thinner table grids re-size the netlist, so a study's reference would belong to another
       design.
     - medium
     - The grids are kept: ``make size`` took 278 s on 2 cores (run Y2), within 10 minutes, and a
       grid study showed only L 12 um could go (run Q1, section 15 of the design notes). The
       netlist and layout are unchanged, so every run of the start-up study ran the committed
       design.
     - tests/test_tables.py: the look-up against direct operating points at 59 off-grid points,
       id_w and gm_id; 5 id_w cases miss 1 % (worst -1.86 %) and stand as expected failures and
       on signoff/pending. Open for those five.
   * - R25
     - A layout change leaves a fault's patch behind: a res_half_length that halves one of eight
       segments moves the current about 7 %, which the trim takes back, and no_startup's and
       no_pulldown's plan hunks no longer apply to a new floorplan.
     - high
     - Every patch is regenerated from its script with each layout change. res_half_length halves
       every segment of XR1 (one, as the design spec keeps R1 whole), and no_startup and
       no_pulldown take their devices out of whichever plan row holds them.
     - tests/test_faults.py applies each patch to a scratch copy and checks, without simulation,
       that it changes only what its header says (XR1's total length halved, both natives and
       MSTP gone, XMS3_0 at half width) and that the layout writer draws the copy. Run AR6: the
       four faults caught on the two-column layout. Closed.
   * - Case 1
     - t90 passes a start-up that collapses or settles in a wrong state.
     - high
     - t90 reads the last time below 0.9 I_op; three settle rows and startup_zero_forced.
     - tests/test_benches.py (collapse reads 200 us, a 1.5 I_op state reads 50 %). Runs S10, G8, C8.
   * - Case 2
     - Nothing checks constant gm; a flat current would pass the tc row.
     - high
     - Bench gmr and row gm_r_drift, 5 % or less.
     - tests/test_gmr.py (a flat 1.00 uA reads 16.6 % and fails). Run C2 found the K = 8 sizing
       at 7.04 % (fs) in the ngspice library while signoff read 4.54 % (run S4); the core pair now
       sits at gm/ID 13 (runs D1 to D5). Runs S10 and C8: 2.22 % and
       3.64 %, both at fs. The bench now holds the code of the 27 C trim search: 3.42 % in run J6
       and 4.69 % in run C10, both at ff_rhigh.
   * - K1
     - The kit's ngspice library defines the extracted cell res_xhigh_po_0p35 by another model than
       res_xhigh_po at w 0.35 um: 91.44 against 117.07 mV at 1 uA (tt, 27 C).
     - high
     - sentrim maps the cell back to res_xhigh_po at its width, as the combined library does, and
       records the count in results/corners.json.
     - tests/test_ngspice.py (the mapping, 0p35 and 1p41 cells among them). Run C8 on the
       extracted res_xhigh_po_1p41.
   * - K2
     - A DC sweep of VDD took dynamic gmin stepping at nearly every point of this block, in both
       libraries, and at a few points that landed on a false root of res_xhigh_po's
       voltage-dependent body with its node near 3.7e8 V. line_pct_per_v read 332 to 334 %/V at
       points of a 27-point run (run E9, a K = 8 cut, ff_rlow, 85 C) and of the grid run G6 (ff, 10 C), and
       line_stages 4629 %/V at tt, 85 C (run L2). The rows' own points had passed by luck.
     - high
     - The line and line_stages benches ramp VDD from 1.1 to 1.4 V over 300 ms in a transient with
       3 ms steps, after the operating point at 1.2 V: a transient point that does not converge
       cuts its step instead. ``.options gminsteps=100`` was tried and rejected: the start-up
       bench's operating point then failed. A DC solution that every fallback missed now voids a
       sentrim run. It caught the start-up operating point missing every fallback at single
       cold points on the extracted layout (runs C4, C5, C7), with its last iterate within 1e-4 of
       the solution; every bench now sets ``.options rshunt=1e12`` and none misses (run O3).
     - tests/test_ngspice.py (a run that prints "source stepping failed" fails). Run G10: the line
       bench at 9 corners and six temperatures on the extracted layout, at most 1.25 %/V.
   * - M1
     - Without MSTP, or with one far too weak, the start-up misses 20 us only at 1.1 V (21.9 us at
       ss_rhigh, -40 C, run G12), and no row or fault of CI ran at 1.1 V.
     - high
     - Project row startup_ramp_1us_low_supply (t90 after the 1 us ramp at 1.1 V, -40 C, ss_rhigh
       and sf, at most 20 us) and the planted fault no_pulldown, MSTP removed.
     - Run N5: the committed netlist reads 4.86 and 7.23 us there. Run F2: no_pulldown reads up
       to 22.01 us, 4 of 6 values over 20 us, and CI caught it (run Y2). Closed.
   * - M2
     - The fault no_startup left MSTP in, and at 85 C MSTP and leakage lifted the faulted block
       out of the zero state at fs, ff, ff_rhigh and ff_rlow (7.5 to 13.8 us, run Y1).
     - medium
     - The patch now removes MST1, MST2 and MSTP, the start-up devices.
     - Run F1: the faulted block stays in the zero state (200 us) at all 9 corners at 85 C. In
       run Y2 it read 200 us at all 27 points. Closed.
   * - M3
     - MSTP pulls pg to VSS within about 0.2 us, so the outputs may overshoot after the ramp and
       the release, and nothing reads that peak. The settle rows rose from 0.0012 % (S10) to
       3.87 % (Y1) at ff_rhigh, 85 C, from above.
     - medium
     - The start-up bench prints each run's overshoot after the ramp's end (``overshoot_pct`` in
       src/sentrim/measure.py). MSTP's size is not weighed against it yet (2/4 um is the first
       candidate, run G13).
     - tests/test_measure.py (either order, none over I_op reads 0). Runs B10 and B11: up to
       1409 % over I_op at ff_rhigh, 85 C, 1.4 V, code 31, and 754 % at ss_rhigh, -40 C, 1.1 V.
       Run B12: 1342 % with MSTP and 45 % without it on the schematic. Open, on signoff/pending.
   * - M4
     - MSTP's leakage in the normal state is shown at ff, code 16 only (26 pA, run B7), not at
       code 0 at ff_rhigh, 1.4 V, where the sense pair is weakest (run X6).
     - medium
     - None: a circuit change only if sn sits above 100 mV there, and it sits at 31.6 mV.
     - Run B8 (benches/sense_sweep.sp, schematic, combined library): 32 codes at ff, ff_rhigh,
       ff_rlow and fs, 27 and 85 C, 1.4 V. sn is highest at code 0, 31.6 mV at ff_rhigh, 85 C,
       and MSTP draws 40 pA there. Run B9, the same through sentrim's header: 34.5 mV at
       ff_rhigh, 27 C, 31 pA at most. Closed.
   * - M5
     - The sizing budget of MSTP takes the gate charge at the design point and the currents at
       ss_rhigh, -40 C (9814 fF and 603 mV in the model against 8633 fF and 765 mV in run B7).
     - low
     - Not done: evaluate both at the start-up condition.
     - Owed: a tests/test_size.py case holding the model's need on pg within 10 % of the bench.
       Open.
   * - M6
     - The design notes left MSTP out of the topology and called no whole run after MSTP.
     - low
     - Mended in the design notes (sections 1, 6, 13.4 and the runs).
     - Closed.
   * - M7
     - The notes quoted "33 of 45 values" for no_startup, which does not add up over 27 points
       and 3 codes.
     - low
     - The notes count from the post scripts' prints: 69 of 81 values at 200 us.
     - Closed.
   * - M8
     - dnl and dnl_mc moved from S12 to Y1 (0.0044 to 0.0131 LSB, 0.152 to 0.175 LSB) though
       only MSTP changed.
     - low
     - None: MSTP adds a device to each mismatch draw, which the sizing report shows too (run
       Z3c); the nominal dnl move is not explained.
     - Owed: the dac bench at ss_rhigh, 27 C on efd5197 with MSTP's gate tied to VSS. Open.
   * - R26
     - A factor-of-2 range takes lengths past the 20 um that the combined library models and
       widths into the unjoined bins between 0.42 and 0.84 um, where the two libraries differ by up
       to 70 mV in VGS; a landing with margins in the kit's ngspice library alone can lose them in
       signoff's.
     - high
     - ``bounds`` clips each of the 12 variables to its factor of 2, lvt L to the tables' 20 um, W
       to 0.84 um and up, the bias devices to 1 um and up, on the 5 nm grid. The headroom
       constraint asks each device's margin plus the libraries' measured difference at ss and sf,
       -40 C, 1.1 V (runs RF0 and RF1). A varied size on a bin edge of the kit's models moves one
       grid step, since MBP2 at L 8 um ran another bin as a deck parameter than as a literal.
     - tests/test_refine.py: the ranges, 300 random candidates with no rule broken, a device at L
       20.05 um, W 0.6 um, a bias device at 0.9 um and a size off the grid each caught.
       tests/test_refinement_runs.py holds a refined netlist to the rules. Run RF12, the whole
       sign-off on the refined layout. Closed.
   * - R27
     - Sessions on one loaded libngspice share one circuit, so one corner can read another's
       figures with no error.
     - high
     - One ``ngspice -p`` process a corner, each in its own folder (src/sentrim/session.py). Every
       point reads a corner mark source in the circuit and the analysis temperature, and the
       session checks both.
     - tests/test_session.py: two sessions at once each read their own corner and figures, the
       model-load count, A then B then A within 1e-9, a dead, silent or garbled session failing
       with its corner named, a false root read as such. Run RF11: 6 model loads for 6 corners.
       Closed.
   * - R28
     - Unpinned numpy and scipy move a refinement that stops at a count, and [[rebuilt]] fails
       with no change in the repository.
     - high
     - pyproject pins numpy 2.4.6, scipy 1.17.1 and optuna 5.1.0; the netlist's header names them;
       ``sentrim size`` exits 2 under any other release.
     - tests/test_refinement_runs.py: the pins against src/sentrim/size/versions.py, the refusal
       for each package, two small refinements with equal netlists. [[rebuilt]] in CI (run Y9).
       Closed.
   * - R29
     - An evaluation costs more than the plan's bare loop, so 400 of them would take ``make size``
       past 10 minutes on 2 cores; a Verilog-A fit in ``make design`` would load every fault's build.
     - medium
     - The count, 110, is set from one evaluation timed on 2 cores (run RF7), and each session
       drops its plots after every point, which kept a session 30 % faster over 400 points. The
       Verilog-A view is not built yet (signoff/pending).
     - The CI budget table's lines for the refinement and ``make size`` on 2 cores (run Y9).
       Open for the Verilog-A view's line.
   * - K3
     - After a short power-down nd keeps about 0.35 V and the sense lets go at once; at sf, -40 C
       the core then climbs alone for up to 38.5 us.
     - high
     - The power-up hold MPH, MHC, MCH, MHD keeps sn high after every rise of VDD.
     - The restart bench and its rows; the fault no_hold. Closed.
   * - K4
     - The datasheet gave run DS1's figures of the layout before the refinement, named no device
       for the outputs' load and no trim code for psrr.
     - medium
     - ``make datasheet`` from the sign-off run after the power-up hold; the load and code named.
     - tests/test_datasheet.py against that run's values. Closed.
