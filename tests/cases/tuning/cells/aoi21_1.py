from dovik.cell import Cell, nfet, parallel, pfet, series, width

# aoi21_1 as drawn, with a lattice on which B1's nfet can step away from A1 and A2 (a width step costs a site)
aoi21_1 = Cell(
    name="aoi21_1",
    inputs=["A1", "A2", "B1"],
    outputs={"Y": "!((A1 & A2) | B1)"},
    pulldown=parallel(series(nfet("A1", w=0.64), nfet("A2", w=0.64)), nfet("B1", w=0.64)),
    pullup=series(parallel(pfet("A1", w=1.26), pfet("A2", w=1.26)), pfet("B1", w=1.26)),
    lattice=[width("nfet_a", "n", ["A1", "A2"], 0.42, 0.64, 0.22), width("nfet_b", "n", ["B1"], 0.42, 0.64, 0.22),
             width("pfet_a", "p", ["A1", "A2"], 1.26, 1.26, 0.1), width("pfet_b", "p", ["B1"], 1.26, 1.26, 0.1)],
)
