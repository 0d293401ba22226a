# Trim searches at the crossings

Written by the trim search, not by hand. For each crossing CORNER that has a trim row of its own:

    make layout
    signoff sim results/crossings/crossings.toml trim --corner CORNER --samples 0 --out build/signoff/trim.CORNER

then, from that run's folder build/signoff/trim.CORNER/spec/trim/CORNER:

- CORNER.csv is its trim_grid.csv, copied unchanged (so `python3 model/trim_search.py --grid CORNER.csv`
  chooses again from it, simulating nothing);
- CORNER.txt is a first line naming the run, then the lines of its command.log that `make trim` picks
  for a locked corner (the same pattern).

model/trim_table.py appends one row for each CORNER.txt here to the trim table, after the locked corners'
rows 0 to 3, in sorted order of the names from index 4 on; the crossing's params in crossings.toml carry
that index. A new record that sorts before an existing one moves that one's index, so its trim param
must move with it.
