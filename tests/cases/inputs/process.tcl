set tt {vdd 1.2 temp 27 nmos {vt0 0.23 body 0.15 k_sat 235 k_lin 284 k_on 286} pmos {vt0 0.33 body 0.21 k_sat 72 k_lin 84 k_on 98}}
set tt_cold {vdd 1.2 temp -40 nmos {vt0 0.29 body 0.14 k_sat 358 k_lin 390 k_on 389} pmos {vt0 0.37 body 0.19 k_sat 98 k_lin 107 k_on 137}}
set tt_hot {vdd 1.2 temp 125 nmos {vt0 0.12 body 0.18 k_sat 116 k_lin 173 k_on 175} pmos {vt0 0.24 body 0.28 k_sat 46 k_lin 62 k_on 63}}
set ss_cold {vdd 1.08 temp -40 nmos {vt0 0.35 body 0.14 k_sat 341 k_lin 360 k_on 361} pmos {vt0 0.42 body 0.19 k_sat 96 k_lin 106 k_on 131}}
set ss_hot {vdd 1.08 temp 125 nmos {vt0 0.18 body 0.18 k_sat 114 k_lin 162 k_on 161} pmos {vt0 0.29 body 0.27 k_sat 45 k_lin 59 k_on 58}}
set ff_cold {vdd 1.32 temp -40 nmos {vt0 0.24 body 0.14 k_sat 379 k_lin 394 k_on 404} pmos {vt0 0.32 body 0.19 k_sat 101 k_lin 106 k_on 135}}
set ff_hot {vdd 1.32 temp 125 nmos {vt0 0.07 body 0.19 k_sat 123 k_lin 175 k_on 185} pmos {vt0 0.19 body 0.29 k_sat 49 k_lin 64 k_on 66}}
