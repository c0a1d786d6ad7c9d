* tau: npg_dly_1 delay from CLK to P into the NPG gate's load
* CLK drives A as it does inside npg_or8_1. The 4 fF on P stands for the gates of Mpc
* (1.2 um) and Mn (0.42 um) with their wire.

.param slew=60p
.param ramp={slew/0.6}

Xdut CLK P VDD VSS npg_dly_1
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk CLK 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)
Cload P 0 4f

.tran 1p 5n

.meas tran tau_rise trig v(CLK) val={vdd/2} rise=1 targ v(P) val={vdd/2} rise=1
.meas tran tau_fall trig v(CLK) val={vdd/2} fall=1 targ v(P) val={vdd/2} fall=1
.meas tran tau_ps param='tau_rise*1e12'
.meas tran tau_fall_ps param='tau_fall*1e12'

.end
