from dovik.cell import Cell, nfet, pfet

# Each device holds the other's gate, so neither gate sits on a rail.
tie_1 = Cell(
    name="tie_1",
    inputs=[],
    outputs={"HI": "1", "LO": "0"},
    pulldown=nfet("HI", w=0.42),
    pullup=pfet("LO", w=0.42),
    kind="tie",
)
