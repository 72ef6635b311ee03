* detection of P-well pulses with a substrate path from PW to outside VSS taps
.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMP@
.param vdd=@VDD@ ipw=0 rsub=1g
.include ../../netlist/bbics.spice
xdut VDD VSS PW NW RST OUT OUTB bbics
vdd VDD 0 {vdd}
vss VSS 0 0
vrst RST 0 pulse({vdd} 0 20n 100p 100p 1 2)
ipw VDD PW pulse(0 {ipw} 100n 100p 100p 60n 1)
rsub PW VSS {rsub}
cpw PW 0 1p
cnw NW 0 0.2p
cout OUT 0 10f
.control

* The pulse ends at 160.2 ns and the flag is read 100 ns later. Limits are
* kept in shell variables, since vectors vanish with the plot of each run.
* 1 GOhm stands for an open path.

* threshold at each shunt, bisected on the logarithm of the amplitude
foreach shunt 1g 20k 10k 5k 3k 2k 1k
  alterparam rsub = $shunt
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
    echo "rsub=$shunt end=$amplitude flagged=$flagged"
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
  echo "rsub=$shunt ith_pw_ua=$&threshold"
end

* smallest shunt with which a 200 uA pulse still sets the flag
alterparam ipw = 200u
set low = 100
set high = 1e9
foreach shunt $low $high
  alterparam rsub = $shunt
  reset
  tran 0.1n 265n
  meas tran flag find v(out) at=260.2n
  if flag >= 0.9
    set flagged = 1
  else
    set flagged = 0
  end
  echo "ipw=200u end=$shunt flagged=$flagged"
  destroy all
end
repeat 14
  let middle = sqrt($low * $high)
  set shunt = "$&middle"
  alterparam rsub = $shunt
  reset
  tran 0.1n 265n
  meas tran flag find v(out) at=260.2n
  if flag >= 0.9
    set high = $shunt
  else
    set low = $shunt
  end
  destroy all
end
let smallest = sqrt($low * $high) / 1e3
echo "ipw=200u rsub_min_kohm=$&smallest"
.endc
.end
