# Fillers ahead of detailed routing

# Fill the rows before the router runs, so that it sees every filler; the stock fill step after
# routing then finds no gap
filler_placement $::env(FILL_CELLS)
check_placement
