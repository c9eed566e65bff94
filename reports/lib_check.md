# Independent Liberty check (python -m alder.libcheck; make libcheck)

Netlists: pex/ (Magic R+C extraction). Decks: alder/libcheck/bench.py, not the characterizer's; definitions and tolerances: alder/libcheck/checks.py. Generated; do not edit.

## alder_sc__tt_027C_1v80_lv1v20.lib

| entry type | compared | failed | largest abs(file - simulated) / simulated | largest share of the tolerance |
|---|---|---|---|---|
| capacitance | 35 | 2 | 19.40 % | 1.70 |
| cell_fall | 22 | 0 | 0.70 % | 0.10 |
| cell_leakage_power | 33 | 0 | 63.00 % | 0.01 |
| cell_rise | 22 | 0 | 0.39 % | 0.07 |
| clk->Q cell_fall | 14 | 0 | 0.29 % | 0.08 |
| clk->Q cell_rise | 14 | 0 | 0.78 % | 0.21 |
| clk->Q fall_transition | 14 | 0 | 3.08 % | 0.42 |
| clk->Q rise_transition | 14 | 0 | 2.88 % | 0.40 |
| fall_capacitance | 35 | 2 | 19.40 % | 1.70 |
| fall_transition | 22 | 0 | 2.10 % | 0.21 |
| hold_rising fall_constraint | 17 | 2 | - | - |
| hold_rising rise_constraint | 17 | 6 | - | - |
| internal_power fall_power (input) | 24 | 0 | 4.67 % | 0.30 |
| internal_power fall_power (output) | 29 | 0 | 1.43 % | 0.13 |
| internal_power rise_power (input) | 24 | 0 | 2.03 % | 0.13 |
| internal_power rise_power (output) | 29 | 0 | 1.94 % | 0.16 |
| leakage_power | 118 | 0 | 1.45 % | 0.01 |
| max_capacitance | 18 | 0 | 0.00 % | - |
| max_transition | 18 | 0 | 0.00 % | - |
| min_pulse_width fall_constraint | 7 | 0 | - | - |
| min_pulse_width rise_constraint | 7 | 0 | - | - |
| rise_capacitance | 35 | 2 | 19.39 % | 1.70 |
| rise_transition | 22 | 0 | 0.93 % | 0.11 |
| setup_rising fall_constraint | 17 | 2 | - | - |
| setup_rising rise_constraint | 17 | 4 | - | - |
| timing_sense | 11 | 0 | - | - |
| transition at max_capacitance | 18 | 18 | 30.30 % | - |

## alder_sc__ss_125C_1v62_lv0v81.lib

| entry type | compared | failed | largest abs(file - simulated) / simulated | largest share of the tolerance |
|---|---|---|---|---|
| capacitance | 35 | 2 | 19.43 % | 1.70 |
| cell_fall | 22 | 0 | 0.61 % | 0.10 |
| cell_leakage_power | 33 | 0 | 23.15 % | 0.00 |
| cell_rise | 22 | 0 | 0.39 % | 0.08 |
| clk->Q cell_fall | 14 | 0 | 0.43 % | 0.12 |
| clk->Q cell_rise | 14 | 0 | 0.07 % | 0.02 |
| clk->Q fall_transition | 14 | 0 | 2.12 % | 0.32 |
| clk->Q rise_transition | 14 | 0 | 2.27 % | 0.35 |
| fall_capacitance | 35 | 2 | 19.45 % | 1.70 |
| fall_transition | 22 | 0 | 1.32 % | 0.15 |
| hold_rising fall_constraint | 17 | 2 | - | - |
| hold_rising rise_constraint | 17 | 6 | - | - |
| internal_power fall_power (input) | 24 | 0 | 3.57 % | 0.21 |
| internal_power fall_power (output) | 29 | 0 | 1.46 % | 0.06 |
| internal_power rise_power (input) | 24 | 0 | 2.78 % | 0.18 |
| internal_power rise_power (output) | 29 | 0 | 1.61 % | 0.13 |
| leakage_power | 118 | 0 | 0.01 % | 0.00 |
| max_capacitance | 18 | 0 | 0.00 % | - |
| max_transition | 18 | 0 | 0.00 % | - |
| min_pulse_width fall_constraint | 7 | 0 | - | - |
| min_pulse_width rise_constraint | 7 | 0 | - | - |
| rise_capacitance | 35 | 2 | 19.42 % | 1.70 |
| rise_transition | 22 | 0 | 0.49 % | 0.07 |
| setup_rising fall_constraint | 17 | 2 | - | - |
| setup_rising rise_constraint | 17 | 4 | - | - |
| timing_sense | 11 | 0 | - | - |
| transition at max_capacitance | 18 | 18 | 45.63 % | - |

## Failures (76)

- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__buf_2 X transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 1.70519 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__buf_4 X transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 1.75949 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__dfxtp_1 Q transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 1.6842 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__edfxtp_1 Q transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 1.9764 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__edfxtp_1 DE rise_capacitance [the largest of !D IQ=1 CLK low 3.73/3.73 fF; !D IQ=1 CLK high 3.73/3.73 fF; D IQ=0 CLK low 3.03/3.02 fF; D IQ=0 CLK high 3.03/3.02 fF]: Liberty 0.00303034, simulated 0.00373271 (tolerance 0.000423)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__edfxtp_1 DE fall_capacitance [the largest of !D IQ=1 CLK low 3.73/3.73 fF; !D IQ=1 CLK high 3.73/3.73 fF; D IQ=0 CLK low 3.03/3.02 fF; D IQ=0 CLK high 3.03/3.02 fF]: Liberty 0.00303114, simulated 0.0037286 (tolerance 0.000423)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__edfxtp_1 DE capacitance [the largest of !D IQ=1 CLK low 3.73/3.73 fF; !D IQ=1 CLK high 3.73/3.73 fF; D IQ=0 CLK low 3.03/3.02 fF; D IQ=0 CLK high 3.03/3.02 fF]: Liberty 0.00303071, simulated 0.00373066 (tolerance 0.000423)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__edfxtp_1 DE setup_rising fall_constraint [clock slew 0.01 ns, DE slew 0.01 ns]: Liberty 0.140625, simulated captures at 0.1456/0.1356 ns: !D IQ=1 (stay): no/no; D IQ=0 (stay): yes/no (every condition must capture at value + margin, one must not at value - margin)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__edfxtp_1 DE hold_rising rise_constraint [clock slew 0.01 ns, DE slew 0.01 ns]: Liberty -0.122656, simulated captures at -0.1177/-0.1277 ns: !D IQ=1 (stay): no/no; D IQ=0 (stay): yes/no (every condition must capture at value + margin, one must not at value - margin)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__edfxtp_1 DE hold_rising fall_constraint [clock slew 0.01 ns, DE slew 0.01 ns]: Liberty -0.132575, simulated captures at -0.1276/-0.1376 ns: !D IQ=1: no/no; D IQ=0: yes/no (every condition must capture at value + margin, one must not at value - margin)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__inv_1 Y transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 1.7039 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__inv_2 Y transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 1.7339 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__inv_4 Y transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 1.7841 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__lsdcvs_1 X transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 2.08001 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__lsdcvs_2 X transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 2.15193 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__lsdfxtp_1 Q transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 1.9764 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__lsnand2_1 X transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 1.7757 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__lsnand2_1 X transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 1.7774 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__lsnor2_1 X transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 1.7768 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__lsnor2_1 X transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 1.7769 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__lssdfxtp_1 Q transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 1.9764 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__lssdfxtp_1 SCE setup_rising rise_constraint [clock slew 0.01 ns, SCE slew 0.01 ns]: Liberty 0.0894739, simulated captures at 0.09447/0.08447 ns: D&!SCD IQ=1: yes/no; !D&SCD IQ=0: no/no (every condition must capture at value + margin, one must not at value - margin)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__lssdfxtp_1 SCE hold_rising rise_constraint [clock slew 0.01 ns, SCE slew 0.01 ns]: Liberty -0.0433, simulated captures at -0.0383/-0.0483 ns: D&!SCD IQ=0: yes/no; !D&SCD IQ=1: no/no (every condition must capture at value + margin, one must not at value - margin)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__sdfxtp_1 Q transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 1.6857 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__sdfxtp_1 SCE setup_rising rise_constraint [clock slew 0.01 ns, SCE slew 0.01 ns]: Liberty 0.0954749, simulated captures at 0.1005/0.09047 ns: D&!SCD IQ=1: yes/no; !D&SCD IQ=0: no/no (every condition must capture at value + margin, one must not at value - margin)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__sdfxtp_1 SCE hold_rising rise_constraint [clock slew 0.01 ns, SCE slew 0.01 ns]: Liberty -0.0457402, simulated captures at -0.04074/-0.05074 ns: D&!SCD IQ=0: yes/no; !D&SCD IQ=1: no/no (every condition must capture at value + margin, one must not at value - margin)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__sdfxtp_2 Q transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 1.733 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__sdfxtp_2 SCE setup_rising rise_constraint [clock slew 0.01 ns, SCE slew 0.01 ns]: Liberty 0.0870707, simulated captures at 0.09207/0.08207 ns: D&!SCD IQ=1: yes/no; !D&SCD IQ=0: no/no (every condition must capture at value + margin, one must not at value - margin)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__sdfxtp_2 SCE hold_rising rise_constraint [clock slew 0.01 ns, SCE slew 0.01 ns]: Liberty -0.0443322, simulated captures at -0.03933/-0.04933 ns: D&!SCD IQ=0: yes/no; !D&SCD IQ=1: no/no (every condition must capture at value + margin, one must not at value - margin)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__sedfxtp_1 Q transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 1.6862 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__sedfxtp_1 DE rise_capacitance [the largest of !D&!SCD&!SCE IQ=1 CLK low 3.6/3.6 fF; !D&!SCD&!SCE IQ=1 CLK high 3.6/3.6 fF; D&!SCD&!SCE IQ=0 CLK low 2.9/2.9 fF; D&!SCD&!SCE IQ=0 CLK high 2.9/2.9 fF]: Liberty 0.00290517, simulated 0.00360414 (tolerance 0.00041)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__sedfxtp_1 DE fall_capacitance [the largest of !D&!SCD&!SCE IQ=1 CLK low 3.6/3.6 fF; !D&!SCD&!SCE IQ=1 CLK high 3.6/3.6 fF; D&!SCD&!SCE IQ=0 CLK low 2.9/2.9 fF; D&!SCD&!SCE IQ=0 CLK high 2.9/2.9 fF]: Liberty 0.00290404, simulated 0.00360287 (tolerance 0.00041)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__sedfxtp_1 DE capacitance [the largest of !D&!SCD&!SCE IQ=1 CLK low 3.6/3.6 fF; !D&!SCD&!SCE IQ=1 CLK high 3.6/3.6 fF; D&!SCD&!SCE IQ=0 CLK low 2.9/2.9 fF; D&!SCD&!SCE IQ=0 CLK high 2.9/2.9 fF]: Liberty 0.0029046, simulated 0.00360351 (tolerance 0.00041)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__sedfxtp_1 DE setup_rising fall_constraint [clock slew 0.01 ns, DE slew 0.01 ns]: Liberty 0.223437, simulated captures at 0.2301/0.2167 ns: !D&!SCD&!SCE IQ=1 (stay): no/no; D&!SCD&!SCE IQ=0 (stay): yes/no (every condition must capture at value + margin, one must not at value - margin)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__sedfxtp_1 DE hold_rising rise_constraint [clock slew 0.01 ns, DE slew 0.01 ns]: Liberty -0.284375, simulated captures at -0.2758/-0.2929 ns: !D&!SCD&!SCE IQ=1 (stay): no/no; D&!SCD&!SCE IQ=0 (stay): yes/no (every condition must capture at value + margin, one must not at value - margin)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__sedfxtp_1 DE hold_rising fall_constraint [clock slew 0.01 ns, DE slew 0.01 ns]: Liberty -0.211731, simulated captures at -0.2054/-0.2181 ns: !D&!SCD&!SCE IQ=1: no/no; D&!SCD&!SCE IQ=0: yes/no (every condition must capture at value + margin, one must not at value - margin)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__sedfxtp_1 SCE setup_rising rise_constraint [clock slew 0.01 ns, SCE slew 0.01 ns]: Liberty 0.100603, simulated captures at 0.1056/0.0956 ns: D&DE&!SCD IQ=1: yes/no; !D&DE&SCD IQ=0: no/no (every condition must capture at value + margin, one must not at value - margin)
- alder_sc__tt_027C_1v80_lv1v20.lib: FAIL alder_sc__sedfxtp_1 SCE hold_rising rise_constraint [clock slew 0.01 ns, SCE slew 0.01 ns]: Liberty -0.0482754, simulated captures at -0.04328/-0.05328 ns: D&DE&!SCD IQ=0: yes/no; !D&DE&SCD IQ=1: no/no (every condition must capture at value + margin, one must not at value - margin)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__buf_2 X transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 2.04482 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__buf_4 X transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 2.1012 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__dfxtp_1 Q transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 2.0249 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__edfxtp_1 Q transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 2.3262 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__edfxtp_1 DE rise_capacitance [the largest of !D IQ=1 CLK low 3.68/3.68 fF; !D IQ=1 CLK high 3.68/3.68 fF; D IQ=0 CLK low 2.99/2.98 fF; D IQ=0 CLK high 2.99/2.98 fF]: Liberty 0.00298961, simulated 0.00368382 (tolerance 0.000418)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__edfxtp_1 DE fall_capacitance [the largest of !D IQ=1 CLK low 3.68/3.68 fF; !D IQ=1 CLK high 3.68/3.68 fF; D IQ=0 CLK low 2.99/2.98 fF; D IQ=0 CLK high 2.99/2.98 fF]: Liberty 0.00298825, simulated 0.00367986 (tolerance 0.000418)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__edfxtp_1 DE capacitance [the largest of !D IQ=1 CLK low 3.68/3.68 fF; !D IQ=1 CLK high 3.68/3.68 fF; D IQ=0 CLK low 2.99/2.98 fF; D IQ=0 CLK high 2.99/2.98 fF]: Liberty 0.00298893, simulated 0.00368184 (tolerance 0.000418)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__edfxtp_1 DE setup_rising fall_constraint [clock slew 0.01 ns, DE slew 0.01 ns]: Liberty 0.216406, simulated captures at 0.2229/0.2099 ns: !D IQ=1 (stay): no/no; D IQ=0 (stay): yes/no (every condition must capture at value + margin, one must not at value - margin)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__edfxtp_1 DE hold_rising rise_constraint [clock slew 0.01 ns, DE slew 0.01 ns]: Liberty -0.210937, simulated captures at -0.2046/-0.2173 ns: !D IQ=1 (stay): no/no; D IQ=0 (stay): yes/no (every condition must capture at value + margin, one must not at value - margin)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__edfxtp_1 DE hold_rising fall_constraint [clock slew 0.01 ns, DE slew 0.01 ns]: Liberty -0.192719, simulated captures at -0.1869/-0.1985 ns: !D IQ=1: no/no; D IQ=0: yes/no (every condition must capture at value + margin, one must not at value - margin)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__inv_1 Y transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 2.0254 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__inv_2 Y transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 2.0552 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__inv_4 Y transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 2.1085 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__lsdcvs_1 X transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 2.67804 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__lsdcvs_2 X transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 2.75897 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__lsdfxtp_1 Q transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 2.3262 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__lsnand2_1 X transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 2.1457 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__lsnand2_1 X transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 2.154 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__lsnor2_1 X transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 2.1452 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__lsnor2_1 X transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 2.1469 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__lssdfxtp_1 Q transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 2.3261 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__lssdfxtp_1 SCE setup_rising rise_constraint [clock slew 0.01 ns, SCE slew 0.01 ns]: Liberty 0.148026, simulated captures at 0.153/0.143 ns: D&!SCD IQ=1: yes/no; !D&SCD IQ=0: no/no (every condition must capture at value + margin, one must not at value - margin)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__lssdfxtp_1 SCE hold_rising rise_constraint [clock slew 0.01 ns, SCE slew 0.01 ns]: Liberty -0.0673137, simulated captures at -0.06231/-0.07231 ns: D&!SCD IQ=0: yes/no; !D&SCD IQ=1: no/no (every condition must capture at value + margin, one must not at value - margin)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__sdfxtp_1 Q transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 2.0265 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__sdfxtp_1 SCE setup_rising rise_constraint [clock slew 0.01 ns, SCE slew 0.01 ns]: Liberty 0.152616, simulated captures at 0.1576/0.1476 ns: D&!SCD IQ=1: yes/no; !D&SCD IQ=0: no/no (every condition must capture at value + margin, one must not at value - margin)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__sdfxtp_1 SCE hold_rising rise_constraint [clock slew 0.01 ns, SCE slew 0.01 ns]: Liberty -0.0696674, simulated captures at -0.06467/-0.07467 ns: D&!SCD IQ=0: yes/no; !D&SCD IQ=1: no/no (every condition must capture at value + margin, one must not at value - margin)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__sdfxtp_2 Q transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 2.0747 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__sdfxtp_2 SCE setup_rising rise_constraint [clock slew 0.01 ns, SCE slew 0.01 ns]: Liberty 0.148094, simulated captures at 0.1531/0.1431 ns: D&!SCD IQ=1: yes/no; !D&SCD IQ=0: no/no (every condition must capture at value + margin, one must not at value - margin)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__sdfxtp_2 SCE hold_rising rise_constraint [clock slew 0.01 ns, SCE slew 0.01 ns]: Liberty -0.065541, simulated captures at -0.06054/-0.07054 ns: D&!SCD IQ=0: yes/no; !D&SCD IQ=1: no/no (every condition must capture at value + margin, one must not at value - margin)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__sedfxtp_1 Q transition at max_capacitance [largest input slew]: Liberty 1.5, simulated 2.027 (the worst output transition at max_capacitance must not exceed default_max_transition)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__sedfxtp_1 DE rise_capacitance [the largest of !D&!SCD&!SCE IQ=1 CLK low 3.55/3.55 fF; !D&!SCD&!SCE IQ=1 CLK high 3.55/3.55 fF; D&!SCD&!SCE IQ=0 CLK low 2.86/2.86 fF; D&!SCD&!SCE IQ=0 CLK high 2.86/2.86 fF]: Liberty 0.00286326, simulated 0.00355344 (tolerance 0.000405)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__sedfxtp_1 DE fall_capacitance [the largest of !D&!SCD&!SCE IQ=1 CLK low 3.55/3.55 fF; !D&!SCD&!SCE IQ=1 CLK high 3.55/3.55 fF; D&!SCD&!SCE IQ=0 CLK low 2.86/2.86 fF; D&!SCD&!SCE IQ=0 CLK high 2.86/2.86 fF]: Liberty 0.0028626, simulated 0.00355367 (tolerance 0.000405)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__sedfxtp_1 DE capacitance [the largest of !D&!SCD&!SCE IQ=1 CLK low 3.55/3.55 fF; !D&!SCD&!SCE IQ=1 CLK high 3.55/3.55 fF; D&!SCD&!SCE IQ=0 CLK low 2.86/2.86 fF; D&!SCD&!SCE IQ=0 CLK high 2.86/2.86 fF]: Liberty 0.00286293, simulated 0.00355356 (tolerance 0.000405)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__sedfxtp_1 DE setup_rising fall_constraint [clock slew 0.01 ns, DE slew 0.01 ns]: Liberty 0.364062, simulated captures at 0.375/0.3531 ns: !D&!SCD&!SCE IQ=1 (stay): no/no; D&!SCD&!SCE IQ=0 (stay): yes/no (every condition must capture at value + margin, one must not at value - margin)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__sedfxtp_1 DE hold_rising rise_constraint [clock slew 0.01 ns, DE slew 0.01 ns]: Liberty -0.477344, simulated captures at -0.463/-0.4917 ns: !D&!SCD&!SCE IQ=1 (stay): no/no; D&!SCD&!SCE IQ=0 (stay): yes/no (every condition must capture at value + margin, one must not at value - margin)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__sedfxtp_1 DE hold_rising fall_constraint [clock slew 0.01 ns, DE slew 0.01 ns]: Liberty -0.324126, simulated captures at -0.3144/-0.3338 ns: !D&!SCD&!SCE IQ=1: no/no; D&!SCD&!SCE IQ=0: yes/no (every condition must capture at value + margin, one must not at value - margin)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__sedfxtp_1 SCE setup_rising rise_constraint [clock slew 0.01 ns, SCE slew 0.01 ns]: Liberty 0.161661, simulated captures at 0.1667/0.1567 ns: D&DE&!SCD IQ=1: yes/no; !D&DE&SCD IQ=0: no/no (every condition must capture at value + margin, one must not at value - margin)
- alder_sc__ss_125C_1v62_lv0v81.lib: FAIL alder_sc__sedfxtp_1 SCE hold_rising rise_constraint [clock slew 0.01 ns, SCE slew 0.01 ns]: Liberty -0.0725285, simulated captures at -0.06753/-0.07753 ns: D&DE&!SCD IQ=0: yes/no; !D&DE&SCD IQ=1: no/no (every condition must capture at value + margin, one must not at value - margin)
