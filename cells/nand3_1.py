from dovik.cell import Cell, nfet, parallel, pfet, series, width

# Three series nfets at 0.42 um leave a negative NMH at fs with pfets up to about 0.84 um, so the nfet lattice
# starts at 0.53 um.
# The pfets step as in nand2_1.
nand3_1 = Cell(
    name="nand3_1",
    inputs=["A", "B", "C"],
    outputs={"Y": "!(A & B & C)"},
    pulldown=series(nfet("A", w=0.75), nfet("B", w=0.75), nfet("C", w=0.75)),
    pullup=parallel(pfet("A", w=0.96), pfet("B", w=0.96), pfet("C", w=0.96)),
    tuned=True,
    lattice=[width("nfet", "n", ["A", "B", "C"], 0.53, 1.07, 0.055),
             width("pfet", "p", ["A", "B", "C"], 0.42, 1.78, 0.135)],
)
