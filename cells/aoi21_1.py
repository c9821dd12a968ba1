from dovik.cell import Cell, nfet, parallel, pfet, series, width

# Four width groups: the A1/A2 pair and B1 in each network. A group whose width differs from its neighbour's in
# the same band steps the diffusion and costs a 0.48 um gate pitch, which the area cap usually refuses. The nfets
# step by 0.055 um from their 0.64 um start, and the pfets by 0.12 um from 1.26 um.
aoi21_1 = Cell(
    name="aoi21_1",
    inputs=["A1", "A2", "B1"],
    outputs={"Y": "!((A1 & A2) | B1)"},
    pulldown=parallel(series(nfet("A1", w=0.64), nfet("A2", w=0.64)), nfet("B1", w=0.64)),
    pullup=series(parallel(pfet("A1", w=1.26), pfet("A2", w=1.26)), pfet("B1", w=1.26)),
    tuned=True,
    lattice=[width("nfet_a", "n", ["A1", "A2"], 0.42, 1.07, 0.055),
             width("nfet_b", "n", ["B1"], 0.42, 1.07, 0.055),
             width("pfet_a", "p", ["A1", "A2"], 0.42, 1.78, 0.12),
             width("pfet_b", "p", ["B1"], 0.42, 1.78, 0.12)],
)
