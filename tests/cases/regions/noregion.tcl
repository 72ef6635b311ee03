set shape {rows 2 bits 16}
