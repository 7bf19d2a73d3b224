# ----------------------------------------------------------------------
# literal_planted.py   one rule value written into the code
# ----------------------------------------------------------------------

# Metal1 space of 0.18 in KLayout 0.29
layer = "Metal1.drawing"
space = {"#": 0.18}  # M1.b is 0.18, not 0.16
