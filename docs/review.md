# sentrim: the project's review table

One row per finding of the plan's design review (R1 to R13), naming the test or run that covers
it and its result, or "not built yet" with the step of the architecture's order of work it waits
for. A finding is closed only by its test or run. Runs are named as in the design notes (section
Runs): S2 is `signoff run signoff/bias_core.toml` on 2026-12-21 on the extracted layout of the committed netlist.

| id | finding, in short | covered by | result |
|---|---|---|---|
| R1 | the search rounded down and missed the nearest code | not built yet: trim.py and its tests, rows trim_agree and trim_agree_mc (step 3, the trim issue) | open, in signoff/pending |
| R2 | a fault copy with a stale build, or a check inside `make design`, hides a fault | `make design` is phony, rebuilds the GDS from the netlist every time and holds no check; the layout writer reads every size from the netlist (tests/test_layout.py: the writer refuses a plan device missing from the netlist and the reverse). Fault no_startup, planted by signoff in a copy, patches netlist and plan and is caught in S2. The resistor check (extracted xhigh_po L and W against the netlist's) is not built yet (step 3) | no_startup caught in S2; resistor check open, in signoff/pending |
| R3 | ngspice redraws mismatch at every reset | not built yet: ngspice.py's seed line and its test (step 2, the sizing issue) | open, in signoff/pending (command sentrim-tables, sentrim-size) |
| R4 | dev_k included I_k in the mean | not built yet: the match bench and measure.py's test (step 4) | open, in signoff/pending |
| R5 | nfet_03v3_nvt runs only at L 0.5 to 0.908 um | the natives are 0.42/0.9 um, inside the modelled bins; every start-up run of S2 loads them. The tables.py test is not built yet (step 2) | sizes in bins; tables test open |
| R6 | the resistor corners were not the current's extremes | rows at the 9 corners in S2; untrimmed output 0.834 uA (ff_rhigh) to 1.233 uA (ss_rlow) at 27 C (design notes, section 7, run H2). The datasheet's trim range is not built yet | rows run at 9 corners; datasheet open |
| R7 | each sink and DAC unit takes the whole VDD step | cascoded sinks, diode and fixed mirror; line_sensitivity in S2: at most 1.868 %/V at sf, -40 C, extracted, 9 corners x 3 temperatures; per-stage shares in the design notes, section 3 (run L1): core 1.48, fixed mirror 0.20, sinks 0.41 %/V at most | met; the DAC's share waits for the DAC (step 3) |
| R8 | dnl and dac_monotonic ran without mismatch | not built yet: rows dnl_mc and dac_monotonic_mc (step 3) | open, in signoff/pending |
| R9 | the Verilog-A view was fitted to results CI never makes | not built yet: the view and its [[rebuilt]] entry (step 6) | open, in signoff/pending |
| R10 | no library section joins ss or ff devices with high or low R | signoff composes the corners for its own runs (S2). sentrim's own header and its 2300 N ohm test are not built yet (step 2) | open for sentrim, in signoff/pending |
| R11 | headroom was planned on 0.4 V and 0.5 V | low-voltage cascodes with tracking bias; headroom table at ss and sf, -40 C, 1.1 V in the design notes, section 2 (run H1): every device of a current path keeps at least 86 mV of VDS - VDSAT; line and start-up rows at -40 C in S2 | met |
| R12 | the native's leakage left the core at 0.65 fA | two natives inject into ng and ncas while the sense node is high; injection budget at ss_rhigh, -40 C in the design notes, section 4 (run B1): 41.8 uA against 24 nA (ng) and 55 nA (ncas); rows startup_ramp_1us, startup_ramp_1ms and startup_zero_state met at 9 corners x 3 temperatures in S2 (t90 at most 2.2 us); fault no_startup caught in S2 | met |
| R13 | sinks of several um2 and DAC units of 0.84/4 um | sinks of 4 x 2.5/4 um = 40 um2 (design notes, section 5); rows matching_out0..7 and the DAC's unit sigma are not built yet (steps 3 and 4) | sized; rows open, in signoff/pending |

The second round of review cases is tracked in the second-round review notes ("Design review, second round").
