from dovik.cell import nfet, pfet

pulldown = nfet("A", w=0.42)
pullup = pfet("A", w=0.96)
