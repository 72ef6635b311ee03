* stub sensor whose OUT sits at hold_v, for the flag level
.subckt bbics VDD VSS PW NW RST OUT OUTB
vhold OUT VSS {hold_v}
rpw PW VSS 1k
rnw NW VDD 1k
routb OUTB VSS 1meg
.ends
