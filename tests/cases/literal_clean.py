# ----------------------------------------------------------------------
# literal_clean.py   allowed literals and names with digits
# ----------------------------------------------------------------------

# KLayout 0.29 with Python 3.11
name = "npn13G2_nx%d" % nx
layers = ("Metal1.drawing", "Metal2.pin", "sg13g2", "Nx1")
half = width / 2.0 - 1.0 + 0.0
microns = metres * 1e6 + millimetres * 1e-3
first = words[0]
count = sum(1 for key in keys) + 2  # 0.18 in a trailing comment
