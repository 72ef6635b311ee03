# a process file whose tt corner lost its NMOS threshold
set tt {vdd 1.2 temp 27 nmos {body 0.1501 k_sat 234.87 k_lin 283.84 k_on 285.88} pmos {vt0 0.3273 body 0.2133 k_sat 71.92 k_lin 84.46 k_on 97.72}}
