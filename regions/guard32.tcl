set region {rows 4 bits 32}
