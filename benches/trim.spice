* trim table, written by model/trim_table.py from results/trim and results/crossings/trim; do not edit by hand
* row 0 typ_1p20V_27C: vctrl 0.6 V, code 1, tosc_width 715.0p, sweep in results/trim/typ_1p20V_27C.csv
* row 1 slow_1p08V_85C: vctrl 0 V, code 0, tosc_width 926.3p, sweep in results/trim/slow_1p08V_85C.csv, best point that misses the trim rules
* row 2 slow_1p08V_m40C: vctrl 0 V, code 0, tosc_width 951.3p, sweep in results/trim/slow_1p08V_m40C.csv, best point that misses the trim rules
* row 3 fast_1p32V_m40C: vctrl 0.8 V, code 2, tosc_width 572.6p, sweep in results/trim/fast_1p32V_m40C.csv, best point that misses the trim rules
* row 4 fast_1p08V_85C: vctrl 0.65 V, code 2, tosc_width 862.0p, sweep in results/crossings/trim/fast_1p08V_85C.csv
.param trim = 0
.param vctrl_volts = {trim == 0 ? 0.6 : trim == 1 ? 0.0 : trim == 2 ? 0.0 : trim == 3 ? 0.8 : 0.65}
.param bank_code = {trim == 0 ? 1 : trim == 1 ? 0 : trim == 2 ? 0 : trim == 3 ? 2 : 2}
.param tosc_width = {trim == 0 ? 715.0p : trim == 1 ? 926.3p : trim == 2 ? 951.3p : trim == 3 ? 572.6p : 862.0p}
.param d1_level = {vdd * (bank_code - 2 * floor(bank_code / 2))}
.param d2_level = {vdd * floor(bank_code / 2)}
