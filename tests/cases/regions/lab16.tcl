set region {rows 2 bits 16}
