from dovik.cell import Cell, nfet, parallel, pfet, series

nand2_1 = Cell(
    name="nand2_1",
    inputs=["A", "B"],
    outputs={"Y": "!(A & B)"},
    pulldown=series(nfet("A", w=0.64), nfet("B", w=0.415)),
    pullup=parallel(pfet("A", w=0.96), pfet("B", w=0.96)),
)
