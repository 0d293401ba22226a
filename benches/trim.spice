* trim table, written by model/trim_table.py from results/trim and results/crossings/trim; do not edit by hand
* row 0 typ_1p20V_27C: vctrl 0.5 V, code 1, tosc_width 726.8p, sweep in results/trim/typ_1p20V_27C.csv
* row 1 slow_1p08V_85C: vctrl 0.25 V, code 2, tosc_width 1553.1p, sweep in results/trim/slow_1p08V_85C.csv, best point that misses the trim rules
* row 2 slow_1p08V_m40C: vctrl 0.4 V, code 3, tosc_width 1819.0p, sweep in results/trim/slow_1p08V_m40C.csv, best point that misses the trim rules
* row 3 fast_1p32V_m40C: vctrl 0.9 V, code 3, tosc_width 697.1p, sweep in results/trim/fast_1p32V_m40C.csv
* row 4 fast_1p08V_85C: vctrl 0.1 V, code 1, tosc_width 698.5p, sweep in results/crossings/trim/fast_1p08V_85C.csv
.param trim = 0
.param vctrl_volts = {trim == 0 ? 0.5 : trim == 1 ? 0.25 : trim == 2 ? 0.4 : trim == 3 ? 0.9 : 0.1}
.param bank_code = {trim == 0 ? 1 : trim == 1 ? 2 : trim == 2 ? 3 : trim == 3 ? 3 : 1}
.param tosc_width = {trim == 0 ? 726.8p : trim == 1 ? 1553.1p : trim == 2 ? 1819.0p : trim == 3 ? 697.1p : 698.5p}
.param d1_level = {vdd * (bank_code - 2 * floor(bank_code / 2))}
.param d2_level = {vdd * floor(bank_code / 2)}
