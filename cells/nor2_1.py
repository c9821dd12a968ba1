from dovik.cell import Cell, nfet, parallel, pfet, series

nor2_1 = Cell(
    name="nor2_1",
    inputs=["A", "B"],
    outputs={"Y": "!(A | B)"},
    pulldown=parallel(nfet("A", w=0.42), nfet("B", w=0.42)),
    pullup=series(pfet("A", w=1.26), pfet("B", w=1.26)),
)
