from dovik.cell import Cell, nfet, pfet, width

# four fingers of inv_1's starting devices, on inv_1's lattice
inv_4 = Cell(
    name="inv_4",
    inputs=["A"],
    outputs={"Y": "!A"},
    pulldown=nfet("A", w=0.42, fingers=4),
    pullup=pfet("A", w=0.96, fingers=4),
    tuned=True,
    lattice=[width("nfet", "n", ["A"], 0.42, 1.07, 0.055),
             width("pfet", "p", ["A"], 0.42, 1.78, 0.135)],
)
