* trim table, written by model/trim_table.py from results/trim and results/crossings/trim; do not edit by hand
* row 0 typ_1p20V_27C: vctrl 0.85 V, code 1, tosc_width 719.2p, sweep in results/trim/typ_1p20V_27C.csv
* row 1 slow_1p08V_85C: vctrl 0 V, code 0, tosc_width 926.5p, sweep in results/trim/slow_1p08V_85C.csv, best point that misses the trim rules
* row 2 slow_1p08V_m40C: vctrl 0 V, code 0, tosc_width 951.5p, sweep in results/trim/slow_1p08V_m40C.csv, best point that misses the trim rules
* row 3 fast_1p32V_m40C: vctrl 0.9 V, code 1, tosc_width 455.1p, sweep in results/trim/fast_1p32V_m40C.csv, best point that misses the trim rules
* row 4 fast_1p08V_85C: vctrl 0.85 V, code 1, tosc_width 683.7p, sweep in results/crossings/trim/fast_1p08V_85C.csv, best point that misses the trim rules
.param trim = 0
.param vctrl_volts = {trim == 0 ? 0.85 : trim == 1 ? 0.0 : trim == 2 ? 0.0 : trim == 3 ? 0.9 : 0.85}
.param bank_code = {trim == 0 ? 1 : trim == 1 ? 0 : trim == 2 ? 0 : trim == 3 ? 1 : 1}
.param tosc_width = {trim == 0 ? 719.2p : trim == 1 ? 926.5p : trim == 2 ? 951.5p : trim == 3 ? 455.1p : 683.7p}
.param d1_level = {vdd * (bank_code - 2 * floor(bank_code / 2))}
.param d2_level = {vdd * floor(bank_code / 2)}
