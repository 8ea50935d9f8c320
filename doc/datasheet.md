# bias_core datasheet

Written by `make datasheet` (`python -m sentrim.datasheet`) from signoff's values of run SU4
and the limits table. Do not edit.

bias_core is a constant-gm bias reference on SKY130 at 1.2 V. Eight NMOS sinks, IOUT0 to IOUT7,
each carry 1 uA once the 5-bit trim DAC is set to the code that the trim search finds at 27 C.
The figures below are those of the extracted layout over the nine corners and, where a row says
so, over temperature, supply and 40 mismatch samples, in the kit's combined library. Each
output sinks 1 uA into a diode-connected pfet_01v8_lvt (W 2 um, L 1 um) from VDD. The figures
hold for that load; a standard-Vt PMOS diode leaves the sink too little voltage.

## Ports

| port | direction | function |
|---|---|---|
| VDD | inout | supply, 1.2 V (1.1 to 1.4 V) |
| VSS | inout | ground |
| TRIM0 | in | trim code bit, CMOS level, TRIM4 the MSB |
| TRIM1 | in | trim code bit, CMOS level, TRIM4 the MSB |
| TRIM2 | in | trim code bit, CMOS level, TRIM4 the MSB |
| TRIM3 | in | trim code bit, CMOS level, TRIM4 the MSB |
| TRIM4 | in | trim code bit, CMOS level, TRIM4 the MSB |
| IOUT0 | out | current sink output, 1 uA into a diode-connected pfet_01v8_lvt (W 2 um, L 1 um) from VDD. The figures hold for that load; a standard-Vt PMOS diode leaves the sink too little voltage. |
| IOUT1 | out | current sink output, 1 uA into a diode-connected pfet_01v8_lvt (W 2 um, L 1 um) from VDD. The figures hold for that load; a standard-Vt PMOS diode leaves the sink too little voltage. |
| IOUT2 | out | current sink output, 1 uA into a diode-connected pfet_01v8_lvt (W 2 um, L 1 um) from VDD. The figures hold for that load; a standard-Vt PMOS diode leaves the sink too little voltage. |
| IOUT3 | out | current sink output, 1 uA into a diode-connected pfet_01v8_lvt (W 2 um, L 1 um) from VDD. The figures hold for that load; a standard-Vt PMOS diode leaves the sink too little voltage. |
| IOUT4 | out | current sink output, 1 uA into a diode-connected pfet_01v8_lvt (W 2 um, L 1 um) from VDD. The figures hold for that load; a standard-Vt PMOS diode leaves the sink too little voltage. |
| IOUT5 | out | current sink output, 1 uA into a diode-connected pfet_01v8_lvt (W 2 um, L 1 um) from VDD. The figures hold for that load; a standard-Vt PMOS diode leaves the sink too little voltage. |
| IOUT6 | out | current sink output, 1 uA into a diode-connected pfet_01v8_lvt (W 2 um, L 1 um) from VDD. The figures hold for that load; a standard-Vt PMOS diode leaves the sink too little voltage. |
| IOUT7 | out | current sink output, 1 uA into a diode-connected pfet_01v8_lvt (W 2 um, L 1 um) from VDD. The figures hold for that load; a standard-Vt PMOS diode leaves the sink too little voltage. |

## Specification, run SU4

signoff's verdict: SIGNOFF OPEN.

| row | figure | limit | worst | where | values | status |
|---|---|---|---|---|---|---|
| supply_current | supply.idd_ua | <= 5 uA | 2.598 uA | tt | 1 | met |
| trimmed_output | trim.iout_ua | 0.97 to 1.03 uA | 0.9878 uA | ff_rlow | 9 | met |
| trim_agree | trim.code_diff | = 0 | 0 | tt | 9 | met |
| trim_agree_mc | trim.code_diff | = 0 | 0 | tt sample 1 | 40 | met |
| dac_monotonic | dac.rising_steps | >= 31 | 31 | tt temp=-40 | 27 | met |
| dac_monotonic_mc | dac.rising_steps | >= 31 | 31 | tt sample 1 | 40 | met |
| dnl | dac.dnl_abs_max_lsb | <= 0.5 LSB | 0.02552 LSB | ss_rlow temp=-40 | 27 | met |
| dnl_mc | dac.dnl_abs_max_lsb | <= 0.5 LSB | 0.2325 LSB | tt sample 13 | 40 | met |
| line_sensitivity | line.line_pct_per_v | <= 8 %/V | 1.411 %/V | sf temp=-40 | 216 | met |
| startup_ramp_1us | startup.t90_ramp1us_us | <= 20 us | 0.4466 us | ss_rlow temp=-40 | 81 | met |
| startup_ramp_1ms | startup.t90_ramp1ms_us | <= 20 us | 0 us | tt temp=-40 | 27 | met |
| startup_zero_state | startup.t90_zero_us | <= 20 us | 0.4812 us | ss_rlow temp=85 | 81 | met |
| matching_out0 | match.dev0_pct | mean +- 3 sigma within -4.5 to 4.5 % | -2.578 % | tt, 3sigma of 40 samples | 2 | met |
| matching_out1 | match.dev1_pct | mean +- 3 sigma within -4.5 to 4.5 % | -1.821 % | tt, 3sigma of 40 samples | 2 | met |
| matching_out2 | match.dev2_pct | mean +- 3 sigma within -4.5 to 4.5 % | -2.74 % | tt, 3sigma of 40 samples | 2 | met |
| matching_out3 | match.dev3_pct | mean +- 3 sigma within -4.5 to 4.5 % | 2.158 % | tt, 3sigma of 40 samples | 2 | met |
| matching_out4 | match.dev4_pct | mean +- 3 sigma within -4.5 to 4.5 % | -2.059 % | tt, 3sigma of 40 samples | 2 | met |
| matching_out5 | match.dev5_pct | mean +- 3 sigma within -4.5 to 4.5 % | 2.585 % | tt, 3sigma of 40 samples | 2 | met |
| matching_out6 | match.dev6_pct | mean +- 3 sigma within -4.5 to 4.5 % | 2.166 % | tt, 3sigma of 40 samples | 2 | met |
| matching_out7 | match.dev7_pct | mean +- 3 sigma within -4.5 to 4.5 % | -2.104 % | tt, 3sigma of 40 samples | 2 | met |

## The project's own rows

| row | figure | limit | worst | where | values | status |
|---|---|---|---|---|---|---|
| startup_settle_ramp1us | startup.settle_ramp1us_pct | <= 10 % | 5.513 % | ff_rhigh temp=85 | 81 | met |
| startup_settle_ramp1ms | startup.settle_ramp1ms_pct | <= 10 % | 0.002517 % | tt temp=85 | 81 | met |
| startup_settle_zero | startup.settle_zero_pct | <= 10 % | 5.396 % | ff_rhigh temp=85 | 81 | met |
| startup_rail_excursion | startup.rail_excursion_mv | <= 200 mV | 16.64 mV | sf temp=85 | 108 | met |
| startup_zero_forced | startup.zero_start_pct | <= 10 % | 0.007118 % | ff_rhigh temp=85 | 81 | met |
| startup_ramp_1us_low_supply | startup.t90_ramp1us_us | <= 20 us | 0.7433 us | ss_rhigh temp=-40 vdd=1.1 | 6 | met |
| startup_restart | restart.t90_restart_us | <= 20 us | 0.2961 us | ss_rlow temp=-40 | 322 | met |
| startup_restart_low_supply | restart.t90_restart_us | <= 20 us | 0.5216 us | ss_rhigh temp=-40 vdd=1.1 | 24 | met |
| startup_settle_restart | restart.settle_restart_pct | <= 10 % | 5.454 % | ff_rhigh temp=85 | 324 | met |
| restart_rail_excursion | restart.rail_excursion_mv | <= 200 mV | 0 mV | tt temp=-40 | 27 | met |
| gm_r_drift | gmr.gm_r_drift_pct | <= 5 % | 2.793 % | ff_rhigh | 9 | met |
| trimmed_mean_mc_ends | trim.iout_mean_ua | 0.97 to 1.03 uA | 1.012 uA | ss_rlow sample 23 | 80 | met |

## Stretch rows

| row | figure | limit | worst | where | values | status |
|---|---|---|---|---|---|---|
| supply_current_all | supply.idd_ua | <= 5 uA | 3.915 uA | ff_rlow temp=85 | 27 | met |
| tc | tc.tc_ppm_per_c | <= 1000 ppm/C | 2785 ppm/C | ss_rlow | 9 | missed |
| psrr | psrr.psrr_1mhz_db | >= 22 dB | 8.29 dB | ff_rhigh, at trim code 16 | 72 | missed |
| area | bias_core.area_um2 | <= 20000 um2 | 6.006e+04 um2 | the bounding box of bias_core | 1 | missed |
| trimmed_mean_mc | trim.iout_mean_ua | 0.97 to 1.03 uA | 1.01 uA | tt sample 37 | 40 | met |
| gm_r | gmr.gm_r | none | 1.538 | ss_rhigh | 9 | printed |

Every row not met or not built stands on signoff/pending with its reason.
