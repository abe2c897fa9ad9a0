# ==========================================================================
# __init__.py    Kazmix measurement and model package
# ==========================================================================
"""Kazmix: a 76-81 GHz quadrature down-conversion mixer on IHP SG13G2 (measurement and model code)."""
