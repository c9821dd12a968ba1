from dovik.cell import Cell, nfet, parallel, pfet, series, width

# Four width groups as in aoi21_1. The nfets step by 0.06 um from their 0.60 um start, and the pfets by
# 0.12 um from 1.26 um.
oai21_1 = Cell(
    name="oai21_1",
    inputs=["A1", "A2", "B1"],
    outputs={"Y": "!((A1 | A2) & B1)"},
    pulldown=series(parallel(nfet("A1", w=0.60), nfet("A2", w=0.60)), nfet("B1", w=0.60)),
    pullup=parallel(series(pfet("A1", w=1.26), pfet("A2", w=1.26)), pfet("B1", w=1.26)),
    tuned=True,
    lattice=[width("nfet_a", "n", ["A1", "A2"], 0.42, 1.07, 0.06),
             width("nfet_b", "n", ["B1"], 0.42, 1.07, 0.06),
             width("pfet_a", "p", ["A1", "A2"], 0.42, 1.78, 0.12),
             width("pfet_b", "p", ["B1"], 0.42, 1.78, 0.12)],
)
