# ---------------------------------------------------------------------------
# layers.py                   SG13G2 GDS layer numbers
# ---------------------------------------------------------------------------

# name          drawing     pin        text
ROUTING = {
    "Metal1":    ((8, 0),   (8, 2),    (8, 25)),
    "Metal2":    ((10, 0),  (10, 2),   (10, 25)),
    "Metal3":    ((30, 0),  (30, 2),   (30, 25)),
    "Metal4":    ((50, 0),  (50, 2),   (50, 25)),
    "Metal5":    ((67, 0),  (67, 2),   (67, 25)),
    "TopMetal1": ((126, 0), (126, 2),  (126, 25)),
    "TopMetal2": ((134, 0), (134, 2),  (134, 25)),
}

# cut           layer       below        above
CUTS = {
    "Via1":      ((19, 0),  "Metal1",    "Metal2"),
    "Via2":      ((29, 0),  "Metal2",    "Metal3"),
    "Via3":      ((49, 0),  "Metal3",    "Metal4"),
    "Via4":      ((66, 0),  "Metal4",    "Metal5"),
    "TopVia1":   ((125, 0), "Metal5",    "TopMetal1"),
    "TopVia2":   ((133, 0), "TopMetal1", "TopMetal2"),
}

OTHER = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "pSD":        (14, 0),
    "MIM":        (36, 0),
    "IND":        (27, 0),
    "Vmim":       (129, 0),
    "Substrate":  (40, 0),
    "TEXT":       (63, 0),
    "prBoundary": (189, 4),
}

SHORT = {
    "M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4",
    "M5": "Metal5", "TM1": "TopMetal1", "TM2": "TopMetal2",
}

STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


# ---------------------------------------------------------------------------
# Cut rules
# ---------------------------------------------------------------------------

# Every cut is drawn at the array spacing, so a stack of any size is legal
# without checking the array rules (V1.b1, Vn.b1) separately.

# cut           size   space  enclosure below  enclosure above
VIA_RULES = {
    "Via1":     (0.19, 0.29,  0.05,            0.05),
    "Via2":     (0.19, 0.29,  0.05,            0.05),
    "Via3":     (0.19, 0.29,  0.05,            0.05),
    "Via4":     (0.19, 0.29,  0.05,            0.05),
    "TopVia1":  (0.42, 0.42,  0.10,            0.42),
    "TopVia2":  (0.90, 1.06,  0.50,            0.50),
}

# layer         width  space  area
METAL_RULES = {
    "Metal1":    (0.16, 0.18, 0.09),
    "Metal2":    (0.20, 0.21, 0.144),
    "Metal3":    (0.20, 0.21, 0.144),
    "Metal4":    (0.20, 0.21, 0.144),
    "Metal5":    (0.20, 0.21, 0.144),
    "TopMetal1": (1.64, 1.64, 0.0),
    "TopMetal2": (2.00, 2.00, 0.0),
}


# ---------------------------------------------------------------------------
# Current ratings from the technology LEF (DCCURRENTDENSITY AVERAGE)
# ---------------------------------------------------------------------------

# layer         mA per um of width
WIRE_RATING = {
    "Metal1":    1.0,
    "Metal2":    2.0,
    "Metal3":    2.0,
    "Metal4":    2.0,
    "Metal5":    2.0,
    "TopMetal1": 15.0,
    "TopMetal2": 16.0,
}

# cut           mA per cut
CUT_RATING = {
    "Via1":      0.4,
    "Via2":      0.4,
    "Via3":      0.4,
    "Via4":      0.4,
    "TopVia1":   1.4,
    "TopVia2":   10.0,
}
