from dovik.cell import Cell, nfet, pfet, width

# an inverter on a lattice of 4 by 4 points, small enough to be searched exhaustively
inv_small = Cell(
    name="inv_small",
    inputs=["A"],
    outputs={"Y": "!A"},
    pulldown=nfet("A", w=0.42),
    pullup=pfet("A", w=0.96),
    lattice=[width("nfet", "n", ["A"], 0.42, 0.75, 0.11), width("pfet", "p", ["A"], 0.48, 1.2, 0.24)],
)
