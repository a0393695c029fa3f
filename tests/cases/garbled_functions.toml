# ============================================================================
# garbled_functions.toml    function table with an unclosed table header
# ============================================================================
[ted_dly_2
X = "A"
