# Recorded results

The files under trim/ are written by `make trim CORNER=name`, which runs model/trim_search.py as the trim command bench through `signoff sim` at that corner. Each CORNER.csv holds every point of the search grid (VCTRL and bank code) with its figures, and each CORNER.txt holds the point chosen for the trim table with its figures. benches/trim.spice is then rewritten from the .txt files by model/trim_table.py. None of these files is edited by hand.
