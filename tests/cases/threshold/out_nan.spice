* stub sensor whose run prints out_v as nan and stops before the transient
.subckt bbics VDD VSS PW NW RST OUT OUTB
rpw PW VSS 1k
rnw NW VDD 1k
rout OUT VSS 1meg
routb OUTB VSS 1meg
.ends
.control
echo out_v = nan
quit
.endc
