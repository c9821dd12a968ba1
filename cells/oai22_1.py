from dovik.cell import Cell, nfet, parallel, pfet, series, width

# Four width groups as in aoi22_1, stepped as in oai21_1.
oai22_1 = Cell(
    name="oai22_1",
    inputs=["A1", "A2", "B1", "B2"],
    outputs={"Y": "!((A1 | A2) & (B1 | B2))"},
    pulldown=series(parallel(nfet("A1", w=0.60), nfet("A2", w=0.60)), parallel(nfet("B1", w=0.60), nfet("B2", w=0.60))),
    pullup=parallel(series(pfet("A1", w=1.26), pfet("A2", w=1.26)), series(pfet("B1", w=1.26), pfet("B2", w=1.26))),
    tuned=True,
    lattice=[width("nfet_a", "n", ["A1", "A2"], 0.42, 1.07, 0.06),
             width("nfet_b", "n", ["B1", "B2"], 0.42, 1.07, 0.06),
             width("pfet_a", "p", ["A1", "A2"], 0.42, 1.78, 0.12),
             width("pfet_b", "p", ["B1", "B2"], 0.42, 1.78, 0.12)],
)
