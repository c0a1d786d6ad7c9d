* evaluate: fk_or8_1 with each input alone and all inputs, set up before CLK, into max_capacitance
* The cycles of the evaluate bench of npg_or8_1. The slowest of the nine delays is printed once
* more, as the figure that the equal-delay row compares with npg_or8_1.

.param period=3n
.param clk_ramp=100p
.param in_ramp={0.4n/0.6}

Xdut A0 A1 A2 A3 A4 A5 A6 A7 CLK Z VDD VSS fk_or8_1
Vdd VDD 0 {vdd}
Vss VSS 0 0
Cz Z 0 100f

Vclk CLK 0 pulse(0 {vdd} 1.5n {clk_ramp} {clk_ramp} {period/2-clk_ramp} {period})
Va0 A0 0 pwl(0 0 0.3n 0 {0.3n+in_ramp} {vdd} 3.3n {vdd} {3.3n+in_ramp} 0 24.3n 0 {24.3n+in_ramp} {vdd})
Va1 A1 0 pwl(0 0 3.3n 0 {3.3n+in_ramp} {vdd} 6.3n {vdd} {6.3n+in_ramp} 0 24.3n 0 {24.3n+in_ramp} {vdd})
Va2 A2 0 pwl(0 0 6.3n 0 {6.3n+in_ramp} {vdd} 9.3n {vdd} {9.3n+in_ramp} 0 24.3n 0 {24.3n+in_ramp} {vdd})
Va3 A3 0 pwl(0 0 9.3n 0 {9.3n+in_ramp} {vdd} 12.3n {vdd} {12.3n+in_ramp} 0 24.3n 0 {24.3n+in_ramp} {vdd})
Va4 A4 0 pwl(0 0 12.3n 0 {12.3n+in_ramp} {vdd} 15.3n {vdd} {15.3n+in_ramp} 0 24.3n 0 {24.3n+in_ramp} {vdd})
Va5 A5 0 pwl(0 0 15.3n 0 {15.3n+in_ramp} {vdd} 18.3n {vdd} {18.3n+in_ramp} 0 24.3n 0 {24.3n+in_ramp} {vdd})
Va6 A6 0 pwl(0 0 18.3n 0 {18.3n+in_ramp} {vdd} 21.3n {vdd} {21.3n+in_ramp} 0 24.3n 0 {24.3n+in_ramp} {vdd})
Va7 A7 0 pwl(0 0 21.3n 0 {21.3n+in_ramp} {vdd} 24.3n {vdd} {24.3n+in_ramp} {vdd})

.control
set num_threads=1
tran 1p 27n
let vdd_level = v(vdd)[0]
let half = vdd_level / 2
let cycle = 1
let worst = 0
while cycle <= 9
  let clk_edge = 1.5e-9 + (cycle - 1) * 3e-9
  let phase_end = clk_edge + 1.5e-9 - 1.1e-10
  meas tran clk_to_z trig v(clk) val=$&half rise=$&cycle targ v(z) val=$&half rise=$&cycle
  meas tran z_end find v(z) at=$&phase_end
  let delay_ps = clk_to_z * 1e12
  let z_end_pct = 100 * z_end / vdd_level
  if delay_ps gt worst
    let worst = delay_ps
  end
  echo "delay_ps = $&delay_ps"
  echo "z_end_pct = $&z_end_pct"

  * check that no input falls while CLK is high
  let high_from = clk_edge
  let high_to = clk_edge + 1.5e-9
  foreach node a0 a1 a2 a3 a4 a5 a6 a7
    meas tran level_in find v($node) at=$&high_from
    meas tran level_low min v($node) from=$&high_from to=$&high_to
    let input_fall_mv = (level_in - level_low) * 1e3
    echo "input_fall_mv = $&input_fall_mv"
  end
  let cycle = cycle + 1
end
echo "worst_delay_ps = $&worst"
.endc

.end
