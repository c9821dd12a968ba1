from dovik.cell import Cell, nfet, pfet, width

# The steps (0.055 um for the nfet, 0.135 um for the pfet) are the nearest to 0.06 and 0.12 um that keep the
# starting widths of inv_1 and nand2_1 on the lattice, and they run from 0.42 um to just inside each band.
inv_1 = Cell(
    name="inv_1",
    inputs=["A"],
    outputs={"Y": "!A"},
    pulldown=nfet("A", w=0.42),
    pullup=pfet("A", w=0.96),
    tuned=True,
    lattice=[width("nfet", "n", ["A"], 0.42, 1.07, 0.055),
             width("pfet", "p", ["A"], 0.42, 1.78, 0.135)],
)
