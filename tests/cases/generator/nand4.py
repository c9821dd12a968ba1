from dovik.cell import Cell, nfet, parallel, pfet, series

# Four pads on gates 0.43 um apart cannot keep the 0.48 um pad pitch in one contact row,
# so the generator has no layout for this cell yet.
nand4 = Cell(
    name="nand4",
    inputs=["A", "B", "C", "D"],
    outputs={"Y": "!(A & B & C & D)"},
    pulldown=series(nfet("A", w=0.84), nfet("B", w=0.84), nfet("C", w=0.84), nfet("D", w=0.84)),
    pullup=parallel(pfet("A", w=0.96), pfet("B", w=0.96), pfet("C", w=0.96), pfet("D", w=0.96)),
)
