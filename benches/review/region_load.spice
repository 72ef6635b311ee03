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

* The pulse ends at 160.2 ns and the flag is read 100 ns later. Limits are
* kept in shell variables, since vectors vanish with the plot of each run.

* threshold at each load, bisected on the logarithm of the amplitude
foreach load 1p 1.5p 30p
  alterparam cpw = $load
  set low = 1e-6
  set high = 5e-3
  foreach amplitude $low $high
    alterparam ipw = $amplitude
    reset
    tran 0.1n 265n
    meas tran flag find v(out) at=260.2n
    if flag >= 0.9
      set flagged = 1
    else
      set flagged = 0
    end
    echo "cpw=$load end=$amplitude flagged=$flagged"
    destroy all
  end
  repeat 12
    let middle = sqrt($low * $high)
    set amplitude = "$&middle"
    alterparam ipw = $amplitude
    reset
    tran 0.1n 265n
    meas tran flag find v(out) at=260.2n
    if flag >= 0.9
      set high = $amplitude
    else
      set low = $amplitude
    end
    destroy all
  end
  let threshold = sqrt($low * $high) * 1e6
  echo "cpw=$load ith_pw_ua=$&threshold"
end

* largest load on which a 200 uA pulse still sets the flag
alterparam ipw = 200u
set low = 1e-12
set high = 100e-12
foreach load $high $low
  alterparam cpw = $load
  reset
  tran 0.1n 265n
  meas tran flag find v(out) at=260.2n
  if flag >= 0.9
    set flagged = 1
  else
    set flagged = 0
  end
  echo "ipw=200u end=$load flagged=$flagged"
  destroy all
end
repeat 12
  let middle = sqrt($low * $high)
  set load = "$&middle"
  alterparam cpw = $load
  reset
  tran 0.1n 265n
  meas tran flag find v(out) at=260.2n
  if flag >= 0.9
    set low = $load
  else
    set high = $load
  end
  destroy all
end
let largest = sqrt($low * $high) * 1e12
echo "ipw=200u cpw_max_pf=$&largest"
.endc
.end
