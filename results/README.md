# Recorded results

The files under trim/ are written by `make trim CORNER=name`, which runs model/trim_search.py as the trim command bench through `signoff sim` at that corner. Each CORNER.csv holds every point of the search grid (VCTRL and bank code) with its figures, and each CORNER.txt holds the point chosen for the trim table with its figures. benches/trim.spice is then rewritten from the .txt files by model/trim_table.py. `make rechoose CORNER=name` chooses a corner's row again from its recorded grid, simulating nothing, after the trim rules change; the typical row was chosen that way once the rule for equal peaks was settled. None of these files is edited by hand.

The files under crossings/ are written by `make crossings`, which runs results/crossings/run.sh. It runs the pulse, bank, stability and idle benches once at each crossing of the specification's ranges that the locked corners leave out (fast transistors at 1.08 V and 85 C, slow transistors with best-case resistors and capacitors, fast transistors with worst-case ones), defined in crossings/crossings.toml with the trim row of the nearest locked corner. results.txt holds each command and the figures it printed. Fast transistors at 1.08 V and 85 C have a trim search of their own under crossings/trim/, which gives trim row 4; the other two crossings use the row of the nearest locked corner. signoff/pending lists what misses there.
