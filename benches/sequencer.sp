* soalume_sequencer development bench, generated transistor netlist
* The clock starts at 1 us with an 80 ns period, so the synchroniser fills
* on edges 1 and 2 and ready is expected on edge 28.
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1u 0.2n 0.2n 40n 80n)
vpd pd 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 5u 0 5.001u {vdd} 5.5u {vdd} 5.501u 0)
vbok bias_ok 0 pwl(0 0 0.7u 0 0.701u {vdd} 6.5u {vdd} 6.501u 0)
vc0 cmp0 0 {vdd}
vc1 cmp1 0 0
vc2 cmp2 0 {vdd}
vc3 cmp3 0 0
vc4 cmp4 0 0
vc5 cmp5 0 {vdd}
vc6 cmp6 0 0
vc7 cmp7 0 {vdd}

xseq vdd 0 clk pd bias_ok cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7
+ out0 out1 out2 out3 out4 out5 out6 out7 bgood osc_en soalume_sequencer
cload0 out0 0 5f
cload7 out7 0 5f

.tran 0.5n 7u
.save v(vdd) v(clk) v(bgood) v(osc_en) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)

.control
run
let half = v(vdd)[0]/2
meas tran t_ready when v(bgood)=$&half rise=1
meas tran t_oscoff when v(osc_en)=$&half fall=1
meas tran osc_before max v(osc_en) from=1.0u to=3.0u
meas tran early_max max v(out0) from=0 to=3.1u
meas tran pd_drop when v(bgood)=$&half fall=1
meas tran out0_drop when v(out0)=$&half fall=1
let ready_edge = floor((t_ready - 1u)/80n) + 1
let drop_skew_ns = (out0_drop - pd_drop)*1e9
meas tran o0 avg v(out0) from=4u to=4.9u
meas tran o1 avg v(out1) from=4u to=4.9u
meas tran o2 avg v(out2) from=4u to=4.9u
meas tran o3 avg v(out3) from=4u to=4.9u
meas tran o4 avg v(out4) from=4u to=4.9u
meas tran o5 avg v(out5) from=4u to=4.9u
meas tran o6 avg v(out6) from=4u to=4.9u
meas tran o7 avg v(out7) from=4u to=4.9u
let out_word = (o0 gt half) + 2*(o1 gt half) + 4*(o2 gt half) + 8*(o3 gt half) + 16*(o4 gt half) + 32*(o5 gt half) + 64*(o6 gt half) + 128*(o7 gt half)
meas tran bgood_pd max v(bgood) from=5.2u to=5.5u
meas tran osc_pd max v(osc_en) from=5.2u to=5.5u
meas tran bgood_biasdrop max v(bgood) from=6.6u to=7u
echo "ready_edge = $&ready_edge"
echo "osc_en_high_while_counting = $&osc_before"
echo "out0_max_before_ready = $&early_max"
echo "out_word_after_ready = $&out_word"
echo "out_drop_skew_ns = $&drop_skew_ns"
echo "bgood_max_in_pd = $&bgood_pd"
echo "osc_en_max_in_pd = $&osc_pd"
echo "bgood_max_after_bias_drop = $&bgood_biasdrop"
.endc
.end
