* dly: dlyhf4_1 delay of both edges and their ratio
* A rises and falls with a 60 ps (20 to 80%) slew into two instances, one with 4 fF and one
* with the 0.1 pF max_capacitance on X. Both loads are points of the Liberty grid.

.param slew=60p
.param ramp={slew/0.6}

Xdut A X VDD VSS dlyhf4_1
Xload A XL VDD VSS dlyhf4_1
Vdd VDD 0 {vdd}
Vss VSS 0 0
Va A 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 5n {vdd} {5n+ramp} 0)
Cload X 0 4f
Cmax XL 0 0.1p

.tran 1p 9n

.meas tran rise_delay trig v(A) val={vdd/2} rise=1 targ v(X) val={vdd/2} rise=1
.meas tran fall_delay trig v(A) val={vdd/2} fall=1 targ v(X) val={vdd/2} fall=1
.meas tran rise_ps param='rise_delay*1e12'
.meas tran fall_ps param='fall_delay*1e12'
.meas tran fast_ps param='min(rise_delay, fall_delay)*1e12'
.meas tran slow_ps param='max(rise_delay, fall_delay)*1e12'
.meas tran ratio param='rise_delay/fall_delay'

* The last stage hardly sets the delay at 4 fF, so its balance is judged at full load
.meas tran rise_max_load trig v(A) val={vdd/2} rise=1 targ v(XL) val={vdd/2} rise=1
.meas tran fall_max_load trig v(A) val={vdd/2} fall=1 targ v(XL) val={vdd/2} fall=1
.meas tran rise_max_load_ps param='rise_max_load*1e12'
.meas tran fall_max_load_ps param='fall_max_load*1e12'
.meas tran ratio_max_load param='rise_max_load/fall_max_load'

.end
