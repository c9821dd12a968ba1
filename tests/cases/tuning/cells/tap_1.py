from dovik.cell import Cell

tap_1 = Cell(name="tap_1", inputs=[], outputs={}, kind="tap")
