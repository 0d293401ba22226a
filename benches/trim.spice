* trim table, written by model/trim_table.py from results/trim and results/crossings/trim; do not edit by hand
* row 0 typ_1p20V_27C: vctrl 0.55 V, code 1, tosc_width 724.7p, sweep in results/trim/typ_1p20V_27C.csv, best point that misses the trim rules
* row 1 slow_1p08V_85C: vctrl 0.25 V, code 0, tosc_width 937.3p, sweep in results/trim/slow_1p08V_85C.csv, best point that misses the trim rules
* row 2 slow_1p08V_m40C: vctrl 0.2 V, code 0, tosc_width 965.5p, sweep in results/trim/slow_1p08V_m40C.csv, best point that misses the trim rules
* row 3 fast_1p32V_m40C: vctrl 0.9 V, code 3, tosc_width 694.4p, sweep in results/trim/fast_1p32V_m40C.csv
* row 4 fast_1p08V_85C: vctrl 0.65 V, code 2, tosc_width 865.7p, sweep in results/crossings/trim/fast_1p08V_85C.csv, best point that misses the trim rules
.param trim = 0
.param vctrl_volts = {trim == 0 ? 0.55 : trim == 1 ? 0.25 : trim == 2 ? 0.2 : trim == 3 ? 0.9 : 0.65}
.param bank_code = {trim == 0 ? 1 : trim == 1 ? 0 : trim == 2 ? 0 : trim == 3 ? 3 : 2}
.param tosc_width = {trim == 0 ? 724.7p : trim == 1 ? 937.3p : trim == 2 ? 965.5p : trim == 3 ? 694.4p : 865.7p}
.param d1_level = {vdd * (bank_code - 2 * floor(bank_code / 2))}
.param d2_level = {vdd * floor(bank_code / 2)}
