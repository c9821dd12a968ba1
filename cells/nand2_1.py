from dovik.cell import Cell, nfet, parallel, pfet, series, width

# The series nfets share one width, and so do the parallel pfets, so the band keeps one finger width and
# the 0.43 um gate pitch (a width step would cost a 0.48 um pitch). Steps as in inv_1.
nand2_1 = Cell(
    name="nand2_1",
    inputs=["A", "B"],
    outputs={"Y": "!(A & B)"},
    pulldown=series(nfet("A", w=0.64), nfet("B", w=0.64)),
    pullup=parallel(pfet("A", w=0.96), pfet("B", w=0.96)),
    tuned=True,
    lattice=[width("nfet", "n", ["A", "B"], 0.42, 1.07, 0.055),
             width("pfet", "p", ["A", "B"], 0.42, 1.78, 0.135)],
)
