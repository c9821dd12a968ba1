from dovik.cell import Cell, nfet, pfet

inv_1 = Cell(
    name="inv_1",
    inputs=["A"],
    outputs={"Y": "!A"},
    pulldown=nfet("A", w=0.42),
    pullup=pfet("A", w=WIDTH),
)
