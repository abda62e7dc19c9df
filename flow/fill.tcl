# fill the rows ahead of detailed routing, so the router works around the fill
filler_placement $::env(FILL_CELLS)
check_placement
