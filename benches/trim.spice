* trim table, one row a corner: 0 typical, 1 slow hot, 2 slow cold, 3 fast cold
.param trim = 0
.param vctrl_volts = {trim == 0 ? 0.6 : trim == 1 ? 0.3 : trim == 2 ? 0.3 : 0.9}
.param bank_code = {trim == 0 ? 1 : trim == 1 ? 0 : trim == 2 ? 0 : 2}
.param d1_level = {vdd * (bank_code - 2 * floor(bank_code / 2))}
.param d2_level = {vdd * floor(bank_code / 2)}
