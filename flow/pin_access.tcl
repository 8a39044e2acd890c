# the stock pin_access of global routing keeps this setting
pin_access -min_access_points $::env(MIN_ACCESS_POINTS)
