from dovik.cell import Cell

fill_4 = Cell(name="fill_4", inputs=[], outputs={}, kind="fill", sites=4)
