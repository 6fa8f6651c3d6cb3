# Filler goes in ahead of detailed routing, so the router sees it
filler_placement $::env(FILL_CELLS)
check_placement
