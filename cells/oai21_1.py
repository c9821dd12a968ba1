from dovik.cell import Cell, nfet, parallel, pfet, series

oai21_1 = Cell(
    name="oai21_1",
    inputs=["A1", "A2", "B1"],
    outputs={"Y": "!((A1 | A2) & B1)"},
    pulldown=series(parallel(nfet("A1", w=0.60), nfet("A2", w=0.60)), nfet("B1", w=0.60)),
    pullup=parallel(series(pfet("A1", w=1.26), pfet("A2", w=1.26)), pfet("B1", w=1.26)),
)
