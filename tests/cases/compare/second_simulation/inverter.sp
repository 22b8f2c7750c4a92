* sg13g2_inv_1: A rises and falls with a 0.1 ns slew into 4 fF, and both static states
.param ramp={0.1n/0.6} load=4f
.csparam supply={vdd}
.csparam load_capacitance={load}
.csparam window=2n

* the arc
va a 0 pwl(0 0 0.2n 0 {0.2n+ramp} {vdd} 2.2n {vdd} {2.2n+ramp} 0)
vvdd vdd 0 {vdd}
vvss vss 0 0
cload y 0 {load}
x1 y a vdd vss sg13g2_inv_1

* static states, each on supplies of its own
vlow_a alow 0 0
vlow_vdd vddlow 0 {vdd}
vlow_vss vsslow 0 0
xlow ylow alow vddlow vsslow sg13g2_inv_1
vhigh_a ahigh 0 {vdd}
vhigh_vdd vddhigh 0 {vdd}
vhigh_vss vsshigh 0 0
xhigh yhigh ahigh vddhigh vsshigh sg13g2_inv_1

.control
set num_threads=1

* leakage
op
let leakage = -supply*(i(vlow_vdd) + i(vhigh_vdd) + i(vhigh_a))/2
let leakage_current = (i(vlow_vss) - i(vlow_vdd) + i(vhigh_vss) - i(vhigh_vdd))/4
let low_level = v(ylow)
let high_level = v(yhigh)
print leakage low_level high_level

* both edges
tran 1p 4.2n 0 2p
let half = 0.5*supply
let low = 0.2*supply
let high = 0.8*supply
meas tran delay_fall trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
meas tran delay_rise trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
meas tran slew_fall trig v(y) val=$&high fall=1 targ v(y) val=$&low fall=1
meas tran slew_rise trig v(y) val=$&low rise=1 targ v(y) val=$&high rise=1
meas tran charge_rise integ i(va) from=0.2n to=2.2n
meas tran charge_fall integ i(va) from=2.2n to=4.2n
meas tran supply_fall integ i(vvdd) from=0.2n to=2.2n
meas tran ground_fall integ i(vvss) from=0.2n to=2.2n
meas tran supply_rise integ i(vvdd) from=2.2n to=4.2n
meas tran ground_rise integ i(vvss) from=2.2n to=4.2n
meas tran end_fall find v(y) at=2.2n
meas tran end_rise find v(y) at=4.2n

* figures
let capacitance = (charge_fall - charge_rise)/(2*supply)
let leakage_energy = supply*op1.leakage_current*window
let load_energy = load_capacitance*supply^2/2
let energy_fall = supply*(ground_fall - supply_fall)/2 - leakage_energy - load_energy
let energy_rise = supply*(ground_rise - supply_rise)/2 - leakage_energy - load_energy
let internal_energy = (energy_fall + energy_rise)/2
let output_fall = end_fall
let output_rise = end_rise
print delay_rise delay_fall slew_rise slew_fall capacitance internal_energy output_fall output_rise
.endc
.end
