from dovik.cell import Cell, nfet, parallel, pfet, series

# B1 is narrower than A1 and A2, so the nfet row steps in width between A2 and B1
aoi21_step = Cell(
    name="aoi21_step",
    inputs=["A1", "A2", "B1"],
    outputs={"Y": "!((A1 & A2) | B1)"},
    pulldown=parallel(series(nfet("A1", w=0.64), nfet("A2", w=0.64)), nfet("B1", w=0.42)),
    pullup=series(parallel(pfet("A1", w=1.26), pfet("A2", w=1.26)), pfet("B1", w=1.26)),
)
