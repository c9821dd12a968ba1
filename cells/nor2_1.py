from dovik.cell import Cell, nfet, parallel, pfet, series, width

# The parallel nfets share one width, and so do the series pfets. The nfets step as in inv_1, and the pfets
# by 0.12 um, which keeps their 1.26 um start on the lattice.
nor2_1 = Cell(
    name="nor2_1",
    inputs=["A", "B"],
    outputs={"Y": "!(A | B)"},
    pulldown=parallel(nfet("A", w=0.42), nfet("B", w=0.42)),
    pullup=series(pfet("A", w=1.26), pfet("B", w=1.26)),
    tuned=True,
    lattice=[width("nfet", "n", ["A", "B"], 0.42, 1.07, 0.055),
             width("pfet", "p", ["A", "B"], 0.42, 1.78, 0.12)],
)
