from dovik.cell import Cell

fill_1 = Cell(name="fill_1", inputs=[], outputs={}, kind="fill", sites=1)
