set region {rows 1 bits 8}
