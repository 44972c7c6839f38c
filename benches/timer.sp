* soalume_timer development bench
* Each ring is starved by a sink that turns off as its node reaches VSS,
* like the core's mirror output, and drives 40 fF of clock load. One more
* timer at 130 nA loses BIAS_OK, and its enable with it, 100 ns into the
* first high phase of its clock after 6 us.
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.001u {vdd} 16u {vdd} 16.001u 0)

vdd_i30n vdd_i30n 0 {vdd}
xi30n vdd_i30n 0 is_i30n en vdd_i30n clk_i30n soalume_timer
bi30n is_i30n 0 i = 30n*tanh(max(v(is_i30n),0)/0.05)
ci30n clk_i30n 0 40f

vdd_i130n vdd_i130n 0 {vdd}
xi130n vdd_i130n 0 is_i130n en vdd_i130n clk_i130n soalume_timer
bi130n is_i130n 0 i = 130n*tanh(max(v(is_i130n),0)/0.05)
ci130n clk_i130n 0 40f

vdd_i1u03 vdd_i1u03 0 {vdd}
xi1u03 vdd_i1u03 0 is_i1u03 en vdd_i1u03 clk_i1u03 soalume_timer
bi1u03 is_i1u03 0 i = 1.03u*tanh(max(v(is_i1u03),0)/0.05)
ci1u03 clk_i1u03 0 40f

vdd_i5u vdd_i5u 0 {vdd}
xi5u vdd_i5u 0 is_i5u en vdd_i5u clk_i5u soalume_timer
bi5u is_i5u 0 i = 5u*tanh(max(v(is_i5u),0)/0.05)
ci5u clk_i5u 0 40f

vdd_i7u5 vdd_i7u5 0 {vdd}
xi7u5 vdd_i7u5 0 is_i7u5 en vdd_i7u5 clk_i7u5 soalume_timer
bi7u5 is_i7u5 0 i = 7.5u*tanh(max(v(is_i7u5),0)/0.05)
ci7u5 clk_i7u5 0 40f

* kill in a high phase: armed while CLK is low after 6 us, fired at the next
* rising edge, BIAS_OK falls 100 ns later
vdd_kill vdd_kill 0 {vdd}
xkill vdd_kill 0 is_kill en_kill ok_kill clk_kill soalume_timer
bkill is_kill 0 i = 130n*tanh(max(v(is_kill),0)/0.05)
ckill clk_kill 0 40f
bprime 0 primed i = 1m*max((time > 6u ? 1 : 0)*(v(clk_kill) < {vdd/2} ? 1 : 0), (v(primed) > 0.5 ? 1 : 0))*(v(primed) < 1 ? 1 : 0)
bfire 0 fired i = 1m*max((v(primed) > 0.5 ? 1 : 0)*(v(clk_kill) > {vdd/2} ? 1 : 0), (v(fired) > 0.5 ? 1 : 0))*(v(fired) < 1 ? 1 : 0)
bdelay 0 delay i = 10u*(v(fired) > 0.5 ? 1 : 0)*(v(delay) < 1.2 ? 1 : 0)
cprimed primed 0 1p
cfired fired 0 1p
cdelay delay 0 1p
rprimed primed 0 1g
rfired fired 0 1g
rdelay delay 0 1g
bok ok_kill 0 v = {vdd}*0.5*(1 - tanh((v(delay) - 1)/0.01))
ben en_kill 0 v = v(en)*v(ok_kill)/{vdd}

.tran 1n 20u
.save v(vdd) v(ok_kill) v(clk_kill) i(vdd_kill) v(clk_i30n) i(vdd_i30n) v(is_i30n) v(clk_i130n) i(vdd_i130n) v(is_i130n) v(clk_i1u03) i(vdd_i1u03) v(is_i1u03) v(clk_i5u) i(vdd_i5u) v(is_i5u) v(clk_i7u5) i(vdd_i7u5) v(is_i7u5)

.control
run
let half = v(vdd)[0]/2
meas tran t_i30n trig v(clk_i30n) val=$&half rise=2 targ v(clk_i30n) val=$&half rise=4
meas tran hi_i30n trig v(clk_i30n) val=$&half rise=2 targ v(clk_i30n) val=$&half fall=2
meas tran hilast_i30n trig v(clk_i30n) val=$&half rise=last targ v(clk_i30n) val=$&half fall=last
meas tran ioff_i30n avg i(vdd_i30n) from=18u to=20u
meas tran ion_i30n avg i(vdd_i30n) from=6u to=16u
meas tran clkoff_i30n max v(clk_i30n) from=17u to=20u
let period_i30n_ns = t_i30n/2*1e9
let last_high_ratio_i30n = hilast_i30n/hi_i30n
let en_low_na_i30n = -ioff_i30n*1e9
let running_ua_i30n = -ion_i30n*1e6
echo "period_i30n_ns = $&period_i30n_ns"
echo "last_high_ratio_i30n = $&last_high_ratio_i30n"
echo "running_ua_i30n = $&running_ua_i30n"
echo "en_low_na_i30n = $&en_low_na_i30n"
echo "clk_max_parked_i30n = $&clkoff_i30n"
meas tran t_i130n trig v(clk_i130n) val=$&half rise=2 targ v(clk_i130n) val=$&half rise=4
meas tran hi_i130n trig v(clk_i130n) val=$&half rise=2 targ v(clk_i130n) val=$&half fall=2
meas tran hilast_i130n trig v(clk_i130n) val=$&half rise=last targ v(clk_i130n) val=$&half fall=last
meas tran ioff_i130n avg i(vdd_i130n) from=18u to=20u
meas tran ion_i130n avg i(vdd_i130n) from=6u to=16u
meas tran clkoff_i130n max v(clk_i130n) from=17u to=20u
let period_i130n_ns = t_i130n/2*1e9
let last_high_ratio_i130n = hilast_i130n/hi_i130n
let en_low_na_i130n = -ioff_i130n*1e9
let running_ua_i130n = -ion_i130n*1e6
echo "period_i130n_ns = $&period_i130n_ns"
echo "last_high_ratio_i130n = $&last_high_ratio_i130n"
echo "running_ua_i130n = $&running_ua_i130n"
echo "en_low_na_i130n = $&en_low_na_i130n"
echo "clk_max_parked_i130n = $&clkoff_i130n"
meas tran t_i1u03 trig v(clk_i1u03) val=$&half rise=2 targ v(clk_i1u03) val=$&half rise=4
meas tran hi_i1u03 trig v(clk_i1u03) val=$&half rise=2 targ v(clk_i1u03) val=$&half fall=2
meas tran hilast_i1u03 trig v(clk_i1u03) val=$&half rise=last targ v(clk_i1u03) val=$&half fall=last
meas tran ioff_i1u03 avg i(vdd_i1u03) from=18u to=20u
meas tran ion_i1u03 avg i(vdd_i1u03) from=6u to=16u
meas tran clkoff_i1u03 max v(clk_i1u03) from=17u to=20u
let period_i1u03_ns = t_i1u03/2*1e9
let last_high_ratio_i1u03 = hilast_i1u03/hi_i1u03
let en_low_na_i1u03 = -ioff_i1u03*1e9
let running_ua_i1u03 = -ion_i1u03*1e6
echo "period_i1u03_ns = $&period_i1u03_ns"
echo "last_high_ratio_i1u03 = $&last_high_ratio_i1u03"
echo "running_ua_i1u03 = $&running_ua_i1u03"
echo "en_low_na_i1u03 = $&en_low_na_i1u03"
echo "clk_max_parked_i1u03 = $&clkoff_i1u03"
meas tran t_i5u trig v(clk_i5u) val=$&half rise=2 targ v(clk_i5u) val=$&half rise=4
meas tran hi_i5u trig v(clk_i5u) val=$&half rise=2 targ v(clk_i5u) val=$&half fall=2
meas tran hilast_i5u trig v(clk_i5u) val=$&half rise=last targ v(clk_i5u) val=$&half fall=last
meas tran ioff_i5u avg i(vdd_i5u) from=18u to=20u
meas tran ion_i5u avg i(vdd_i5u) from=6u to=16u
meas tran clkoff_i5u max v(clk_i5u) from=17u to=20u
let period_i5u_ns = t_i5u/2*1e9
let last_high_ratio_i5u = hilast_i5u/hi_i5u
let en_low_na_i5u = -ioff_i5u*1e9
let running_ua_i5u = -ion_i5u*1e6
echo "period_i5u_ns = $&period_i5u_ns"
echo "last_high_ratio_i5u = $&last_high_ratio_i5u"
echo "running_ua_i5u = $&running_ua_i5u"
echo "en_low_na_i5u = $&en_low_na_i5u"
echo "clk_max_parked_i5u = $&clkoff_i5u"
meas tran t_i7u5 trig v(clk_i7u5) val=$&half rise=2 targ v(clk_i7u5) val=$&half rise=4
meas tran hi_i7u5 trig v(clk_i7u5) val=$&half rise=2 targ v(clk_i7u5) val=$&half fall=2
meas tran hilast_i7u5 trig v(clk_i7u5) val=$&half rise=last targ v(clk_i7u5) val=$&half fall=last
meas tran ioff_i7u5 avg i(vdd_i7u5) from=18u to=20u
meas tran ion_i7u5 avg i(vdd_i7u5) from=6u to=16u
meas tran clkoff_i7u5 max v(clk_i7u5) from=17u to=20u
let period_i7u5_ns = t_i7u5/2*1e9
let last_high_ratio_i7u5 = hilast_i7u5/hi_i7u5
let en_low_na_i7u5 = -ioff_i7u5*1e9
let running_ua_i7u5 = -ion_i7u5*1e6
echo "period_i7u5_ns = $&period_i7u5_ns"
echo "last_high_ratio_i7u5 = $&last_high_ratio_i7u5"
echo "running_ua_i7u5 = $&running_ua_i7u5"
echo "en_low_na_i7u5 = $&en_low_na_i7u5"
echo "clk_max_parked_i7u5 = $&clkoff_i7u5"
meas tran ioff_start avg i(vdd_i1u03) from=0.5u to=1u
let en_low_start_na = -ioff_start*1e9
echo "en_low_start_na = $&en_low_start_na"
meas tran t_kill when v(ok_kill)=$&half fall=1
meas tran t_kill_clk when v(clk_kill)=$&half fall=last
meas tran ipark_kill avg i(vdd_kill) from=18u to=20u
let kill_to_clk_low_ns = (t_kill_clk - t_kill)*1e9
let parked_after_kill_na = -ipark_kill*1e9
* The supply current through an ideal source rings from step to step, so it is averaged.
let t50 = t_kill + 50e-9
let t100 = t_kill + 100e-9
let t200 = t_kill + 200e-9
meas tran ikill_50 avg i(vdd_kill) from=$&t_kill to=$&t50
meas tran ikill_100 avg i(vdd_kill) from=$&t50 to=$&t100
meas tran ikill_200 avg i(vdd_kill) from=$&t100 to=$&t200
let kill_0_50ns_ua = -ikill_50*1e6
let kill_50_100ns_na = -ikill_100*1e9
let kill_100_200ns_na = -ikill_200*1e9
echo "kill_to_clk_low_ns = $&kill_to_clk_low_ns"
echo "kill_0_50ns_ua = $&kill_0_50ns_ua"
echo "kill_50_100ns_na = $&kill_50_100ns_na"
echo "kill_100_200ns_na = $&kill_100_200ns_na"
echo "parked_after_kill_na = $&parked_after_kill_na"
.endc
.end
