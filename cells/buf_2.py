from dovik.cell import Cell, nfet, pfet, stage, width

# An inverter of inv_1's size drives a two-finger inverter, so the input loads like inv_1 and the output
# drives like two of them. Both stages share one width per band, because a width step between them costs
# a 0.48 um gate pitch and a fifth site.
buf_2 = Cell(
    name="buf_2",
    inputs=["A"],
    outputs={"X": "A"},
    stages=[stage("a_n", pulldown=nfet("A", w=0.42), pullup=pfet("A", w=0.96))],
    pulldown=nfet("a_n", w=0.42, fingers=2),
    pullup=pfet("a_n", w=0.96, fingers=2),
    tuned=True,
    lattice=[width("nfet", "n", ["A", "a_n"], 0.42, 1.07, 0.055),
             width("pfet", "p", ["A", "a_n"], 0.42, 1.78, 0.135)],
)
