# ==============================================================================
# small_grid.toml   a table grid small enough for a unit test
# ==============================================================================

vgs  = { start = 0.0, stop = 1.5, step = 0.5 }
vds  = { start = 0.0, stop = 1.0, step = 0.5 }
vbs  = [-0.6, 0.0]
l    = [0.5, 1.0]
w    = [1.0, 2.0]
temp = [27.0, 125.0]
