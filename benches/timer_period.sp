* soalume_timer period over a few clocks, for the spread over mismatch samples
* The timer starts parked, as in a wake-up, and the first two periods are left out while
* ISTARVE settles. No flip-flop is clocked, so the run needs no step pacer.
vsupply vdd 0 {vdd}
ven en 0 pwl(0 0 0.1u 0 0.101u {vdd})

* wake-up current at 1 uA mean
vsupply_1u vdd_1u 0 {vdd}
xtimer_1u vdd_1u 0 starve_1u en vdd_1u clk_1u soalume_timer
bstarve_1u starve_1u 0 i = 1.03u*tanh(max(v(starve_1u), 0)/0.05)
cclk_1u clk_1u 0 40f

* top of the light range
vsupply_5u vdd_5u 0 {vdd}
xtimer_5u vdd_5u 0 starve_5u en vdd_5u clk_5u soalume_timer
bstarve_5u starve_5u 0 i = 5.03u*tanh(max(v(starve_5u), 0)/0.05)
cclk_5u clk_5u 0 40f

.tran 0.5n 1.2u 0 1n

.control
save v(vdd) v(clk_1u) v(clk_5u)
run
let half = v(vdd)[0]/2
meas tran span_1u trig v(clk_1u) val=$&half rise=3 targ v(clk_1u) val=$&half rise=7
meas tran span_5u trig v(clk_5u) val=$&half rise=3 targ v(clk_5u) val=$&half rise=7
let period_ns = span_1u/4*1e9
let period_5u_ns = span_5u/4*1e9
echo "period_ns = $&period_ns"
echo "period_5u_ns = $&period_5u_ns"
.endc
.end
