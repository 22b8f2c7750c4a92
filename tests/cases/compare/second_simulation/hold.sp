* sg13g2_dfrbp_1: hold of D rising and falling, six captures on one clock edge with 0.1 ns slews
.param ramp={0.1n/0.6} load=4f tclock=4n relaxed=2n pushout=1.1
.csparam supply={vdd}
.csparam clock_time={tclock}
.csparam limit={pushout}

* D starts at the new value, which the clock edge at 0.2 ns stores, turns to the old value 2 ns
* before the capturing clock edge and returns to the new value offset after it, between 50% points
.subckt capture q clk reset_b vdd vss new=1 offset=0
vd d 0 pwl(0 {vdd*new} {tclock-relaxed-ramp/2} {vdd*new} {tclock-relaxed+ramp/2} {vdd*(1-new)}
+ {tclock+offset-ramp/2} {vdd*(1-new)} {tclock+offset+ramp/2} {vdd*new})
cq q 0 {load}
cqn qn 0 {load}
x1 q qn clk d reset_b vdd vss sg13g2_dfrbp_1
.ends

vclk clk 0 pwl(0 0 0.2n 0 {0.2n+ramp} {vdd} 1n {vdd} {1n+ramp} 0 {tclock-ramp/2} 0 {tclock+ramp/2} {vdd})
vreset reset_b 0 {vdd}
vvdd vdd 0 {vdd}
vvss vss 0 0
* the relaxed capture, and the report's value from the header widened and narrowed by its margin
xrise_relaxed q_rise_relaxed clk reset_b vdd vss capture new=1 offset={relaxed}
xrise_wide q_rise_wide clk reset_b vdd vss capture new=1 offset={hold_rise+margin_rise}
xrise_narrow q_rise_narrow clk reset_b vdd vss capture new=1 offset={hold_rise-margin_rise}
xfall_relaxed q_fall_relaxed clk reset_b vdd vss capture new=0 offset={relaxed}
xfall_wide q_fall_wide clk reset_b vdd vss capture new=0 offset={hold_fall+margin_fall}
xfall_narrow q_fall_narrow clk reset_b vdd vss capture new=0 offset={hold_fall-margin_fall}

.control
set num_threads=1
tran 1p 5.5n 0 5p
let half = 0.5*supply

* relaxed clock-to-Q; the old value of a rising D edge is 0, so Q falls
meas tran rise_relaxed trig v(clk) val=$&half td=3.5n rise=1 targ v(q_rise_relaxed) val=$&half td=3.5n fall=1
meas tran fall_relaxed trig v(clk) val=$&half td=3.5n rise=1 targ v(q_fall_relaxed) val=$&half td=3.5n rise=1
let rise_check = clock_time + limit*rise_relaxed
let fall_check = clock_time + limit*fall_relaxed

* Q at the pushout limit and at the end
meas tran rise_wide_check find v(q_rise_wide) at=$&rise_check
meas tran rise_narrow_check find v(q_rise_narrow) at=$&rise_check
meas tran fall_wide_check find v(q_fall_wide) at=$&fall_check
meas tran fall_narrow_check find v(q_fall_narrow) at=$&fall_check
meas tran rise_wide_end find v(q_rise_wide) at=5.5n
meas tran rise_narrow_end find v(q_rise_narrow) at=5.5n
meas tran fall_wide_end find v(q_fall_wide) at=5.5n
meas tran fall_narrow_end find v(q_fall_narrow) at=5.5n
print rise_relaxed fall_relaxed rise_wide_check rise_narrow_check fall_wide_check fall_narrow_check
print rise_wide_end rise_narrow_end fall_wide_end fall_narrow_end
.endc
.end
