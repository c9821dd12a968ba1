from dovik.cell import Cell, nfet, pfet

inv_folded = Cell(
    name="inv_folded",
    inputs=["A"],
    outputs={"Y": "!A"},
    pulldown=nfet("A", w=0.42, fingers=2),
    pullup=pfet("A", w=0.96, fingers=2),
)
