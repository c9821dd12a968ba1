from dovik.cell import Cell, nfet, parallel, pfet, series

# Four pads on close gates, with the output on met1 over the contact row; not a library cell
nand4 = Cell(
    name="nand4",
    inputs=["A", "B", "C", "D"],
    outputs={"Y": "!(A & B & C & D)"},
    pulldown=series(nfet("A", w=0.84), nfet("B", w=0.84), nfet("C", w=0.84), nfet("D", w=0.84)),
    pullup=parallel(pfet("A", w=0.96), pfet("B", w=0.96), pfet("C", w=0.96), pfet("D", w=0.96)),
)
