* no cells
