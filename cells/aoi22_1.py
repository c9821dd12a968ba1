from dovik.cell import Cell, nfet, parallel, pfet, series, width

# Four width groups: the A pair and the B pair in each network, stepped as in aoi21_1. A group whose width
# differs from its neighbour's in the same band steps the diffusion and costs a 0.48 um gate pitch.
aoi22_1 = Cell(
    name="aoi22_1",
    inputs=["A1", "A2", "B1", "B2"],
    outputs={"Y": "!((A1 & A2) | (B1 & B2))"},
    pulldown=parallel(series(nfet("A1", w=0.64), nfet("A2", w=0.64)), series(nfet("B1", w=0.64), nfet("B2", w=0.64))),
    pullup=series(parallel(pfet("A1", w=1.26), pfet("A2", w=1.26)), parallel(pfet("B1", w=1.26), pfet("B2", w=1.26))),
    tuned=True,
    lattice=[width("nfet_a", "n", ["A1", "A2"], 0.42, 1.07, 0.055),
             width("nfet_b", "n", ["B1", "B2"], 0.42, 1.07, 0.055),
             width("pfet_a", "p", ["A1", "A2"], 0.42, 1.78, 0.12),
             width("pfet_b", "p", ["B1", "B2"], 0.42, 1.78, 0.12)],
)
