# ============================================================================
# fill.tcl : fill cells ahead of detailed routing
# ============================================================================
# Placed before detailed routing, the fill cells are routed around and come
# out clean; the flow's own fill step then finds no gap left.
filler_placement $::env(FILL_CELLS)
check_placement
