from dovik.cell import Cell, nfet, parallel, pfet, series

aoi21_1 = Cell(
    name="aoi21_1",
    inputs=["A1", "A2", "B1"],
    outputs={"Y": "!((A1 & A2) | B1)"},
    pulldown=parallel(series(nfet("A1", w=0.64), nfet("A2", w=0.64)), nfet("B1", w=0.64)),
    pullup=series(parallel(pfet("A1", w=1.26), pfet("A2", w=1.26)), pfet("B1", w=1.26)),
)
