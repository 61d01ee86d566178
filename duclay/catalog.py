"""The cells that `make` builds, with their parameters."""

PRIMITIVES = [
    {"cell": "ccpair_w0p5f8", "kind": "pair", "width": 0.5, "length": 0.13, "fingers": 8},
    {"cell": "ccpair_w2f8", "kind": "pair", "width": 2.0, "length": 0.3, "fingers": 8},
    {"cell": "taprow_p", "kind": "taprow", "tap": "ptap", "net": "VSS"},
    {"cell": "taprow_n", "kind": "taprow", "tap": "ntap", "net": "VDD"},
    {"cell": "subring", "kind": "ring", "net": "VSS"},
    {"cell": "nwring", "kind": "ring", "tap": "ntap", "net": "VDD"},
    {"cell": "xcpair_n", "kind": "xcpair", "device": "nmos", "width": 0.75, "length": 0.13, "fingers": 2},
    {"cell": "xcpair_p", "kind": "xcpair", "device": "pmos", "width": 0.75, "length": 0.13, "fingers": 2},
    {"cell": "strongarm_core", "kind": "core"},
    {"cell": "srlatch", "kind": "latch"},
    {"cell": "trimdrivers", "kind": "drivers"},
    {"cell": "trimarray_p", "kind": "trim", "node": "INTP", "plates": [f"PLP{bit}" for bit in range(5)],
     "half": "PLPH", "quarter": "PLPQ"},
    {"cell": "trimarray_q", "kind": "trim", "node": "INTQ", "plates": [f"PLQ{bit}" for bit in range(5)],
     "half": "VDD", "quarter": "VDD", "side": "left"},
    {"cell": "cmirror_1to1", "kind": "mirror", "width": 1.0, "length": 0.5, "reference": 4, "output": 4},
    {"cell": "cmirror_1to2", "kind": "mirror", "width": 1.0, "length": 0.5, "reference": 2, "output": 4},

    # sizes at the edges of the generators, for DRC and LVS only
    {"cell": "ccpair_w0p3f8", "kind": "pair", "width": 0.3, "length": 0.13, "fingers": 8},
    {"cell": "ccpair_w0p995f8", "kind": "pair", "width": 0.995, "length": 0.135, "fingers": 8},
    {"cell": "ccpair_w2l1f8", "kind": "pair", "width": 2.0, "length": 1.0, "fingers": 8},
    {"cell": "ccpair_w5f16", "kind": "pair", "width": 5.0, "length": 0.13, "fingers": 16},
    {"cell": "xcpair_n_w2f4", "kind": "xcpair", "device": "nmos", "width": 2.0, "length": 0.13, "fingers": 4},
    {"cell": "xcpair_p_w0p5l0p3f1", "kind": "xcpair", "device": "pmos", "width": 0.5, "length": 0.3, "fingers": 1},
    {"cell": "taprow_n_w0p995", "kind": "taprow", "tap": "ntap", "net": "VDD", "width": 0.995, "length": 0.135},
    # trim units as wide as a contacted diffusion, so without dogbone pads
    {"cell": "trimarray_p_w0p3l0p3", "kind": "trim", "node": "INTP", "plates": [f"PLP{bit}" for bit in range(5)],
     "half": "PLPH", "quarter": "PLPQ", "unit": [0.3, 0.3], "fine": [0.3, 0.19]},
    # a pair wider than the tail row, with the tail and latch of the study's extracted_pair16_tail16_latch3
    {"cell": "strongarm_core_pair20", "kind": "core",
     "target": {"offset_sigma_mv": 4.0, "pair_finger_width": 0.625, "tail_width": 16.0, "latch_n_width": 3.0,
                "latch_p_width": 3.0}},
]
