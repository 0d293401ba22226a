* trim table, written by model/trim_table.py from results/trim; do not edit by hand
* row 0 typ_1p20V_27C: vctrl 0.6 V, code 0, sweep in results/trim/typ_1p20V_27C.csv
* row 1 slow_1p08V_85C: vctrl 0 V, code 2, sweep in results/trim/slow_1p08V_85C.csv
* row 2 slow_1p08V_m40C: vctrl 0 V, code 1, sweep in results/trim/slow_1p08V_m40C.csv
* row 3 fast_1p32V_m40C: vctrl 0.495 V, code 2, sweep in results/trim/fast_1p32V_m40C.csv
.param trim = 0
.param vctrl_volts = {trim == 0 ? 0.6 : trim == 1 ? 0.0 : trim == 2 ? 0.0 : 0.495}
.param bank_code = {trim == 0 ? 0 : trim == 1 ? 2 : trim == 2 ? 1 : 2}
.param d1_level = {vdd * (bank_code - 2 * floor(bank_code / 2))}
.param d2_level = {vdd * floor(bank_code / 2)}
