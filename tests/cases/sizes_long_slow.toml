# =============================================================================
# sizes_long_slow.toml   ted_dly_2 slow stages at L 1.0 um
# =============================================================================

[ted_or4err.1]
l_min   = 0.13
wn_nor  = 0.30
wp_nor  = 1.00
wn_nand = 0.96
wp_nand = 0.98

[ted_dly_2.1]
l_min   = 0.13
wn_in   = 0.30
wp_in   = 0.40
l_slow  = 1.0
wn_slow = 0.30
wp_slow = 0.40
wn_out  = 0.74
wp_out  = 1.00
