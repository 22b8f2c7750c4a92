* sg13g2_dfrbp_1: CLK stores 0, 1 and 0 again with quiet edges between, 0.1 ns slews, 4 fF on Q and Q_N
.param ramp={0.1n/0.6} load=4f
.csparam supply={vdd}
.csparam load_capacitance={load}

* edges start every 2 ns: CLK stores 0 at 0.2 ns, D rises at 4.2 ns, CLK stores 1 at 6.2 ns,
* CLK is quiet at 10.2 ns, D falls at 14.2 ns, CLK stores 0 at 16.2 ns and is quiet at 20.2 ns
vclk clk 0 pwl(0 0 0.2n 0 {0.2n+ramp} {vdd} 2.2n {vdd} {2.2n+ramp} 0
+ 6.2n 0 {6.2n+ramp} {vdd} 8.2n {vdd} {8.2n+ramp} 0 10.2n 0 {10.2n+ramp} {vdd} 12.2n {vdd} {12.2n+ramp} 0
+ 16.2n 0 {16.2n+ramp} {vdd} 18.2n {vdd} {18.2n+ramp} 0 20.2n 0 {20.2n+ramp} {vdd} 22.2n {vdd} {22.2n+ramp} 0)
vd d 0 pwl(0 0 4.2n 0 {4.2n+ramp} {vdd} 14.2n {vdd} {14.2n+ramp} 0)
vreset reset_b 0 {vdd}
vvdd vdd 0 {vdd}
vvss vss 0 0
cq q 0 {load}
cqn qn 0 {load}
x1 q qn clk d reset_b vdd vss sg13g2_dfrbp_1

.control
set num_threads=1
tran 1p 24.2n 0 2p
let half = 0.5*supply
let low = 0.2*supply
let high = 0.8*supply

* clock-to-Q and output slew
meas tran clock_q_rise trig v(clk) val=$&half td=6n rise=1 targ v(q) val=$&half td=6n rise=1
meas tran clock_q_fall trig v(clk) val=$&half td=16n rise=1 targ v(q) val=$&half td=16n fall=1
meas tran slew_rise trig v(q) val=$&low td=6n rise=1 targ v(q) val=$&high td=6n rise=1
meas tran slew_fall trig v(q) val=$&high td=16n fall=1 targ v(q) val=$&low td=16n fall=1
meas tran stored_first find v(q) at=4.2n
meas tran stored_one find v(q) at=14.2n
meas tran stored_zero find v(q) at=24.2n

* pin charge: D while CLK is low, CLK on its quiet edges
meas tran d_rise integ i(vd) from=4.2n to=6.2n
meas tran d_fall integ i(vd) from=14.2n to=16.2n
meas tran clk_rise_one integ i(vclk) from=10.2n to=12.2n
meas tran clk_fall_one integ i(vclk) from=12.2n to=14.2n
meas tran clk_rise_zero integ i(vclk) from=20.2n to=22.2n
meas tran clk_fall_zero integ i(vclk) from=22.2n to=24.2n

* supply charge: the quiet clock cycles with D = Q = 1 and D = Q = 0, and the cycles that store 1 and 0
meas tran supply_quiet_one integ i(vvdd) from=10.2n to=14.2n
meas tran ground_quiet_one integ i(vvss) from=10.2n to=14.2n
meas tran supply_quiet_zero integ i(vvdd) from=20.2n to=24.2n
meas tran ground_quiet_zero integ i(vvss) from=20.2n to=24.2n
meas tran supply_store_one integ i(vvdd) from=4.2n to=10.2n
meas tran ground_store_one integ i(vvss) from=4.2n to=10.2n
meas tran supply_store_zero integ i(vvdd) from=14.2n to=20.2n
meas tran ground_store_zero integ i(vvss) from=14.2n to=20.2n

* figures; leakage over a window is below 0.01% of its energy and is left in
let d_capacitance = (d_fall - d_rise)/(2*supply)
let clk_charge_rise = -(clk_rise_one + clk_rise_zero)/2
let clk_charge_fall = (clk_fall_one + clk_fall_zero)/2
let clk_capacitance = (clk_charge_rise + clk_charge_fall)/(2*supply)
let quiet_one = supply*(ground_quiet_one - supply_quiet_one)/2
let quiet_zero = supply*(ground_quiet_zero - supply_quiet_zero)/2
let clock_energy = (quiet_one + quiet_zero)/2
let clock_cost = clock_energy + supply*clk_charge_rise
let store_one = supply*(ground_store_one - supply_store_one)/2
let store_zero = supply*(ground_store_zero - supply_store_zero)/2
let cycle_energy = (store_one + store_zero)/2 - load_capacitance*supply^2
print clock_q_rise clock_q_fall slew_rise slew_fall stored_first stored_one stored_zero
print d_capacitance clk_capacitance clock_energy clock_cost cycle_energy
.endc
.end
