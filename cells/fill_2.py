from dovik.cell import Cell

fill_2 = Cell(name="fill_2", inputs=[], outputs={}, kind="fill", sites=2)
