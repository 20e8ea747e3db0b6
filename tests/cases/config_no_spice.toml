name = "lna"

[library]
cells = ["chimatch_lna"]
