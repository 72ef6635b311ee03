* stub sensor whose run prints out_v = echo_v ahead of the measured OUT at hold_v
.subckt bbics VDD VSS PW NW RST OUT OUTB
vhold OUT VSS {hold_v}
rpw PW VSS 1k
rnw NW VDD 1k
routb OUTB VSS 1meg
.ends
.control
echo out_v = $echo_v
.endc
