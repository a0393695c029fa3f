# ============================================================================
# garbled_rules.toml    rule table with an unterminated string
# ============================================================================
[kit]
name = "ihp-sg13g2
grid = 0.005

[site]
name   = "CoreSite"
width  = 0.48
height = 3.78
