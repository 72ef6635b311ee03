set region {rows 2 bits 16 taps 3}
