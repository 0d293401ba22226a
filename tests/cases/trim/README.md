# Trim grids without the enable's margins

Written by the trim search (model/trim_search.py, `make trim`) at the four corners on the circuit of commit
9671744, before the search measured the enable's set and clear delays or the set and clear margins that later
replaced them. They are the recorded results/trim grids of that commit, unchanged. The rechoose test reads them to
check that a grid without the margins' columns is rejected for them rather than crashing the search.
