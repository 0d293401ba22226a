# Recorded results

The files under trim/ are written by `make trim CORNER=name`, which runs model/trim_search.py as the trim command bench through `signoff sim` at that corner. Each CORNER.csv holds every point of the search grid (VCTRL and bank code) with its figures, and each CORNER.txt holds the point chosen for the trim table with its figures. benches/trim.spice is then rewritten from the .txt files by model/trim_table.py. `make rechoose CORNER=name` chooses a corner's row again from its recorded grid, simulating nothing, after the trim rules change; the typical row was chosen that way once the rule for equal peaks was settled. None of these files is edited by hand.

The files under crossings/ are written by `make crossings`, which runs results/crossings/run.sh. It runs the pulse, bank, stability and idle benches once at each crossing of the specification's ranges that the locked corners leave out (fast transistors at 1.08 V and 85 C, slow transistors with best-case resistors and capacitors, fast transistors with worst-case ones), defined in crossings/crossings.toml with the trim row of the nearest locked corner. results.txt holds each command and the figures it printed. Fast transistors at 1.08 V and 85 C have a trim search of their own under crossings/trim/, which gives trim row 4; the other two crossings use the row of the nearest locked corner. signoff/pending lists what misses there. `make crossings` also runs results/crossings/fixed_rows.sh, which runs the pulse bench at each process corner's own trim row (tt with row 0, ss with rows 1 and 2, ff with row 3) at 1.08 and 1.32 V and at -40 and 85 C, defined in crossings/crossings.toml beside the crossings, and writes fixed_rows.txt: a tag trimmed once meets supply droop and temperature in use.

The files under trigger/ are written by results/trigger/run.sh, which runs the trigger bench at the four locked corners with the bank code set to 3, where TOSC is longest, and writes each command with the figures it printed to results.txt. The bench's minimum TRIG high and low times are the ones the datasheet states.

Each make trim run takes about 10 minutes on an idle machine with eight cores, and the trim bench gives up after 60 minutes, so the searches are run one after another. Every record was searched on the drawn core of commit b60f440 (skewed ring, 1.95 nH filter, 96 um M6f beside a 184 um M6, Rf of about 3.5 kohm), one after another in the order typ_1p20V_27C, slow_1p08V_85C, slow_1p08V_m40C, fast_1p32V_m40C and fast_1p08V_85C.
