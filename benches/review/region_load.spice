* threshold of the sensor against the capacitance of the guarded P-well
.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMP@
.param vdd=@VDD@ ipw=0 cpw=1p
.include ../../netlist/bbics.spice
xdut VDD VSS PW NW RST OUT OUTB bbics
vdd VDD 0 {vdd}
vss VSS 0 0
vrst RST 0 pulse({vdd} 0 20n 100p 100p 1 2)
ipw VDD PW pulse(0 {ipw} 100n 100p 100p 60n 1)
cpw PW 0 {cpw}
cnw NW 0 0.2p
cout OUT 0 10f
.control
foreach load 1p 30p
  foreach amplitude 40u 63u 100u 150u 200u 250u 300u 400u
    alterparam cpw = $load
    alterparam ipw = $amplitude
    reset
    tran 1n 265n
    meas tran flag find v(out) at=260n
    echo "cpw=$load ipw=$amplitude out=$&flag"
  end
end
.endc
.end
