Design review table
===================

One row per finding of the plan's review (R1 to R20), of the project's second round (Case 1 and
Case 2) and of the work since (K1). A finding is closed only by the test or run in its last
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
     - Not built yet: the search ends by taking c or c + 1, whichever is nearer.
     - Owed: trim.py tests, rows trim_agree and trim_agree_mc. Open, on signoff/pending.
   * - R2
     - A fault copy with a stale build, or a check inside ``make design``, hides a fault.
     - high
     - ``make design`` is phony and holds no check; the layout writer reads every size from the
       netlist. Resistor sizes are compared by signoff's LVS, so the project builds no resistor
       check of its own.
     - tests/test_layout.py (plan and netlist refused apart). Run V1: a layout drawn with L 17.49 um
       against the netlist's 15.9 um fails signoff's LVS with "XR1 is res_xhigh_po W=0.35 L=15.9
       in the schematic and W=0.35 L=17.49 in the layout". Fault no_startup caught in run S3.
   * - R3
     - ngspice redraws mismatch at every reset unless the seed is in the netlist.
     - high
     - sentrim's header writes ``.option seed=N`` for a mismatch sample.
     - tests/test_ngspice.py: one device of an ss_rhigh sample reads equal currents across a reset
       with the seed line and different ones without it. Closed for the header; the sizing work's
       mismatch runs use it.
   * - R4
     - dev_k counted I_k in the mean, so its sigma read sqrt(7/8) of one branch's.
     - high
     - The locked figure carries sqrt(8/7).
     - Owed: the match bench and its measure test. Open, on signoff/pending.
   * - R5
     - nfet_03v3_nvt outside its modelled sizes stops every bench.
     - high
     - The natives are 0.42/0.8 um, a size both the combined and the ngspice library model.
     - Runs S3 (combined) and C1 (ngspice library) load them at every corner. The tables test is
       owed with the sizing work.
   * - R6
     - The resistor corners in the table were not the current's extremes.
     - medium
     - Table holds ss_rlow and ff_rhigh (9 corners).
     - Every row of run S3 at 9 corners. Untrimmed IOUT0 0.834 uA (ff_rhigh) to 1.233 uA (ss_rlow)
       at 27 C, run H2.
   * - R7
     - Each sink and DAC unit takes the whole VDD step on its drain.
     - high
     - Cascoded sinks, diode and feed; line budget split by stage.
     - line_sensitivity in run S3, and per-stage shares in run L1. The DAC's share waits for the DAC.
   * - R8
     - dnl and dac_monotonic ran without mismatch.
     - high
     - Rows dnl_mc and dac_monotonic_mc.
     - Owed with the DAC. Open, on signoff/pending.
   * - R9
     - The Verilog-A view was fitted to results CI never makes.
     - medium
     - ``make design`` fits it to the extracted netlist's 32-code sweep.
     - Owed with the views. Open, on signoff/pending.
   * - R10
     - No library section joins ss or ff devices with high or low R.
     - high
     - sentrim composes the crossings from the ngspice library's own corner and r+c files.
     - tests/test_ngspice.py: N squares at ss_rhigh read 2300 N ohm plus the heads by hand, and a
       header with typical R fails that comparison.
   * - R11
     - Headroom planned on 0.4 V and 0.5 V; the kit gives 0.90 to 0.95 V VSG at ss and sf, -40 C.
     - high
     - Low-voltage cascodes with tracking bias; budget from simulated values.
     - Run H1: every current-path device keeps 86 mV or more of VDS - VDSAT at ss and sf, -40 C,
       1.1 V.
   * - R12
     - A native with its gate at VSS leaves the core at 0.65 fA.
     - high
     - Two natives inject into ng and ncas while the sense node is high.
     - Run B1 (injection budget); the start-up rows in runs S3, G3 and C1; fault no_startup caught
       in run S3.
   * - R13
     - Sinks of several um2 and DAC units of 0.84/4 um mismatch too much.
     - high
     - Sinks 4 x 2.5/4 um; R19 shows they need more.
     - Owed: matching rows. Open, on signoff/pending.
   * - R14
     - signoff's combined library drops res_xhigh_po's tc1, so its -40 and 85 C figures miss about
       12 % of current drift.
     - high
     - sentrim's header from the kit's ngspice library; ``sentrim corners`` on the extracted
       netlist stands in for the temperature rows; a 'tool:' row on signoff/pending.
     - tests/test_ngspice.py: R at 85 C below R at 27 C; header IOUT0 within 1 % of signoff's at
       tt, 27 C. Run C1.
   * - R15
     - One 98 ns step at the end of the 1 us ramp left ng, pg, ncas at 2.1 to 2.5 V on a 1.15 V
       supply.
     - high
     - Maximum step 10 ns in the 1 us ramp and zero-state runs and 20 ns in the 1 ms run; the
       bench prints rail_excursion_mv, held at 200 mV or less by a project row.
     - tests/test_benches.py (1 V above VDD fails, 20 mV passes). Run G0: the old bench fails
       one grid point (919 %) and hangs on another. Run G2 found the same fault in the 1 ms run at
       1 us steps (772 %, 1325 mV excursion), so that run takes 20 ns. Run G3: all 378 points met.
   * - R16
     - The untrimmed output varies 9.5 % die to die at tt.
     - high
     - Owed with the sizing work: core pair, K and mirrors sized for 3 %.
     - Owed: a 40-sample run. Open.
   * - R17
     - A unit sigma of 3 % gives one failing die in nine on dnl_mc.
     - high
     - Owed with the DAC: sqrt(31) sigma_unit <= 0.125 LSB.
     - Owed: unit sigma on 40 samples, dnl_mc. Open.
   * - R18
     - An NMOS pass switch in the DAC collapses at ss and fs, -40 C, 1.1 V.
     - high
     - Owed with the DAC: PMOS switches with an inverter per bit, or gate switches.
     - Owed: line_sensitivity with the DAC. Open.
   * - R19
     - Sinks of four 2.5/4 um fingers read 1.77 % per branch against 1.5 %.
     - high
     - Owed with the match bench: four 2.5/9 um fingers read 0.95 %.
     - Owed: matching_out0..7. Open, on signoff/pending.
   * - R20
     - With a fixed 10 ns step and the trapezoidal rule an output's current alternates 1.1 and 0.9
       of I_op, which read t90 = 19 and 60 us on settled runs.
     - high
     - ``.options method=gear`` in the start-up bench, and the measure takes means of neighbouring
       points, which cancel such an alternation.
     - tests/test_measure.py: a settled run with a +-10 % alternation reads t90 = 0 and settles
       under 1 %, also at +-12 %, where a raw point falls below 0.9.
   * - Case 1
     - t90 passes a start-up that collapses or settles in a wrong state.
     - high
     - t90 reads the last time below 0.9 I_op; three settle rows and startup_zero_forced.
     - tests/test_benches.py (collapse reads 200 us, a 1.5 I_op state reads 50 %). Runs S3, G3.
   * - Case 2
     - Nothing checks constant gm; a flat current would pass the tc row.
     - high
     - Bench gmr and row gm_r_drift, 5 % or less.
     - tests/test_gmr.py (a flat 1.00 uA reads 16.6 % and fails). Runs S3 and C1.
   * - K1
     - The kit's ngspice library defines the extracted cell res_xhigh_po_0p35 by another model than
       res_xhigh_po at w 0.35 um: 91.44 against 117.07 mV at 1 uA (tt, 27 C).
     - high
     - sentrim maps the cell back to res_xhigh_po at its width, as the combined library does, and
       records the count in results/corners.json.
     - tests/test_ngspice.py (the mapping). Run C1.
