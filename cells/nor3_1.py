from dovik.cell import Cell, nfet, parallel, pfet, series, width

nor3_1 = Cell(
    name="nor3_1",
    inputs=["A", "B", "C"],
    outputs={"Y": "!(A | B | C)"},
    pulldown=parallel(nfet("A", w=0.42), nfet("B", w=0.42), nfet("C", w=0.42)),
    pullup=series(pfet("A", w=1.26), pfet("B", w=1.26), pfet("C", w=1.26)),
    tuned=True,
    lattice=[width("nfet", "n", ["A", "B", "C"], 0.42, 1.07, 0.055),
             width("pfet", "p", ["A", "B", "C"], 0.42, 1.78, 0.12)],
)
