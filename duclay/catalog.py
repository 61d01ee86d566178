"""The cells that `make` builds, with their parameters."""

PRIMITIVES = [
    {"cell": "ccpair_w1f4", "kind": "pair", "width": 1.0, "length": 0.13, "fingers": 4},
    {"cell": "ccpair_w2f8", "kind": "pair", "width": 2.0, "length": 0.3, "fingers": 8},
    {"cell": "taprow_p", "kind": "taprow", "tap": "ptap", "pitches": 8, "net": "VSS"},
    {"cell": "taprow_n", "kind": "taprow", "tap": "ntap", "pitches": 8, "net": "VDD"},
    {"cell": "subring", "kind": "ring", "net": "VSS"},
]
