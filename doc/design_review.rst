Design review, second round
===========================

Cases found by reading the plan and the specification, entered here where they held for the plan.
Each names what the project did about it and the run or test that shows it.

Case 1: t90 passes a start-up that collapses or settles in a wrong state
------------------------------------------------------------------------

The case held for the plan. Definition 7 checks only the last rising crossing of 0.9 I_op; the
state the outputs end in is never checked, and I_op comes from a separate DC solution.

What was done:

1. The startup bench reads t90 as the last time the smallest output (over its I_op) is below 0.9,
   so an output that falls below 0.9 I_op after the ramp and stays there reads the run length
   (200 us) and fails. The test ``test_collapse_after_ramp`` feeds the bench an output that rises
   to 0.95 I_op before the ramp's end and falls to 0.3 I_op: t90 reads 200 us.
2. The bench prints ``settle_ramp1us_pct``, ``settle_ramp1ms_pct`` and ``settle_zero_pct``: the
   largest ``|I/I_op - 1|`` of any output from 20 us after the ramp's end (or from 20 us in the
   zero-state run) to the end of the run. Three project rows hold them at or under 10 % at 9
   corners x 3 temperatures (startup_settle_ramp1us, startup_settle_ramp1ms,
   startup_settle_zero). The test ``test_wrong_high_state`` feeds outputs that settle at 1.5 I_op:
   t90 passes, the settle figures read 50 % and fail.
3. A fourth project row, startup_zero_forced, holds the smallest output at the start of the
   zero-state run under 10 % of its I_op, so the zero-state run fails if .ic did not reach the
   gate nets of the netlist under test.

On the extracted layout the settle figures are at most 1.27 % (run S2 of the design notes).

Case 2: nothing checks constant gm
----------------------------------

The case held for the plan: gm is compared with the equation model only at tt, 27 C, and the tc
stretch row would reward a flat current over temperature, which is not constant gm.

What was done: a project check, built as the command bench ``gmr`` with the row gm_r_drift.
At each corner it runs three decks, at -40, 27 and 85 C, with one code (the only one that exists
until the trim DAC; with the DAC, the code found at 27 C is to be held). Each reads gm of the
IOUT0 load, the receiving block's input device of definition 1, and R of a test res_xhigh_po of
the core resistor's size (0.35/15.9 um) from V/I at 1 uA. The figure is
``gm_r_drift_pct = 100 max over T in {-40, 85} C of |gmR(T)/gmR(27 C) - 1|`` and the stated
limit is 5 %. The tc stretch row never overrides it.

Results: on the extracted layout gm_r_drift_pct is at most 2.41 % (tt; 1.96 % to 2.41 % over the
9 corners), against 5 % (run S2 of the design notes). A fixture with an ideal flat 1.00 uA on
every output reads 16.6 % and fails (test ``test_gmr.py``): the load sits in moderate inversion
at 1 uA (gm/I = 11.2 /V at tt, 27 C), so the drift is smaller than the 29 % of the weak-inversion
estimate, but still more than three times the limit.

A fact found while building it: in ngspice 45 with the kit's combined library, res_xhigh_po shows
almost no temperature dependence: 1 uA through 0.35/15.9 um gave 117.058, 117.064 and 117.048 mV
at -40, 27 and 85 C (run T1, one deck per temperature with ``.temp``, tt). Its body resistor is a
voltage-dependent expression, which ngspice evaluates as a behavioural element, and the model's
tc1 of -1.47e-3 /C is not applied. The core current's temperature slope in every run of this
project therefore carries no resistor TC.
